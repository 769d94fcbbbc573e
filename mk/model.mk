# Real-number model

.PHONY: model-build model-test model-tt model-corners

MODEL_BUILD ?= build/model

# Compile the model around the logic of rtl/
model-build:
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -s tb_model -o $(MODEL_BUILD)/aramdll_model.vvp \
	    $$(cat rtl/sources.f) model/aramdll_model.sv model/tb_model.sv

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py

# Fit the blocks and run the model through signoff, one corner or all three
model-tt:
	signoff sim signoff/aramdll.toml model --corner tt --out $(MODEL_BUILD)/signoff-tt

model-corners:
	signoff sim signoff/aramdll.toml model --corner tt,ss_hot,ff_cold --out $(MODEL_BUILD)/signoff-corners

# Cold-lock sweeps outside CI, one corner a core with make -j3
SWEEP_BUILD ?= build/model-sweep
SWEEP_CORNERS := tt ss_hot ff_cold
SWEEP_TARGETS := $(SWEEP_CORNERS:%=model-sweep-%)

.PHONY: model-sweep model-sweep-test $(SWEEP_TARGETS)

# Write the results page from every corner, failing when a point fails
model-sweep: $(SWEEP_TARGETS)
	$(PYTHON) bench/model_sweep.py page --out doc/model_sweep.md \
	    $(SWEEP_CORNERS:%=$(SWEEP_BUILD)/%/sweep.json)

# Fit the model at the corner through the model bench, then sweep with that fit.
# Each step's output goes through tee with its exit status kept, since sh has no pipefail.
$(SWEEP_TARGETS): model-sweep-%:
	rm -rf $(SWEEP_BUILD)/$*
	@mkdir -p $(SWEEP_BUILD)/$*
	@echo "== model-sweep $*: model bench"
	@{ signoff sim signoff/aramdll.toml model --corner $* --out $(SWEEP_BUILD)/$*/signoff -j 1 2>&1; \
	   echo $$? > $(SWEEP_BUILD)/$*/signoff.status; } | tee $(SWEEP_BUILD)/$*/signoff.log
	@status=$$(cat $(SWEEP_BUILD)/$*/signoff.status); [ "$$status" = 0 ] || \
	    echo "model-sweep $*: the model bench exited with $$status, so the sweep needs the fit that it wrote"
	@echo "== model-sweep $*: sweep"
	@{ $(PYTHON) bench/model_sweep.py corner --corner $* --dir $(SWEEP_BUILD)/$* \
	       --fit $(SWEEP_BUILD)/$*/signoff/spec/model/$*/aramdll_model.fit 2>&1; \
	   echo $$? > $(SWEEP_BUILD)/$*/sweep.status; } | tee $(SWEEP_BUILD)/$*/sweep.log
	@exit $$(cat $(SWEEP_BUILD)/$*/sweep.status)

model-sweep-test:
	$(PYTHON) -m pytest -q tests/test_model_sweep.py
