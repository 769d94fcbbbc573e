# Flow of the logic on sky130hd

.PHONY: flow flow-test flow-quick

# Run the stock flow, time the routed logic and run it at gate level
flow:
	$(PYTHON) flow/flow.py --dir build/flow/run

# Test the flow script's readers
flow-test:
	$(PYTHON) -m pytest -q tests/test_flow.py

# Map the logic to the slow library, place it roughly and list its worst paths
flow-quick:
	$(PYTHON) flow/quick_check.py --dir build/quick
