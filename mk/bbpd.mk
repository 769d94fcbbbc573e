# Detector offset at osc with the loop's loads

BBPD_BUILD ?= build/bbpd
BBPD_CORNERS ?= tt ss_hot ff_cold
BBPD_SAMPLES ?= 10
BBPD_TARGETS := $(BBPD_CORNERS:%=bbpd-%)

.PHONY: bbpd-corners bbpd-test $(BBPD_TARGETS)

# Run the bench at every corner, one after the other
bbpd-corners: $(BBPD_TARGETS)

# Run the bench at one corner without mismatch, then with BBPD_SAMPLES mismatch samples (seeds 1 and up).
# The sign-off configuration lists no bbpd bench, so a configuration that includes it and adds the bench
# is written in the build folder.
$(BBPD_TARGETS): bbpd-%:
	@mkdir -p $(BBPD_BUILD)
	@printf '%s\n' 'include = "signoff/aramdll.toml"' '' '[[bench]]' 'name = "bbpd"' \
	    'deck = "bench/bbpd.sp"' 'cell = ["refbuf", "inj_mux", "dcdl", "ringbuf", "bbpd"]' 'minutes = 20' \
	    > $(BBPD_BUILD)/bbpd.toml
	signoff sim $(BBPD_BUILD)/bbpd.toml bbpd --corner $* -j 1 --out $(BBPD_BUILD)/$*
	signoff sim $(BBPD_BUILD)/bbpd.toml bbpd --corner $* --samples $(BBPD_SAMPLES) -j 1 --out $(BBPD_BUILD)/$*-mismatch

# Test the loop bench's offset of the injected edge
bbpd-test:
	$(PYTHON) -m pytest -q tests/test_inj_offset.py
