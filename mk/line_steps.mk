# Coarse steps of the running ring

LINE_STEPS_CORNER ?= tt

.PHONY: line_steps-corner line_steps-test

# Run the bench at one corner through signoff
line_steps-corner:
	signoff sim signoff/aramdll.toml line_steps --corner $(LINE_STEPS_CORNER)

# Test the pulse and code measurements
line_steps-test:
	$(PYTHON) -m pytest -q tests/test_line_steps.py
