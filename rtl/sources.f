rtl/st_encode.sv
rtl/bb_integrator.sv
rtl/lock_detect.sv
rtl/aramdll_loop.sv
