# Delay line layout

LAYOUT_BUILD ?= build/layout
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_BATCH = magic -dnull -noconsole -rcfile $(MAGIC_RC)
PYTHON_EXE ?= python3

.PHONY: layout layout-drc layout-png

# Build the GDS from the script
layout:
	@mkdir -p $(LAYOUT_BUILD)
	@echo "== magic layout/dcdl.tcl"
	@rm -f $(LAYOUT_BUILD)/dcdl.gds
	@LAYOUT_BUILD=$(LAYOUT_BUILD) $(MAGIC_BATCH) layout/dcdl.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1; \
	  status=$$?; grep '^dcdl:' $(LAYOUT_BUILD)/magic.log; \
	  if [ $$status -ne 0 ] || grep -Ei 'error|problems occurred|invalid command|can.t|expected' $(LAYOUT_BUILD)/magic.log; then \
	    tail -5 $(LAYOUT_BUILD)/magic.log; echo "layout: Magic failed, see $(LAYOUT_BUILD)/magic.log"; exit 1; fi
	@grep -q '^dcdl: wrote' $(LAYOUT_BUILD)/magic.log || { echo "layout: no GDS written"; exit 1; }

# Run Magic's full DRC on the drawn cell
layout-drc: layout
	@echo "== magic drc(full) on dcdl"
	@printf '%s\n' 'set dcdl_keep_open 1' 'source layout/dcdl.tcl' 'select top cell' 'drc style drc(full)' \
	    'drc check' 'drc catchup' 'puts "drc: [drc list count total] errors"' \
	    'foreach {why boxes} [drc listall why] {puts "drc: [llength $$boxes] x $$why"}' 'quit -noprompt' \
	    > $(LAYOUT_BUILD)/drc.tcl
	LAYOUT_BUILD=$(LAYOUT_BUILD) $(MAGIC_BATCH) $(LAYOUT_BUILD)/drc.tcl < /dev/null > $(LAYOUT_BUILD)/drc.log 2>&1
	@grep '^drc:' $(LAYOUT_BUILD)/drc.log
	@grep -q '^drc: 0 errors' $(LAYOUT_BUILD)/drc.log

# Plot the GDS for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_BUILD)/dcdl.gds doc/dcdl_layout.png
