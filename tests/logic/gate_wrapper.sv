// Gate netlist from Yosys under the RTL's ports and the names the testbench looks at
`timescale 1ns / 1ps

module dewprobe_sequencer #(
    parameter int SETTLE_CYCLES = 12,
    parameter int PAD_CYCLES = 10,
    parameter int PRECHARGE_CYCLES = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] sel,
    output logic       bias_en,
    output logic       pre_en,
    output logic       shunt_off,
    output logic       chan_en,
    output logic [2:0] chan_sel,
    output logic       out_en,
    output logic       ready
);

    // The gate netlist is built with the default counts only
    initial
        if (SETTLE_CYCLES != 12 || PAD_CYCLES != 10 || PRECHARGE_CYCLES != 5)
            $fatal(1, "gate netlist has SETTLE_CYCLES 12, PAD_CYCLES 10 and PRECHARGE_CYCLES 5");

    dewprobe_sequencer_gates gates (
        .clk(clk), .rst_n(rst_n), .en(en),
        .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]),
        .bias_en(bias_en), .pre_en(pre_en), .shunt_off(shunt_off), .chan_en(chan_en),
        .\chan_sel[0] (chan_sel[0]), .\chan_sel[1] (chan_sel[1]), .\chan_sel[2] (chan_sel[2]),
        .out_en(out_en), .ready(ready)
    );

    wire event_flag = gates.event_flag;
    wire sync_first = gates.sync_first;
    wire sync_second = gates.sync_second;
    wire gated_clock = gates.gated_clock;
    wire busy = bias_en | gates.\count[0] | gates.\count[1] | gates.\count[2] | gates.\count[3] ;

endmodule
