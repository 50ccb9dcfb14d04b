// Behavioural dewprobe_core for the sequencer testbench
`timescale 1ns / 1ps

module dewprobe_core_model #(
    parameter real BIAS_SETTLE_NS = 500.0,
    parameter real BUS_SETTLE_NS = 100.0,
    parameter real PAD_SETTLE_NS = 450.0,
    parameter real STEP_GAP_NS = 40.0,
    parameter real SKEW_NS = 1.0
) (
    input logic       rst_n,
    input logic       bias_en,
    input logic       pre_en,
    input logic       shunt_off,
    input logic       chan_en,
    input logic [2:0] chan_sel,
    input logic       out_en
);

    // Timing limits
    // BIAS_SETTLE_NS is the buffer's bias start before the pad may be switched in, counted from
    // the last move of bias_en or chan_sel. BUS_SETTLE_NS is the bus's charge from the selected
    // input, counted from the last move of pre_en, shunt_off or chan_en. Its 100 ns are the two
    // cycles that the sequencer keeps at least, not a figure of the analog core. PAD_SETTLE_NS
    // is the pad's settling after out_en. STEP_GAP_NS is the least time between two steps of
    // the order below, which a reset of the sequencer may break. bias_en and pre_en rise
    // together within SKEW_NS, the delay of a gate.
    //
    // Order
    // Wake: bias_en and pre_en, then pre_en off and shunt_off, then chan_en, then out_en.
    // Shutdown: out_en, chan_en, shunt_off, bias_en, each at least a step apart. pre_en is never
    // high with chan_en, and pre_en and shunt_off are high only while bias_en is.

    int violations = 0;
    realtime buffer_since = 0;
    realtime bus_since = 0;
    realtime pad_since = 0;
    realtime out_fall = -1.0e9;
    realtime chan_fall = -1.0e9;
    realtime shunt_rise = -1.0e9;
    realtime shunt_fall = -1.0e9;
    realtime pre_fall = -1.0e9;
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

    // Buffer, bus and selected input
    always @(bias_en or chan_sel) begin
        buffer_since = $realtime;
        if (out_en === 1'b1)
            violation("bias or select moved with the pad switched in");
    end

    always @(pre_en or shunt_off or chan_en) begin
        bus_since = $realtime;
        if (out_en === 1'b1)
            violation("precharge, shunt or channel moved with the pad switched in");
    end

    always @(chan_sel)
        if (rst_n === 1'b1 && shunt_off === 1'b1)
            violation("chan_sel moved with the shunt open");

    // Wake order
    always @(posedge bias_en or posedge pre_en)
        fork
            begin
                #(SKEW_NS);
                if (bias_en !== pre_en)
                    violation("bias_en and pre_en did not rise together");
            end
        join_none

    // Each step is judged SKEW_NS after it, so two steps in one time step are seen in any order
    always @(posedge shunt_off) shunt_rise = $realtime;
    always @(negedge pre_en) pre_fall = $realtime;

    always @(posedge chan_en) begin : chan_rise_check
        realtime chan_rise;
        chan_rise = $realtime;
        #(SKEW_NS);
        if (shunt_off !== 1'b1 || chan_rise - shunt_rise < STEP_GAP_NS)
            violation("chan_en rose less than a cycle after shunt_off");
        if (pre_en !== 1'b0 || chan_rise - pre_fall < STEP_GAP_NS)
            violation("chan_en rose less than a cycle after pre_en fell");
    end

    // Shutdown order: out_en, chan_en, shunt_off, bias_en
    always @(negedge chan_en) begin : chan_fall_check
        logic running;
        chan_fall = $realtime;
        running = rst_n === 1'b1;
        #(SKEW_NS);
        if (running && chan_fall - out_fall < STEP_GAP_NS)
            violation("chan_en fell less than a cycle after out_en");
    end

    always @(negedge shunt_off) begin : shunt_fall_check
        logic running;
        shunt_fall = $realtime;
        running = rst_n === 1'b1;
        #(SKEW_NS);
        if (running && (chan_en !== 1'b0 || shunt_fall - chan_fall < STEP_GAP_NS))
            violation("shunt_off fell less than a cycle after chan_en");
    end

    always @(negedge bias_en) begin : bias_fall_check
        logic running;
        realtime bias_fall;
        bias_fall = $realtime;
        running = rst_n === 1'b1;
        #(SKEW_NS);
        if (running && (shunt_off !== 1'b0 || bias_fall - shunt_fall < STEP_GAP_NS))
            violation("bias_en fell less than a cycle after shunt_off");
    end

    // Levels
    always @(pre_en or chan_en)
        if (pre_en === 1'b1 && chan_en === 1'b1)
            violation("pre_en and chan_en high together");

    always @(bias_en or pre_en or shunt_off or chan_en)
        fork
            begin
                #(SKEW_NS);
                if (chan_en === 1'b1 && (bias_en !== 1'b1 || shunt_off !== 1'b1))
                    violation("chan_en high without bias_en and shunt_off");
                if ((pre_en === 1'b1 || shunt_off === 1'b1) && bias_en !== 1'b1)
                    violation("pre_en or shunt_off high without bias_en");
            end
        join_none

    // Output switch
    always @(posedge out_en) begin
        pad_since = $realtime;
        pad_channel = chan_sel;
        buffer_ready_at_connect = bias_en === 1'b1 && chan_en === 1'b1 && shunt_off === 1'b1
                                  && pre_en === 1'b0
                                  && ($realtime - buffer_since >= BIAS_SETTLE_NS)
                                  && ($realtime - bus_since >= BUS_SETTLE_NS);
        if (bias_en !== 1'b1 || chan_en !== 1'b1)
            violation("out_en rose without bias_en and chan_en");
        else if (!buffer_ready_at_connect)
            violation("out_en rose before the buffer and bus had settled");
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
