# aramdll logic on sky130hd
ARAMDLL_ROOT ?= $(abspath $(dir $(firstword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = aramdll_logic
export DESIGN_NICKNAME = aramdll_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(ARAMDLL_ROOT)/,$(shell cat $(ARAMDLL_ROOT)/rtl/sources.f))
export SDC_FILE      = $(ARAMDLL_ROOT)/flow/aramdll_logic.sdc

# Keep Yosys's own adders, because ABC on sky130hd turns them into ripple chains
export SYNTH_ARGS = -noabc

# Repair at both library corners
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Leave room for the buffers that repair adds. At 40% and 0.55 detailed
# routing began with 7,500 violations and took 42 core-minutes to clear them.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export OR_SEED          = 7

# Place for wire length and routability only. Timing-driven placement repaired
# a virtual netlist at every step and took 18 core-minutes, and the repair
# after placement, after the clock tree and after global routing still runs
# at both corners.
export GPL_TIMING_DRIVEN = 0

# Fix slew and load with a margin, because detailed routing's wires come out
# longer than the estimates and left 72 pins up to 6% over their limits
export SLEW_MARGIN = 20
export CAP_MARGIN  = 20

# Spread the global routes, see the file
export FASTROUTE_TCL = $(ARAMDLL_ROOT)/flow/fastroute.tcl

# Repair only the worst endpoints and skip the last pass, because the
# reference domain does not close yet and a full repair costs most of the run
export TNS_END_PERCENT  = 5
export SKIP_LAST_GASP   = 1
