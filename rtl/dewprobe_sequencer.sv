// Wakes the dewprobe core for each read and puts it back to sleep.
// A request on en sets an asynchronous event flag that opens the clock gate and feeds the
// synchroniser, so a wake once asked for always runs to a consistent state. Each wake starts the
// bias with the bus precharge on, then opens the selected channel's shunt, closes its series
// gates one cycle later and connects the pad once the buffer has settled. The flag is rearmed
// at each change of the awake state and then catches the opposite edge of en, so a fall of en
// during a read, however short, ends that read: ready drops at once, then out_en, chan_en,
// shunt_off and bias_en fall one clock cycle apart, the clock stops, and a returned en starts a
// new wake that samples sel again.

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

    initial begin
        if (SETTLE_CYCLES < 3 || SETTLE_CYCLES > 15)
            $fatal(1, "SETTLE_CYCLES must be 3 to 15");
        if (PAD_CYCLES < 1 || PAD_CYCLES > 15)
            $fatal(1, "PAD_CYCLES must be 1 to 15");
        // sel is taken again at the first settle edge, which the shunt must not share
        if (PRECHARGE_CYCLES < 2 || PRECHARGE_CYCLES > SETTLE_CYCLES - 2)
            $fatal(1, "PRECHARGE_CYCLES must be 2 to SETTLE_CYCLES - 2");
    end

    function automatic logic [3:0] to_gray(input int value);
        logic [3:0] binary;
        binary = value[3:0];
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int bit_index = 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        return binary;
    endfunction

    // Counter positions
    // The count is kept in Gray code, so it moves one bit at a time and the ready decode cannot
    // glitch while out_en is high. The settle count starts at SETTLE_CYCLES, one above the
    // cycles that out_en waits for, because sel is taken again after the first settle cycle.
    // The shunt opens PRECHARGE_CYCLES edges into the wake, at SHUNT_POSITION, and chan_en
    // follows shunt_off one edge later. For three settle cycles the synchroniser still shows
    // the request (blind positions), so a drop is only looked for after them.
    //
    // Shutdown
    // bias_en is awake OR count bit 2, and pre_en is awake AND NOT shunt_on. awake and chan_en
    // drop together, and only from a position with bit 2 set, so neither gate sees its inputs
    // move against each other. The flush counts down from position 5, shunt_on drops at its
    // first edge, and bit 2 clears on the step from position 4 to 3, so shunt_off falls one
    // cycle after chan_en and bias_en one cycle after shunt_off. After out_en falls the count
    // moves to a position with bit 2 set (SHUT_CODE), and a drop seen elsewhere in the settle
    // count goes there first.
    localparam int FLUSH_START = 5;
    localparam int SHUNT_POSITION = SETTLE_CYCLES - PRECHARGE_CYCLES + 1;

    function automatic logic blind(input int position);
        return position <= SETTLE_CYCLES && position >= SETTLE_CYCLES - 2;
    endfunction

    // Bit 2 set, outside the blind positions, and one bit away from the pad count where possible
    function automatic logic [3:0] shut_code();
        logic [3:0] code;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            code = to_gray(PAD_CYCLES) ^ (4'b0001 << bit_index);
            if (code[2] && !blind(from_gray(code)))
                return code;
        end
        // else any position from 4 to 11, which all have bit 2 set
        for (int candidate = 4; candidate <= 11; candidate++)
            if (!blind(candidate))
                return to_gray(candidate);
        return to_gray(FLUSH_START);
    endfunction

    localparam logic [3:0] SHUT_CODE = shut_code();

    logic       event_flag;
    logic       sync_first;
    logic       sync_second;
    logic       awake;
    logic       shunt_on;
    logic       chan_on;
    logic       out_on;
    logic [3:0] count;
    logic [2:0] channel;

    logic [3:0] position;
    logic       busy;
    logic       clock_enable;
    logic       gated_clock;
    logic       flop_clock;

    assign position = from_gray(count);
    assign busy = awake | (count != 4'b0000);

    // Event flag
    // Set while en differs from awake: a request in sleep, a drop during a read. It is cleared
    // one edge after each change of awake, once the set has let go. Reset and set share one
    // asynchronous load, which maps onto a flip-flop with both.
    logic event_set;
    logic event_load;
    logic clear_event;
    assign event_set = rst_n & (en ^ awake);
    assign event_load = !rst_n | event_set;
    assign clear_event = awake ? (!out_on && position == SETTLE_CYCLES)
                               : (position == FLUSH_START);

    // Clock gate
    // A plain AND. Every input of clock_enable changes on a falling edge of the gated clock,
    // while clk is low, except the event flag and its load, whose rise in sleep can make one
    // runt pulse. Every flip-flop but sync_first has D equal to Q in sleep, so the runt cannot
    // move any of them. The load keeps the clock running while it is held, so a simulator also
    // sets the flag when reset lets go with en already high.
    // In the gate netlist the AND is one kit cell, because abc otherwise put an inverter on clk
    // ahead of an AOI gate.
    assign clock_enable = event_flag | event_load | busy;
`ifdef DEWPROBE_KIT_CELLS
    sky130_fd_sc_hd__and2_1 clock_gate (.A(clk), .B(clock_enable), .X(gated_clock));
`else
    assign gated_clock = clk & clock_enable;
`endif

    // Clock buffer
    // The kit's clock buffer drives the flip-flops in the gate netlist. The gate alone gave a
    // slow edge on 12 clock pins, and the counter skipped a state at ff_hot.
`ifdef DEWPROBE_KIT_CELLS
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(gated_clock), .X(flop_clock));
`else
    assign flop_clock = gated_clock;
`endif

    // Flag register
    always_ff @(negedge flop_clock or posedge event_load) begin
        if (event_load)
            event_flag <= rst_n;
        else if (clear_event)
            event_flag <= 1'b0;
    end

    // Two-stage synchroniser
    always_ff @(negedge flop_clock or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= event_flag;
            sync_second <= sync_first;
        end
    end

    // Sequence
    logic drop_seen;
    assign drop_seen = sync_second && (out_on || !blind(position));

    always_ff @(negedge flop_clock or negedge rst_n) begin
        if (!rst_n) begin
            awake <= 1'b0;
            shunt_on <= 1'b0;
            chan_on <= 1'b0;
            out_on <= 1'b0;
            count <= 4'b0000;
            channel <= 3'b000;
        end else if (!awake) begin
            // sleep and flush
            shunt_on <= 1'b0;
            if (position != 0)
                count <= to_gray(position - 1);
            else if (sync_second) begin
                awake <= 1'b1;
                count <= to_gray(SETTLE_CYCLES);
                channel <= sel;
            end
        end else if (out_on) begin
            // pad wait and read
            if (sync_second) begin
                out_on <= 1'b0;
                count <= SHUT_CODE;
            end else if (position != PAD_CYCLES)
                count <= to_gray(position + 1);
        end else begin
            // precharge and settle, or the shutdown after out_en fell
            if (drop_seen) begin
                if (count[2]) begin
                    awake <= 1'b0;
                    chan_on <= 1'b0;
                    count <= to_gray(FLUSH_START);
                end else
                    count <= SHUT_CODE;
            end else if (position == 0)
                out_on <= 1'b1;
            else begin
                count <= to_gray(position - 1);
                chan_on <= shunt_on;
                if (position == SHUNT_POSITION)
                    shunt_on <= 1'b1;
                // sel once more, for a gap in en during the first settle cycle
                if (position == SETTLE_CYCLES)
                    channel <= sel;
            end
        end
    end

    // bias_en and pre_en
    // One kit gate each in the gate netlist, so neither can glitch when awake falls.
`ifdef DEWPROBE_KIT_CELLS
    sky130_fd_sc_hd__or2_2 bias_gate (.A(awake), .B(count[2]), .X(bias_en));
    sky130_fd_sc_hd__and2b_2 precharge_gate (.A_N(shunt_on), .B(awake), .X(pre_en));
`else
    assign bias_en = awake | count[2];
    assign pre_en = awake & !shunt_on;
`endif

    assign shunt_off = shunt_on;
    assign chan_en = chan_on;
    assign chan_sel = channel;
    assign out_en = out_on;

    // ready also drops with the event flag, at once when en falls
    assign ready = out_on && count == to_gray(PAD_CYCLES) && !event_flag;

endmodule
