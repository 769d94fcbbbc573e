# Flow of the logic on sky130hd

.PHONY: flow flow-test

# Run the stock flow, time the routed logic and run it at gate level
flow:
	$(PYTHON) flow/flow.py --dir build/flow/run

# Test the flow script's readers
flow-test:
	$(PYTHON) -m pytest -q tests/test_flow.py
