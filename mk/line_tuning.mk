# Open ring over the whole code space

LINE_SWEEP_CORNERS := tt ss_hot ff_cold

.PHONY: $(addprefix line-sweep-,$(LINE_SWEEP_CORNERS))

# Measure both fine ends of every coarse code at one corner, which CI leaves out
# because no row needs the codes between the band and the slowest code
$(addprefix line-sweep-,$(LINE_SWEEP_CORNERS)): line-sweep-%: setup layout
	ARAMDLL_LINE_SWEEP=1 signoff sim signoff/aramdll.toml line_tuning --corner $* --out build/line-sweep-$*
