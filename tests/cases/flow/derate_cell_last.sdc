set_timing_derate -early 0.9300
set_timing_derate -late 1.0600
set_timing_derate -late -cell_delay 1.0400
