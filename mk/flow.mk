# dewprobe_sequencer through the stock ORFS flow, and its final netlist in the logic testbench

FLOW_WORK ?= $(BUILD)/flow
FLOW_NETLIST = $(FLOW_WORK)/results/sky130hd/dewprobe_sequencer/base/6_final.v

.PHONY: flow flow-gates
flow:
	flow/run.sh

flow-gates:
	@test -f $(FLOW_NETLIST) || { echo "no $(FLOW_NETLIST): run make flow first"; exit 1; }
	$(call sequencer_gate_benches,$(FLOW_NETLIST),$(FLOW_WORK)/gates)
