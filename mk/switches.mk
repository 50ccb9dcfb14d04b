# switch cells: decoder schematic, sweeps

.PHONY: switch-sweep switch-test

# The decoder schematic is typed out by its script; both are committed.
xschem/dewprobe_decoder.sch xschem/dewprobe_decoder.sym &: xschem/dewprobe_decoder.tcl
	tclsh $<

switch-sweep: $(BUILD)/dewprobe_tswitch.spice $(BUILD)/dewprobe_outswitch.spice $(BUILD)/dewprobe_clamp.spice
	tclsh sweeps/run_sweeps.tcl $(BUILD)/switch_sweep $(BUILD)

switch-test:
	tclsh tests/switches.test
	tclsh tests/switch_benches.test
