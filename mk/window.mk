# Injection window bench

WINDOW_BUILD ?= build/window
WINDOW_CORNERS := tt ss_hot ff_cold
WINDOW_TARGETS := $(WINDOW_CORNERS:%=window-%)

.PHONY: window window-test $(WINDOW_TARGETS)

# Run the bench at every corner, one after another
window: $(WINDOW_TARGETS)

# Find the 800 MHz code at the corner, then run the missing-edge and reference-high cases.
# The output goes through tee with its exit status kept, since sh has no pipefail.
$(WINDOW_TARGETS): window-%:
	@mkdir -p $(WINDOW_BUILD)/$*
	@{ $(PYTHON) bench/window.py --corner $* --dir $(WINDOW_BUILD)/$* 2>&1; \
	   echo $$? > $(WINDOW_BUILD)/$*/window.status; } | tee $(WINDOW_BUILD)/$*/window.out
	@exit $$(cat $(WINDOW_BUILD)/$*/window.status)

window-test:
	$(PYTHON) -m pytest -q tests/test_window.py tests/test_model_window.py
