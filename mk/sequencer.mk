# dewprobe_sequencer: Yosys onto sky130_fd_sc_hd, then a SPICE subcircuit of kit cells

SEQUENCER_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_PORTS := clk rst_n en sel0 sel1 sel2 bias_en pre_en shunt_off chan_en chan_sel0 chan_sel1 \
  chan_sel2 out_en ready

.PHONY: sequencer logic
sequencer: $(BUILD)/dewprobe_sequencer.spice

# abc can hang with TERM unset and a long TMPDIR
$(BUILD)/dewprobe_sequencer.v: rtl/dewprobe_sequencer.sv synth/dewprobe_sequencer.tcl
	@mkdir -p $(BUILD)
	LIBERTY=$(SEQUENCER_LIBERTY) OUTPUT=$@ TMPDIR=/tmp TERM=dumb \
	  yosys -q -l $(BUILD)/dewprobe_sequencer.yosys.log -c synth/dewprobe_sequencer.tcl

$(BUILD)/dewprobe_sequencer.spice: $(BUILD)/dewprobe_sequencer.v scripts/vlog2spice.tcl
	tclsh scripts/vlog2spice.tcl $< $(SEQUENCER_KIT_SPICE) $@ -ports "$(SEQUENCER_PORTS)"

logic:
	tclsh benches/logic.tcl

# Testbench and reset test on a gate netlist ($(1)) in folder $(2), with the kit's functional
# cell models and 0.1 ns unit delays
SEQUENCER_CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

define sequencer_gate_benches
	@mkdir -p $(2)
	sed 's/^module dewprobe_sequencer *(/module dewprobe_sequencer_gates(/' $(1) > $(2)/gates.v
	grep -q '^module dewprobe_sequencer_gates(' $(2)/gates.v || { echo "no module dewprobe_sequencer in $(1)"; exit 1; }
	for bench in dewprobe_sequencer_tb dewprobe_sequencer_reset_tb; do \
	  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s $$bench -o $(2)/$$bench.vvp \
	    $(SEQUENCER_CELL_MODELS)/primitives.v $(SEQUENCER_CELL_MODELS)/sky130_fd_sc_hd.v \
	    $(2)/gates.v tests/logic/gate_wrapper.sv tests/logic/dewprobe_core_model.sv \
	    tests/logic/$$bench.sv && \
	  vvp -n $(2)/$$bench.vvp > $(2)/$$bench.log || exit 1; \
	  grep -E '^RESULT (failures|reset_unknowns) 0$$' $(2)/$$bench.log \
	    || { tail -20 $(2)/$$bench.log; exit 1; }; \
	done
endef

.PHONY: logic-gates
logic-gates: $(BUILD)/dewprobe_sequencer.v
	$(call sequencer_gate_benches,$<,$(BUILD)/logic_gates)
