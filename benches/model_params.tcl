#!/usr/bin/env tclsh
# Model parameters alone: the block runs of the model bench, for rows that a short bench can hold

set root [pwd]
source [file join $root benches measure model.tcl]
source [file join $root benches lib model_runs.tcl]

bench_inputs [list benches/model_blocks.sp]
print_parameters [block_parameters $header $netlist]
