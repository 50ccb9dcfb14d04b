###############################################################################
# Created by write_sdc
###############################################################################
current_design dewprobe_sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_clock_uncertainty -hold 0.1000 clk
set_propagated_clock [get_clocks {clk}]
create_generated_clock -name gated_clk -source [get_ports {clk}] -combinational -divide_by 1 [get_pins {clock_gate/X}]
set_clock_uncertainty -setup 0.2500 gated_clk
set_clock_uncertainty -hold 0.1000 gated_clk
set_propagated_clock [get_clocks {gated_clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {en}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {en}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {sel[0]}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {sel[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {sel[1]}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {sel[1]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {sel[2]}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {sel[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {bias_en}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {bias_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {chan_en}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {chan_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {chan_sel[0]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {chan_sel[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {chan_sel[1]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {chan_sel[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {chan_sel[2]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {chan_sel[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {out_en}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {out_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ready}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ready}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {bias_en}]
set_load -pin_load 0.0200 [get_ports {chan_en}]
set_load -pin_load 0.0200 [get_ports {chan_sel[0]}]
set_load -pin_load 0.0200 [get_ports {chan_sel[1]}]
set_load -pin_load 0.0200 [get_ports {chan_sel[2]}]
set_load -pin_load 0.0200 [get_ports {out_en}]
set_load -pin_load 0.0200 [get_ports {ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {sel[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {sel[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {sel[2]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
