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
