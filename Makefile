# aramdll build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test test-python test-r6 pending loop-tt setup clean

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

# Run the transistor loop at tt and plot its lock transient.
# signoff sim keeps the bench's output in its command log until the end, so the
# log is followed while the run goes on.
LOOP_TT_LOG := build/loop-tt/spec/loop/tt/command.log
loop-tt: setup all layout
	@rm -rf build/loop-tt; mkdir -p build/loop-tt
	@echo "== loop-tt: signoff sim of the loop bench at tt, about 40 minutes"
	@signoff sim signoff/aramdll.toml loop --corner tt --out build/loop-tt > build/loop-tt.signoff.log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && [ ! -f $(LOOP_TT_LOG) ]; do sleep 1; done; \
	[ -f $(LOOP_TT_LOG) ] && tail -n +1 --pid=$$sim -f $(LOOP_TT_LOG); \
	wait $$sim; status=$$?; cat build/loop-tt.signoff.log; exit $$status
	$(PYTHON) scripts/plot_lock.py build/loop-tt/spec/loop/tt/loop.dat build/loop-tt/lock_tt.png \
	    --ref "v(ref_buf)" --title "Loop relock at tt (loop bench, extracted line)"

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

clean:
	rm -rf build
