# aramdll build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test test-python signoff pending loop-tt setup clean

all: rtl

-include rtl/rtl.mk

# Run every test, then sign-off, then print the open items
test: setup all test-python test-rtl
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test-python:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

# Run the transistor loop at tt and plot its lock transient
loop-tt: setup all
	@mkdir -p build/loop-tt
	$(PYTHON) bench/loop.py --keep build/loop-tt --plot build/loop-tt/lock_tt.png

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

clean:
	rm -rf build
