# Delay line: margin for the drawn line

WIRE_X2_BUILD ?= build/line-wire-x2
WIRE_X2_CORNER ?= ss_hot

.PHONY: line-wire-x2

# line_tuning with every estimated wire load inside the delay line doubled (the ccw_ capacitors
# of coarse_line and fine_stage), outside CI. An extracted ring can run well below its bare
# schematic, so this run asks whether code (0, 0) keeps 800 MHz with the drawn line's wires.
# The tracked tree is copied and the copy is changed; the product files are never touched.
line-wire-x2:
	rm -rf $(WIRE_X2_BUILD)
	@mkdir -p $(WIRE_X2_BUILD)/tree
	git ls-files -z | xargs -0 cp --parents -t $(WIRE_X2_BUILD)/tree
	sed -i -E '/^ccw_/ s/\{([0-9.]+)\*0\.2f\*sw_fox_cap\}/{2*\1*0.2f*sw_fox_cap}/' \
	    $(WIRE_X2_BUILD)/tree/analog/coarse_line.sp $(WIRE_X2_BUILD)/tree/analog/fine_stage.sp
	@n=$$(grep -c '^ccw_.*{2\*' $(WIRE_X2_BUILD)/tree/analog/coarse_line.sp $(WIRE_X2_BUILD)/tree/analog/fine_stage.sp | \
	    awk -F: '{s+=$$2} END {print s}'); \
	  m=$$(grep -c '^ccw_' analog/coarse_line.sp analog/fine_stage.sp | awk -F: '{s+=$$2} END {print s}'); \
	  [ "$$n" = "$$m" ] && [ "$$n" -gt 0 ] || { echo "line-wire-x2: doubled $$n of $$m wire loads"; exit 1; }
	cd $(WIRE_X2_BUILD)/tree && signoff sim signoff/aramdll.toml line_tuning --corner $(WIRE_X2_CORNER) -j 1 \
	    --out ../signoff 2>&1 | tee ../line_tuning.log
