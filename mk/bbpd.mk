# Detector offset at the matched points

BBPD_BUILD ?= build/bbpd
BBPD_SEEDS ?= 1 2 3 4 5 6 7 8 9 10

.PHONY: bbpd-offset bbpd-mismatch bbpd-test

# Run the detector bench at the three corners through signoff
bbpd-offset:
	signoff sim signoff/aramdll.toml bbpd --corner tt,ss_hot,ff_cold -j 1 --out $(BBPD_BUILD)/corners

# Run the bench at tt with the kit's mismatch models, one fixed seed a deck
# The bench has no row of its own, so signoff draws no samples for it, and each
# seed runs the deck directly with the tt_mm section and a supply of 1.8 V.
bbpd-mismatch:
	@for seed in $(BBPD_SEEDS); do \
	    folder=$(BBPD_BUILD)/mismatch/seed$$seed; mkdir -p $$folder; \
	    sed -e 's|sky130.lib.spice tt$$|sky130.lib.spice tt_mm\n.param vdd=1.8\n.option seed='$$seed'|' \
	        -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\.\./analog/|$(CURDIR)/analog/|' bench/bbpd.sp > $$folder/bbpd.sp; \
	    (cd $$folder && ngspice -b bbpd.sp > run.log 2>&1) || { echo "seed $$seed: ngspice failed, see $$folder/run.log"; exit 1; }; \
	    grep -q '^injected_minus_own_ps' $$folder/run.log || { echo "seed $$seed: no figure in $$folder/run.log"; exit 1; }; \
	    echo "seed $$seed: $$(grep -E '^(injected_minus_own_ps|right_10ps)' $$folder/run.log | tr '\n' ' ')"; \
	done

# Test the loop bench's offset at the matched points
bbpd-test:
	$(PYTHON) -m pytest -q tests/test_loop.py -k matched
