# dewprobe build and test

SHELL := /bin/bash
export TMPDIR ?= /tmp

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := dewprobe_tswitch dewprobe_decoder dewprobe_precharge dewprobe_buffer dewprobe_outswitch dewprobe_clamp
NETLISTS := $(CELLS:%=$(BUILD)/%.spice)

.PHONY: all netlists test unit signoff clean
all: netlists sequencer layout model

netlists: $(NETLISTS)

# xschem leaf cells
# An empty HOME makes some xschem runs exit with no netlist, so its folder is made first.
$(BUILD)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)) -N $*.spice $(abspath $<)
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

include $(wildcard mk/*.mk)

# Own tests and the buffer's configuration run beside the whole-circuit configuration, whose
# scan bench is the longest single run; their logs are printed once each has ended.
test: all
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; \
	tclsh tests/all.tcl > $(BUILD)/unit.log 2>&1 & unit=$$!; \
	signoff run signoff/dewprobe_buffer.toml > $(BUILD)/signoff_buffer.log 2>&1 & buffer=$$!; \
	signoff run signoff/dewprobe.toml || status=1; \
	wait $$unit || status=1; echo "== tests/all.tcl"; cat $(BUILD)/unit.log; \
	wait $$buffer || status=1; echo "== signoff run signoff/dewprobe_buffer.toml"; cat $(BUILD)/signoff_buffer.log; \
	exit $$status

unit:
	tclsh tests/all.tcl

signoff: all
	status=0; \
	signoff run signoff/dewprobe.toml || status=1; \
	signoff run signoff/dewprobe_buffer.toml || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
