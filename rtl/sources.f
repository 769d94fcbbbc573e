rtl/synchronizer.sv
rtl/st_encode.sv
rtl/bb_integrator.sv
rtl/lock_detect.sv
rtl/registers.sv
rtl/edge_counter.sv
rtl/watchdog.sv
rtl/sar_search.sv
rtl/aramdll_logic.sv
