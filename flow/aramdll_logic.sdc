# aramdll logic constraints

# Corner figures
# The fastest ring period is that of the fastest code that the search and
# manual writes can reach, (0, 8), at each corner's line. div8's delay from a
# rising ring edge to div_clk and q is measured by the flow script at the
# corner, which passes both in the environment. The defaults hold the slow
# corner's figures for the flow itself, which loads both libraries at once.
proc aramdll_figure {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}
set ring_period [aramdll_figure ARAMDLL_RING_NS 1.05]
set div8_delay  [aramdll_figure ARAMDLL_DIV8_NS 0.15]
set div8_early  [aramdll_figure ARAMDLL_DIV8_MIN_NS 0.10]
set derate_pct  [aramdll_figure ARAMDLL_DERATE_PCT 5]
set ref_duty    [aramdll_figure ARAMDLL_REF_DUTY 40]

# Reference at 40% duty by default. The flow script times 60% as well, one
# duty a run, because two clocks on one port stop the tree builder (CTS-0114).
create_clock -name ref_clk -period 10.0 -waveform [list 0 [expr {0.1 * $ref_duty}]] [get_ports ref_clk]

# Ring and divided clocks from the fastest ring period
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]
create_clock -name div_clk -period [expr {8.0 * $ring_period}] [get_ports div_clk]
set_clock_uncertainty 0.05 [get_clocks {ring_clk div_clk}]

# The reference domain meets the ring domain only through synchronisers and
# the tagged count bank, which is read two reference cycles after it settles
set_clock_groups -asynchronous -group ref_clk -group {ring_clk div_clk}

# Bound the phase-to-snapshot crossing. A phase taken on a falling ring edge
# can reach the bank at the next div_clk edge, half a ring period plus div8's
# delay later, so the capture edges of the two clocks are not related.
set_max_delay [expr {0.5 * $ring_period + $div8_early}] -from [get_clocks ring_clk] -to [get_clocks div_clk]
set_min_delay 0.0 -from [get_clocks ring_clk] -to [get_clocks div_clk]

# On-chip variation
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# Inputs
set ref_inputs [get_ports {stby reg_we reg_addr[*] reg_wdata[*] early injected}]
set_input_delay 1.0 -clock ref_clk $ref_inputs
set_input_delay -max $div8_delay -clock ring_clk [get_ports {q[*]}]
set_input_delay -min $div8_early -clock ring_clk [get_ports {q[*]}]
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# Outputs to the pins and the analog blocks
set_output_delay 1.0 -clock ref_clk [all_outputs]
set_load 0.01 [all_outputs]
