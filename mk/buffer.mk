# buffer: gm/ID sizing flow and its tests

.PHONY: sizing sizing-test

# Regenerates sizing/buffer_sizes.txt and xschem/dewprobe_buffer.sch (about 70 s, one ngspice at a time).
sizing:
	@mkdir -p $${HOME:-/tmp}/.xschem
	PDK_ROOT=$(PDK_ROOT) tclsh sizing/gmid.tcl

tests/cases/square_law.sweep: tests/cases/square_law.tcl
	tclsh $<

sizing-test: tests/cases/square_law.sweep
	tclsh tests/sizing.test
