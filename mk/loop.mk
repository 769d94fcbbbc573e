# Transistor loop across a coarse handover in lock, outside CI

HANDOVER_RUN ?= build/loop-handover-tt
# Empty for the crossing nearest the bench's reference, or up or down
HANDOVER_DIRECTION ?=
# A band code for the handover to leave, even with a reference outside the range
HANDOVER_FROM ?=

.PHONY: loop-handover-tt

# Fit the model at tt, lock near a fine end, ramp the reference across the handover and plot it.
# The bench runs directly at tt, because signoff sim passes no option to a bench.
# The output goes through tee with the bench's exit status kept, since sh has no pipefail.
loop-handover-tt: setup all
	rm -rf $(HANDOVER_RUN)
	@mkdir -p $(HANDOVER_RUN)
	@echo "== loop-handover-tt: loop bench with --handover at tt"
	@{ PYTHONUNBUFFERED=1 $(PYTHON) bench/loop.py --handover $(HANDOVER_DIRECTION) $(if $(HANDOVER_FROM),--handover-from $(HANDOVER_FROM)) \
	       --keep $(HANDOVER_RUN) --plot $(HANDOVER_RUN)/handover_tt.png 2>&1; \
	   echo $$? > $(HANDOVER_RUN)/status; } | tee $(HANDOVER_RUN)/loop.out
	@status=$$(cat $(HANDOVER_RUN)/status); [ "$$status" = 0 ] || exit $$status
	@grep -qx 'handover_passed = 1' $(HANDOVER_RUN)/loop.out || { echo "loop-handover-tt: FAIL"; exit 1; }
	@echo "loop-handover-tt: PASS"
