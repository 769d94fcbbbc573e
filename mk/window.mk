# Injection window at the corners of the limits

WINDOW_CORNERS := tt ss_hot ff_cold
WINDOW_PDK := $(PDK_ROOT)/sky130A/libs.tech/combined

window_process_tt := tt
window_rescap_tt := res_typical__cap_typical
window_params_tt := res_nom cap_nom
window_temp_tt := 27
window_vdd_tt := 1.8
window_process_ss_hot := ss
window_rescap_ss_hot := res_high__cap_high
window_params_ss_hot := res_high cap_high
window_temp_ss_hot := 105
window_vdd_ss_hot := 1.71
window_process_ff_cold := ff
window_rescap_ff_cold := res_low__cap_low
window_params_ff_cold := res_low cap_low
window_temp_ff_cold := -40
window_vdd_ff_cold := 1.89

.PHONY: window-all $(addprefix window-,$(WINDOW_CORNERS))

window-all: $(addprefix window-,$(WINDOW_CORNERS))

# Run the window bench with the kit models of one corner
# The deck is copied with its .lib line replaced, because ngspice cannot take the section from a parameter.
$(addprefix window-,$(WINDOW_CORNERS)): window-%:
	@mkdir -p build/window/$*
	@rescap=$(window_rescap_$*); \
	{ echo "* Injection window testbench at $*"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for part in continuous/parameters_fet_$(window_process_$*) $(addprefix continuous/parameters_,$(window_params_$*)) \
	      continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	      continuous/models_resistors continuous/models_capacitors corners/$(window_process_$*) \
	      corners/$(window_process_$*)/specialized_cells rescap/$$rescap rescap/$${rescap}__lin; do \
	    echo ".include $(WINDOW_PDK)/$$part.spice"; done; \
	  echo ".temp $(window_temp_$*)"; \
	  sed -e '1d' -e '/^\.lib /d' -e 's/^\.param vdd=.*/.param vdd=$(window_vdd_$*)/' \
	      -e 's|\.\./analog/|$(CURDIR)/analog/|' bench/window.sp; } > build/window/$*/window.sp
	@echo "window: $* in build/window/$*"
	cd build/window/$* && ngspice -b window.sp > run.log 2>&1
	@if grep -q -i "error" build/window/$*/run.log; then \
	  grep -i "error" build/window/$*/run.log | head -5; echo "window: $* failed"; exit 1; fi
	@grep -E "^c[0-9]+_f[0-9]+_" build/window/$*/run.log
