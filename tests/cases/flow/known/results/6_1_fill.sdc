current_design pll_ctrl
create_clock -name refb -period 4000.0000 [get_ports {refb}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
