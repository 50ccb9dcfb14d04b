# Derates as write_sdc writes them
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9700
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -cell_check -late 1.0200
set_timing_derate -net_delay -late -clock 1.0500
set_timing_derate -net_delay -late -data 1.0700
set_timing_derate -cell_delay -late 1.1000 [get_cells {clock_gate}]
