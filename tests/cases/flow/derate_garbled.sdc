set_timing_derate -early -late 0.95
