# switch cells: generated schematics, sweeps

.PHONY: switch-sweep switch-test

# The decoder and T-switch schematics are typed out by their scripts; both are committed.
xschem/dewprobe_decoder.sch xschem/dewprobe_decoder.sym &: xschem/dewprobe_decoder.tcl
	tclsh $<

xschem/dewprobe_tswitch.sch: xschem/dewprobe_tswitch.tcl
	tclsh $<

switch-sweep: $(BUILD)/dewprobe_tswitch.spice $(BUILD)/dewprobe_decoder.spice $(BUILD)/dewprobe_outswitch.spice $(BUILD)/dewprobe_clamp.spice
	tclsh sweeps/run_sweeps.tcl $(BUILD)/switch_sweep $(BUILD)

switch-test:
	tclsh tests/switches.test
	tclsh tests/switch_benches.test
