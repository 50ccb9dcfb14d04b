// Reset test of dewprobe_sequencer: every output known from reset on
`timescale 1ns / 1ps

module dewprobe_sequencer_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic [2:0] sel = 3'd5;
    wire bias_en, pre_en, shunt_off, chan_en, out_en, ready;
    wire [2:0] chan_sel;

    dewprobe_sequencer dut (
        .clk(clk), .rst_n(rst_n), .en(en), .sel(sel),
        .bias_en(bias_en), .pre_en(pre_en), .shunt_off(shunt_off), .chan_en(chan_en),
        .chan_sel(chan_sel), .out_en(out_en), .ready(ready)
    );

    always #25 clk = ~clk;

    int unknowns = 0;
    int samples = 0;
    logic sampling = 1'b0;
    wire [8:0] outputs = {bias_en, pre_en, shunt_off, chan_en, out_en, ready, chan_sel};

    // One count for each output bit found unknown at a sample
    initial #1.013 forever begin
        if (sampling) begin
            samples++;
            for (int bit_index = 0; bit_index < 9; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    unknowns++;
                    if (unknowns <= 20)
                        $display("unknown output bit %0d at %0.3f ns", bit_index, $realtime);
                end
        end
        #5;
    end

    // rst_n starts unknown, so its first value makes a falling edge
    initial begin
        // reset with the clock running and en low
        rst_n = 1'b0;
        #1 sampling = 1'b1;
        #200 rst_n = 1'b1;
        #300 en = 1'b1;
        #1800 en = 1'b0;
        #800;

        // reset in the middle of a read, released with en still high
        en = 1'b1;
        #700 rst_n = 1'b0;
        #130 rst_n = 1'b1;
        #1800 en = 1'b0;
        #800;

        // reset held across a rise of en
        rst_n = 1'b0;
        #60 en = 1'b1;
        #100 rst_n = 1'b1;
        #1800 en = 1'b0;
        #800;

        sampling = 1'b0;
        $display("samples = %0d", samples);
        $display("RESULT reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
