set_timing_derate -early 0.9500
set_timing_derate -late -net_delay 1.0200
set_timing_derate -late -cell_delay 1.0500
