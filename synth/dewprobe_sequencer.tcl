# dewprobe_sequencer onto sky130_fd_sc_hd, for yosys -c from the project root
# LIBERTY and OUTPUT come from the environment.

set liberty $::env(LIBERTY)

yosys read_liberty -lib $liberty
yosys read_slang rtl/dewprobe_sequencer.sv --top dewprobe_sequencer -D DEWPROBE_KIT_CELLS
yosys hierarchy -check -top dewprobe_sequencer
yosys synth -top dewprobe_sequencer -flatten

# The event flag is an asynchronous load of rst_n, legalised into a flip-flop with set and reset
yosys dfflegalize -cell {$_DFF_NN0_} 01 -cell {$_DFFSR_NNN_} 01
yosys opt_clean

# Low-power flow and probe cells are kept out, as the stock flow keeps them out
yosys dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $liberty
yosys abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
yosys opt_clean -purge

# Constants from conb, and a buffer wherever one net drives two ports
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $::env(OUTPUT)

# Netlist checks: the flip-flop budget, and clk into exactly one cell, the gate
set channel [open $::env(OUTPUT)]
set netlist [read $channel]
close $channel
set flops [regexp -all {sky130_fd_sc_hd__(df|dl|edf|sdf)[a-z0-9_]*\s} $netlist]
if {$flops > 14} {
    error "dewprobe_sequencer has $flops flip-flops and latches, more than 14"
}
set clock_loads [regexp -all {\.[A-Z0-9_]+\(clk\)} $netlist]
set gate_ok [regexp {sky130_fd_sc_hd__[a-z0-9_]+ [^;]*\.[A-Z0-9_]+\(clk\)[^;]*\.[XY]\(gated_clock\)} $netlist]
if {$clock_loads != 1 || !$gate_ok} {
    error "clk must drive one gate cell whose output is gated_clock ($clock_loads loads)"
}
puts "dewprobe_sequencer: $flops flip-flops, clk gated by one cell"
