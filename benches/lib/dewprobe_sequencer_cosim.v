// Sequencer gate netlist for d_cosim: one input and one output vector.
// The shim hands d_cosim's first pin to the vector's left end, so the vectors count up from the left.
`timescale 1ns / 1ps

module dewprobe_sequencer_cosim (
    input  wire [0:5] pins_in,   // clk, rst_n, en, sel0, sel1, sel2
    // bias_en, pre_en, shunt_off, chan_en, chan_sel0, chan_sel1, chan_sel2, out_en, ready
    output wire [0:8] pins_out
);

    dewprobe_sequencer gates (
        .clk(pins_in[0]), .rst_n(pins_in[1]), .en(pins_in[2]),
        .\sel[0] (pins_in[3]), .\sel[1] (pins_in[4]), .\sel[2] (pins_in[5]),
        .bias_en(pins_out[0]), .pre_en(pins_out[1]), .shunt_off(pins_out[2]), .chan_en(pins_out[3]),
        .\chan_sel[0] (pins_out[4]), .\chan_sel[1] (pins_out[5]), .\chan_sel[2] (pins_out[6]),
        .out_en(pins_out[7]), .ready(pins_out[8])
    );

endmodule
