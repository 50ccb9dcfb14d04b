// Behavioural dewprobe_core for the sequencer testbench
`timescale 1ns / 1ps

module dewprobe_core_model #(
    parameter real BIAS_SETTLE_NS = 500.0,
    parameter real PAD_SETTLE_NS = 450.0,
    parameter real SHUTDOWN_GAP_NS = 40.0,
    parameter real SKEW_NS = 1.0
) (
    input logic       rst_n,
    input logic       bias_en,
    input logic       chan_en,
    input logic [2:0] chan_sel,
    input logic       out_en
);

    // Timing limits
    // BIAS_SETTLE_NS is the buffer's bias start and bus charge before the pad may be switched in,
    // PAD_SETTLE_NS the pad's settling after out_en, and SHUTDOWN_GAP_NS the least time from the
    // fall of out_en to the fall of chan_en, and from there to the fall of bias_en, which a reset
    // of the sequencer may break. bias_en and chan_en rise together within SKEW_NS, the delay of
    // a gate.

    int violations = 0;
    realtime buffer_since = 0;
    realtime pad_since = 0;
    realtime out_fall = -1.0e9;
    realtime chan_fall = -1.0e9;
    logic buffer_ready_at_connect = 1'b0;
    logic previous_out = 1'b0;
    logic [2:0] pad_channel = 3'b000;

    function automatic logic pad_valid();
        return out_en === 1'b1 && buffer_ready_at_connect
               && ($realtime - pad_since >= PAD_SETTLE_NS);
    endfunction

    task automatic violation(input string what);
        violations++;
        $display("core: %0t ns: %s", $realtime, what);
    endtask

    // Buffer and selected input
    always @(bias_en or chan_en or chan_sel) begin
        buffer_since = $realtime;
        if (out_en === 1'b1)
            violation("bias, channel or select moved with the pad switched in");
    end

    // Shutdown order: out_en, chan_en, bias_en
    always @(negedge chan_en) begin
        chan_fall = $realtime;
        if (rst_n === 1'b1 && $realtime - out_fall < SHUTDOWN_GAP_NS)
            violation("chan_en fell less than a cycle after out_en");
    end

    always @(negedge bias_en)
        if (rst_n === 1'b1 && $realtime - chan_fall < SHUTDOWN_GAP_NS)
            violation("bias_en fell less than a cycle after chan_en");

    always @(posedge bias_en or posedge chan_en)
        fork
            begin
                #(SKEW_NS);
                if (bias_en !== chan_en)
                    violation("bias_en and chan_en did not rise together");
            end
        join_none

    always @(bias_en or chan_en)
        fork
            begin
                #(SKEW_NS);
                if (chan_en === 1'b1 && bias_en !== 1'b1)
                    violation("chan_en high without bias_en");
            end
        join_none

    // Output switch
    always @(posedge out_en) begin
        pad_since = $realtime;
        pad_channel = chan_sel;
        buffer_ready_at_connect = bias_en === 1'b1 && chan_en === 1'b1
                                  && ($realtime - buffer_since >= BIAS_SETTLE_NS);
        if (bias_en !== 1'b1 || chan_en !== 1'b1)
            violation("out_en rose without bias_en and chan_en");
        else if (!buffer_ready_at_connect)
            violation("out_en rose before the buffer had settled");
    end

    always @(out_en) begin
        if (out_en === 1'b0 && previous_out === 1'b1) begin
            out_fall = $realtime;
            buffer_ready_at_connect = 1'b0;
        end
        previous_out = out_en;
    end

    always @(out_en or bias_en or chan_en)
        if (out_en !== 1'b0 && (bias_en !== 1'b1 || chan_en !== 1'b1))
            violation("out_en high without bias_en and chan_en");

endmodule
