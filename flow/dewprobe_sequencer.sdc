# dewprobe_sequencer: 20 MHz on clk, registers on the falling edge of the gated clock

set period 50.0
create_clock -name clk -period $period [get_ports clk]

# Gated clock
# The registers take their clock from the gate's output, so that OpenSTA traces the gated
# clock's latency through the AND gate and not through the enable's registers. OpenSTA then
# infers no clock gating check on clock_gate.
create_generated_clock -name gated_clk -combinational -source [get_ports clk] \
    [get_pins clock_gate/X]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# Port budgets, a fifth of the period
# en and rst_n are asynchronous. Their budget bounds the event flag's load, the reset's
# recovery and the path from en to ready; the synchroniser takes care of the rest.
set_input_delay -clock clk -max [expr {$period / 5}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {$period / 5}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
