# aramdll build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_CORNERS := tt ss_hot ff_cold

.PHONY: all test test-python test-r6 pending setup clean $(addprefix loop-,$(LOOP_CORNERS)) $(addprefix loop-one-,$(LOOP_CORNERS))

all: rtl

-include rtl/rtl.mk
-include mk/*.mk

# Run every test, then sign-off, then print the open items
test: setup all layout test-python test-rtl
	@status=0; \
	$(MAKE) --no-print-directory test-r6 > build/test-r6.log 2>&1 & r6=$$!; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	wait $$r6 || status=1; \
	cat build/test-r6.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Start the transistor loop with an illegal retiming state, which the reset preset must clear.
# Stop at cycle 10, because the check reads osc over four reference cycles after run_req,
# which rises near 50 ns, and a run that ends early fails the check.
test-r6: all
	@echo "== test-r6: loop at tt from an illegal st_retime state"
	$(PYTHON) bench/loop.py --illegal-start --cycles 10 --keep build/test-r6 | tee build/test-r6.out
	@grep -qx 'ring_runs = 1' build/test-r6.out || { echo "test-r6: FAIL, the ring did not run after reset"; exit 1; }
	@echo "test-r6: PASS"

test-python:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

# Run the loop bench at one corner and plot its transient: make loop-tt gives
# the two-run form that CI runs, and make loop-one-tt the whole relock on
# transistors (also loop-ss_hot, loop-one-ff_cold and so on).
# signoff sim keeps the bench's output in its command log until the end, so the
# log is followed while the run goes on.
# $(1): run folder, $(2): environment of the bench, $(3): corner, $(4): minutes, $(5): plot title
define loop_run
	@rm -rf $(1); mkdir -p $(1)
	@echo "== $(notdir $(1)): signoff sim of the loop bench at $(3), about $(4) minutes"
	@$(2) signoff sim signoff/aramdll.toml loop --corner $(3) --out $(1) > $(1).signoff.log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && [ ! -f $(1)/spec/loop/$(3)/command.log ]; do sleep 1; done; \
	[ -f $(1)/spec/loop/$(3)/command.log ] && tail -n +1 --pid=$$sim -f $(1)/spec/loop/$(3)/command.log; \
	wait $$sim; status=$$?; cat $(1).signoff.log; exit $$status
	$(PYTHON) scripts/plot_lock.py $(1)/spec/loop/$(3)/loop.dat $(1)/lock_$(3).png \
	    --ref "v(ref_buf)" --title "$(5)"
endef

$(addprefix loop-,$(LOOP_CORNERS)): loop-%: setup all layout
	$(call loop_run,build/loop-$*,,$*,25,Loop at $*: transistor run of the two-run form (loop bench, extracted line))

$(addprefix loop-one-,$(LOOP_CORNERS)): loop-one-%: setup all layout
	$(call loop_run,build/loop-one-$*,ARAMDLL_LOOP_ONE_RUN=1,$*,45,Loop relock at $* (loop bench, one run, extracted line))

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

clean:
	rm -rf build
