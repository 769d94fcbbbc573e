# Logic bench around the real-number model

.PHONY: logic-bench logic-test

# Run every case, the reset test and print the three figures
logic-bench:
	$(PYTHON) bench/logic.py --dir build/logic/run

# Test the bench's parsing and figures
logic-test:
	$(PYTHON) -m pytest -q tests/test_logic.py
