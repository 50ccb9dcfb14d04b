# Derates as write_sdc writes them
create_clock -name clk -period 50.0000 [get_ports {clk}]
