// Self-checking testbench of dewprobe_sequencer around the behavioural core
`timescale 1ns / 1ps

module dewprobe_sequencer_tb;

    localparam real PERIOD = 50.0;
    localparam int SETTLE_CYCLES = 12;
    localparam int PAD_CYCLES = 10;
    localparam int PRECHARGE_CYCLES = 5;

    // Response limits
    // ready follows a fall of en at once. out_en waits for the event flag to pass two
    // synchroniser edges and drops on the third. chan_en falls exactly one cycle after out_en,
    // shunt_off one cycle after chan_en and bias_en one cycle after shunt_off, within EDGE_SKEW.
    // A wake from sleep takes up to three edges to start and then SETTLE_CYCLES + PAD_CYCLES + 1;
    // one behind a shutdown takes eight more. The sequencer sleeps at most 14 cycles after en
    // falls, when en falls just after the flush has kept the flag for a returned en, so one more
    // wake runs and sees the drop at its first edge after the blind positions.
    localparam real READY_LATENCY = 2.0;
    localparam real DROP_LATENCY = 3 * PERIOD + 5.0;
    localparam real EDGE_SKEW = 1.0;
    localparam real GLITCH_NS = 5.0;
    localparam real SLEEP_AFTER = 14 * PERIOD;
    localparam real WAKE_FROM_SLEEP = (4 + SETTLE_CYCLES + PAD_CYCLES) * PERIOD + 5.0;
    localparam real WAKE_AFTER_READ = (12 + SETTLE_CYCLES + PAD_CYCLES) * PERIOD + 5.0;
    localparam real WAKE_MINIMUM = (SETTLE_CYCLES + PAD_CYCLES) * PERIOD;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic [2:0] sel = 3'd0;
    wire bias_en, pre_en, shunt_off, chan_en, out_en, ready;
    wire [2:0] chan_sel;

    dewprobe_sequencer #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .PAD_CYCLES(PAD_CYCLES),
        .PRECHARGE_CYCLES(PRECHARGE_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .sel(sel),
        .bias_en(bias_en), .pre_en(pre_en), .shunt_off(shunt_off), .chan_en(chan_en),
        .chan_sel(chan_sel), .out_en(out_en), .ready(ready)
    );

    dewprobe_core_model core (
        .rst_n(rst_n), .bias_en(bias_en), .pre_en(pre_en), .shunt_off(shunt_off),
        .chan_en(chan_en), .chan_sel(chan_sel), .out_en(out_en)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Checks
    int failures = 0;
    int reads = 0;
    string case_name = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("fail: %0t ns, %s: %s", $realtime, case_name, what);
    endtask

    realtime request_rise = -1.0e9;
    realtime last_fall = 0.0;
    realtime last_ready_rise = -1.0e9;
    realtime last_gated_edge = -1.0e9;
    realtime wake_limit = WAKE_FROM_SLEEP;
    logic [2:0] request_channel = 3'd0;
    logic request_active = 1'b0;
    logic request_served = 1'b0;
    logic late_reported = 1'b0;
    logic ready_low_seen = 1'b1;
    logic out_low_seen = 1'b1;
    logic checking = 1'b0;

    task automatic new_request();
        wake_limit = ($realtime - last_fall >= SLEEP_AFTER && bias_en === 1'b0)
                     ? WAKE_FROM_SLEEP : WAKE_AFTER_READ;
        request_rise = $realtime;
        request_channel = sel;
        request_active = 1'b1;
        request_served = 1'b0;
        late_reported = 1'b0;
    endtask

    always @(posedge en) if (rst_n) new_request();
    always @(posedge rst_n) if (en) new_request();

    always @(negedge en) begin
        last_fall = $realtime;
        request_active = 1'b0;
        ready_low_seen = ready !== 1'b1;
        out_low_seen = out_en !== 1'b1;
    end

    always @(negedge rst_n) begin
        request_active = 1'b0;
        last_fall = $realtime;
    end

    always @(dut.gated_clock) last_gated_edge = $realtime;
    always @(negedge ready) ready_low_seen = 1'b1;
    always @(negedge out_en) out_low_seen = 1'b1;

    // Edges of the order, outside reset
    // A wake is timed from the rise of bias_en. Steps that a drop of en cuts short are skipped:
    // the shutdown is timed from the last output that rose in the wake (pre_en stands for
    // awake when the shunt never opened, and bias_en then falls two cycles after it). A check
    // that compares two outputs is judged EDGE_SKEW after its edge, so an output that moves in
    // the same step is seen whatever the order of events.
    int shutdowns = 0;
    int wakes = 0;
    int shutdown_kinds[4] = '{0, 0, 0, 0};
    realtime bias_rise = -1.0e9;
    realtime shunt_rise = -1.0e9;
    realtime out_fall = -1.0e9;
    realtime chan_fall = -1.0e9;
    realtime shunt_fall = -1.0e9;
    realtime pre_fall = -1.0e9;
    logic shunt_in_wake = 1'b0;
    logic chan_in_wake = 1'b0;
    logic out_in_wake = 1'b0;

    function automatic logic cycles_apart(input realtime gap, input int cycles);
        return gap >= cycles * PERIOD - EDGE_SKEW && gap <= cycles * PERIOD + EDGE_SKEW;
    endfunction

    task automatic check_gap(input string what, input realtime gap, input int cycles);
        if (!cycles_apart(gap, cycles))
            fail($sformatf("%s %0.1f ns, not %0d cycles", what, gap, cycles));
    endtask

    always @(posedge bias_en) begin
        bias_rise = $realtime;
        shunt_in_wake = 1'b0;
        chan_in_wake = 1'b0;
        out_in_wake = 1'b0;
        if (checking && rst_n === 1'b1)
            wakes++;
    end

    always @(posedge shunt_off) begin : shunt_rise_check
        shunt_rise = $realtime;
        shunt_in_wake = 1'b1;
        if (checking && rst_n === 1'b1) begin
            #(EDGE_SKEW);
            check_gap("bias_en to shunt_off", shunt_rise - bias_rise, PRECHARGE_CYCLES);
        end
    end

    always @(posedge chan_en) begin : chan_rise_check
        realtime chan_rise;
        chan_rise = $realtime;
        chan_in_wake = 1'b1;
        if (checking && rst_n === 1'b1) begin
            #(EDGE_SKEW);
            check_gap("shunt_off to chan_en", chan_rise - shunt_rise, 1);
        end
    end

    always @(posedge out_en) begin : out_rise_check
        realtime out_rise;
        out_rise = $realtime;
        out_in_wake = 1'b1;
        if (checking && rst_n === 1'b1) begin
            #(EDGE_SKEW);
            check_gap("bias_en to out_en", out_rise - bias_rise, SETTLE_CYCLES + 1);
        end
    end

    // pre_en falls either with the rise of shunt_off or with the end of the wake
    always @(negedge pre_en) begin : pre_fall_check
        pre_fall = $realtime;
        if (checking && rst_n === 1'b1) begin
            #(EDGE_SKEW);
            if (shunt_off === 1'b1 && !cycles_apart(pre_fall - shunt_rise, 0))
                fail($sformatf("pre_en fell %0.1f ns from the rise of shunt_off",
                               pre_fall - shunt_rise));
        end
    end

    always @(negedge out_en) out_fall = $realtime;

    always @(negedge chan_en) begin : chan_fall_check
        chan_fall = $realtime;
        if (checking && rst_n === 1'b1) begin
            #(EDGE_SKEW);
            if (out_en !== 1'b0)
                fail("chan_en fell with out_en high");
            else if (out_in_wake)
                check_gap("out_en to chan_en", chan_fall - out_fall, 1);
        end
    end

    always @(negedge shunt_off) begin : shunt_fall_check
        shunt_fall = $realtime;
        if (checking && rst_n === 1'b1) begin
            #(EDGE_SKEW);
            if (chan_en !== 1'b0)
                fail("shunt_off fell with chan_en high");
            else if (chan_in_wake)
                check_gap("chan_en to shunt_off", shunt_fall - chan_fall, 1);
        end
    end

    always @(negedge bias_en) begin : bias_fall_check
        realtime bias_fall;
        bias_fall = $realtime;
        if (checking && rst_n === 1'b1) begin
            shutdowns++;
            shutdown_kinds[out_in_wake ? 3 : chan_in_wake ? 2 : shunt_in_wake ? 1 : 0]++;
            #(EDGE_SKEW);
            if ({pre_en, shunt_off, chan_en, out_en} !== 4'b0000)
                fail("bias_en fell with another control output high");
            else if (shunt_in_wake)
                check_gap("shunt_off to bias_en", bias_fall - shunt_fall, 1);
            else
                check_gap("pre_en to bias_en", bias_fall - pre_fall, 2);
        end
    end

    // Control outputs move at most once an edge, so a gate netlist with unit delays shows any
    // glitch of a decode as two moves within GLITCH_NS
    wire [7:0] controls = {bias_en, pre_en, shunt_off, chan_en, out_en, chan_sel};
    string control_names[8] = '{"chan_sel[0]", "chan_sel[1]", "chan_sel[2]", "out_en", "chan_en",
                                "shunt_off", "pre_en", "bias_en"};
    realtime control_moved[8];
    logic [7:0] previous_controls;

    always @(controls) begin
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (controls[bit_index] !== previous_controls[bit_index]) begin
                if (checking && rst_n === 1'b1
                    && $realtime - control_moved[bit_index] < GLITCH_NS)
                    fail($sformatf("%s moved twice in %0.2f ns", control_names[bit_index],
                                   $realtime - control_moved[bit_index]));
                control_moved[bit_index] = $realtime;
            end
        previous_controls = controls;
    end

    always @(posedge ready) if (checking) begin
        last_ready_rise = $realtime;
        request_served = 1'b1;
        reads++;
        if (!request_active)
            fail("ready rose with en low");
        else if ($realtime - request_rise < WAKE_MINIMUM)
            fail($sformatf("ready rose %0.1f ns after en, sooner than the whole sequence",
                           $realtime - request_rise));
    end

    // Polled every nanosecond, 13 ps off the stimulus grid to stay clear of races
    initial #0.013 forever begin
        #1;
        if (checking) begin
            if (^{bias_en, pre_en, shunt_off, chan_en, out_en, ready, chan_sel} === 1'bx)
                fail("unknown output");
            if (ready !== 1'b1) ready_low_seen = 1'b1;
            if (out_en !== 1'b1) out_low_seen = 1'b1;

            if (ready === 1'b1) begin
                if (!core.pad_valid())
                    fail("ready high without a settled pad");
                if ($realtime - last_fall > READY_LATENCY) begin
                    if (!request_active)
                        fail("ready high long after en fell");
                    else if (last_ready_rise < request_rise)
                        fail("ready held over a new request");
                    else if (core.pad_channel !== request_channel)
                        fail($sformatf("pad shows channel %0d for a request of channel %0d",
                                       core.pad_channel, request_channel));
                end
            end

            if ($realtime - last_fall > READY_LATENCY && !ready_low_seen) begin
                fail("ready did not fall after en fell");
                ready_low_seen = 1'b1;
            end
            if ($realtime - last_fall > DROP_LATENCY) begin
                if (!out_low_seen) begin
                    fail("out_en did not fall after en fell");
                    out_low_seen = 1'b1;
                end
            end

            if (request_active && !request_served && !late_reported
                && $realtime - request_rise > wake_limit) begin
                fail($sformatf("no ready %0.1f ns after en rose", $realtime - request_rise));
                late_reported = 1'b1;
            end

            // Sleep: every output low, the flag and synchroniser empty, the clock stopped
            if (en === 1'b0 && $realtime - last_fall > SLEEP_AFTER) begin
                if ({bias_en, pre_en, shunt_off, chan_en, out_en, ready} !== 6'b000000)
                    fail("output high in sleep");
                if ({dut.event_flag, dut.sync_first, dut.sync_second, dut.busy} !== 4'b0000)
                    fail("sequencer not idle in sleep");
                if (last_gated_edge > last_fall + SLEEP_AFTER)
                    fail("gated clock running in sleep");
            end
        end
    end

    // Stimulus helpers
    int seed = 20261225;
    real pulse_widths[10] = '{0.6, 2.0, 5.0, 12.0, 24.0, 26.0, 49.0, 51.0, 90.0, 140.0};
    real wake_gaps[4] = '{0.7, 9.0, 33.0, 180.0};
    real read_gaps[6] = '{0.6, 1.5, 8.0, 24.0, 26.0, 49.0};

    task automatic at_phase(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic sleep_wait();
        en = 1'b0;
        #(SLEEP_AFTER + 100.0);
    endtask

    task automatic wait_ready(input real limit);
        fork : wait_block
            @(posedge ready) disable wait_block;
            #(limit) disable wait_block;
        join
    endtask

    // A whole read: en held until some time after ready, sel moved right after ready
    task automatic full_read(input logic [2:0] channel, input real phase, input real hold,
                             input logic [2:0] next_channel);
        at_phase(phase);
        sel = channel;
        #1;
        en = 1'b1;
        wait_ready(WAKE_AFTER_READ + 100.0);
        if (ready === 1'b1) begin
            #1 sel = next_channel;
            #(hold);
        end
        en = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, "", 8);
        rst_n = 1'b0;
        #120 rst_n = 1'b1;
        checking = 1'b1;
        #200;

        case_name = "reads on every channel";
        for (int channel = 0; channel < 8; channel++) begin
            full_read(channel[2:0], 7.0 * channel, 300.0, channel[2:0] + 3'd1);
            sleep_wait();
        end

        case_name = "back-to-back reads, en back during shutdown";
        for (int gap = 0; gap < 12; gap++) begin
            full_read(gap[2:0], 3.0 + 4.0 * gap, 120.0, gap[2:0] + 3'd5);
            #(1.0 + 27.0 * gap);
        end
        sleep_wait();

        case_name = "en dropped in every phase";
        for (real drop = 3.0; drop < 1450.0; drop += 17.0) begin
            at_phase(drop - 50.0 * $floor(drop / 50.0));
            sel = 3'd6;
            #1 en = 1'b1;
            #(drop) en = 1'b0;
            sleep_wait();
        end
        full_read(3'd1, 11.0, 100.0, 3'd2);
        sleep_wait();

        case_name = "short en pulses";
        for (int width_index = 0; width_index < 10; width_index++)
            for (int phase_index = 0; phase_index < 8; phase_index++) begin
                at_phase(6.2 * phase_index + 0.3);
                sel = phase_index[2:0];
                en = 1'b1;
                #(pulse_widths[width_index]) en = 1'b0;
                sleep_wait();
            end
        full_read(3'd4, 30.0, 50.0, 3'd0);
        sleep_wait();

        // clk rises at 10, 60 and 110 ns of this case; en from 0 to 90 ns, and the next
        // en late in a high phase of clk
        case_name = "runt after a short request";
        for (int attempt = 0; attempt < 6; attempt++) begin
            at_phase(40.0);
            sel = 3'd2;
            en = 1'b1;
            #90 en = 1'b0;
            #(200.0 + 50.0 * attempt);
            at_phase(24.0 - 0.3 * attempt);
            sel = 3'd7;
            en = 1'b1;
            wait_ready(WAKE_AFTER_READ + 100.0);
            #200 en = 1'b0;
            sleep_wait();
        end

        case_name = "en dropped and back during the wake";
        at_phase(10.0);
        sel = 3'd2;
        en = 1'b1;
        #400 en = 1'b0;
        sel = 3'd5;
        #200 en = 1'b1;
        wait_ready(WAKE_AFTER_READ + 100.0);
        #300 en = 1'b0;
        sleep_wait();
        for (real drop = 60.0; drop < 1300.0; drop += 73.0)
            for (int gap_index = 0; gap_index < 4; gap_index++) begin
                at_phase(13.0);
                sel = 3'd3;
                en = 1'b1;
                #(drop) en = 1'b0;
                sel = 3'd6;
                #(wake_gaps[gap_index]) en = 1'b1;
                wait_ready(WAKE_AFTER_READ + 100.0);
                #100 en = 1'b0;
                sleep_wait();
            end

        case_name = "short gaps in a settled read";
        for (int gap_index = 0; gap_index < 6; gap_index++)
            for (int phase_index = 0; phase_index < 5; phase_index++) begin
                logic [2:0] channel;
                channel = 3'(gap_index + phase_index);
                at_phase(5.0);
                sel = channel;
                #1 en = 1'b1;
                wait_ready(WAKE_AFTER_READ + 100.0);
                #(200.0 + 9.7 * phase_index);
                en = 1'b0;
                if (phase_index[0]) sel = channel + 3'd1;
                #(read_gaps[gap_index]) en = 1'b1;
                wait_ready(WAKE_AFTER_READ + 100.0);
                #150 en = 1'b0;
                sleep_wait();
            end

        case_name = "reset during a read";
        at_phase(5.0);
        sel = 3'd5;
        en = 1'b1;
        #900 rst_n = 1'b0;
        #1;
        if ({bias_en, pre_en, shunt_off, chan_en, out_en, ready, chan_sel} !== 9'b0)
            fail("outputs not cleared by reset");
        #30 rst_n = 1'b1;
        wait_ready(WAKE_AFTER_READ + 100.0);
        #100 en = 1'b0;
        sleep_wait();

        case_name = "random phases";
        for (int trial = 0; trial < 300; trial++) begin
            int idle_ns, phase_ns, hold_ns, kind;
            idle_ns = $unsigned($random(seed)) % 900;
            phase_ns = $unsigned($random(seed)) % 50;
            hold_ns = $unsigned($random(seed)) % 1800;
            kind = $unsigned($random(seed)) % 4;
            #(idle_ns);
            at_phase(phase_ns + 0.25);
            sel = 3'($random(seed));
            en = 1'b1;
            case (kind)
                0: begin
                    #(hold_ns) en = 1'b0;
                end
                1: begin
                    wait_ready(WAKE_AFTER_READ + 100.0);
                    #1 sel = 3'($random(seed));
                    #(hold_ns % 300) en = 1'b0;
                end
                2: begin
                    #(hold_ns) en = 1'b0;
                    sel = 3'($random(seed));
                    #(1 + ($unsigned($random(seed)) % 120)) en = 1'b1;
                    wait_ready(WAKE_AFTER_READ + 100.0);
                    #40 en = 1'b0;
                end
                default: begin
                    #(hold_ns) en = 1'b0;
                    #(0.4 + ($unsigned($random(seed)) % 8)) en = 1'b1;
                    #(hold_ns % 700) en = 1'b0;
                end
            endcase
        end
        sleep_wait();

        checking = 1'b0;
        // Every kind of shutdown, by the last output raised
        // pre_en (in the precharge), shunt_off, chan_en (in the settle) and out_en
        foreach (shutdown_kinds[kind])
            if (shutdown_kinds[kind] == 0)
                fail($sformatf("no shutdown of kind %0d seen", kind));
        $display("shutdowns after pre_en, shunt_off, chan_en, out_en = %0d %0d %0d %0d",
                 shutdown_kinds[0], shutdown_kinds[1], shutdown_kinds[2], shutdown_kinds[3]);
        $display("wakes = %0d", wakes);
        $display("reads = %0d", reads);
        $display("shutdowns = %0d", shutdowns);
        $display("core violations = %0d", core.violations);
        $display("RESULT failures %0d", failures + core.violations);
        $finish;
    end

    // Guard against a hung run
    initial begin
        #20ms;
        $display("fail: time limit reached in %s", case_name);
        $display("RESULT failures %0d", failures + core.violations + 1);
        $finish;
    end

endmodule
