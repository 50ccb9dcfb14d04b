// dewprobe_core: behavioural model from the control pins to the pad

`include "disciplines.vams"
`include "constants.vams"

// bus and bufout are terminals only so that a bench can probe them as in the circuit
module dewprobe_core(in0, in1, in2, in3, in4, in5, in6, in7, pad, ibias, bias_en, pre_en, shunt_off,
                     chan_en, chan_sel0, chan_sel1, chan_sel2, out_en, vdd, vss, bus, bufout);
    inout in0, in1, in2, in3, in4, in5, in6, in7, pad, ibias;
    input bias_en, pre_en, shunt_off, chan_en, chan_sel0, chan_sel1, chan_sel2, out_en;
    inout vdd, vss, bus, bufout;
    electrical in0, in1, in2, in3, in4, in5, in6, in7, pad, ibias;
    electrical bias_en, pre_en, shunt_off, chan_en, chan_sel0, chan_sel1, chan_sel2, out_en, vdd, vss;
    electrical bus, bufout, first, miller, mirror, bias, gate, clock, chan_time, out_time;

    // measured by the model bench's block runs (model_blocks) at each corner
    parameter real ron_in = 20e3 from (0:inf);
    parameter real c_bus = 300e-15 from (0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real offset = 0.0;
    parameter real gain = 1000 from (1:inf);
    parameter real gm_first = 500e-6 from (0:inf);
    parameter real a_first = 100 from (0:inf);
    parameter real i_rest = 175e-6 from (0:inf);
    parameter real tau_bias = 20e-9 from (0:inf);
    parameter real t_half = 100e-9 from (0:inf);
    parameter real window = 350e-9 from (0:inf);
    parameter real tau_gate = 150e-9 from (0:inf);
    parameter real gate_step = 0.0;
    parameter real r_out = 350 from (0:inf);
    parameter real pre_ratio = 0.5 from (0:1);
    parameter real r_pre = 60e3 from (0:inf);
    parameter real t_close_low = 200e-9 from (0:inf);
    parameter real t_close_mid = 200e-9 from (0:inf);
    parameter real t_close_high = 200e-9 from (0:inf);
    parameter real t_lead_low = 30e-9 from (0:inf);
    parameter real t_lead_mid = 30e-9 from (0:inf);
    parameter real t_lead_high = 30e-9 from (0:inf);
    parameter real t_tail_low = 40e-9 from (0:inf);
    parameter real t_tail_mid = 40e-9 from (0:inf);
    parameter real t_tail_high = 40e-9 from (0:inf);
    parameter real t_close_out_low = 50e-9 from (0:inf);
    parameter real t_lead_out_low = 10e-9 from (0:inf);
    parameter real t_tail_out_low = 30e-9 from (0:inf);
    parameter real t_close_out_high = 50e-9 from (0:inf);
    parameter real t_lead_out_high = 10e-9 from (0:inf);
    parameter real t_tail_out_high = 30e-9 from (0:inf);
    parameter real t_open_out = 15e-9 from (0:inf);

    // fitted by simulating the block runs on the model
    parameter real i_tail = 40e-6 from (0:inf);
    parameter real r_z = 2e3 from [0:inf);
    parameter real tau_mirror = 3e-9 from (0:inf);
    parameter real c_first = 1e-12 from (0:inf);
    parameter real coupling_wake = 5.0 from [0:inf);
    parameter real coupling = 10.0 from [0:inf);
    parameter real v_drive = 0.16 from (0:inf);

    // the block runs' conditions: offset and gain at 0.95 V, input coupling and the output
    // switch's closing at 0.7 and 1.2 V, the input switch's closing at all three
    parameter real v_mid = 0.95;
    parameter real v_low = 0.7;
    parameter real v_high = 1.2;

    // Fixed, not fitted. Under the soft output switch the bus dips too little to show the input
    // pair's large-signal coupling, so couple_low and couple_high keep their values. c_out is
    // the drawn output node's own capacitance (asleep, Cc aside); fitted, it ran to 0 or 85 pF.
    parameter real couple_low = 0.15 from (0:inf);
    parameter real couple_high = 0.15 from (0:inf);
    parameter real v_dead = 0.45 from [0:inf);
    parameter real v_mirror = 0.1 from (0:inf);
    parameter real c_c = 2.44e-12 from (0:inf);
    parameter real c_out = 0.45e-12 from (0:inf);
    parameter real v_sat = 0.1 from (0:inf);
    parameter real v_knee = 0.02 from (0:inf);
    parameter real v_logic = 0.05 from (0:inf);
    parameter real r_sleep = 10e3 from (0:inf);
    parameter real g_leak = 1e-9 from (0:inf);
    parameter real g_min = 1e-12 from (0:inf);
    parameter real t_short = 1e-9 from (0:inf);
    parameter real t_open_in = 10e-9 from (0:inf);
    parameter real t_span = 1e-6 from (0:inf);

    // Share of a switch's conductance at time u from its midpoint: a logistic whose width goes
    // from the lower half's to the upper half's across the midpoint, over about 1 ns
    analog function real closing;
        input u, lead, tail;
        real u, lead, tail, upper;
        begin
            upper = 0.5 * (1 + tanh(u / 1e-9));
            closing = 0.5 * (1 + tanh(u * atanh(0.8) / ((1 - upper) * lead + upper * tail)));
        end
    endfunction

    real half, bias_on, pre_on, shunt_on, chan_on, out_on, s0, s1, s2;
    real k0, k1, k2, k3, k4, k5, k6, k7, w0, w1, w2, w3, w4, w5, w6, w7;
    real selected, in_level, at_low, at_mid, at_high, t_close_in, t_lead_in, t_tail_in, closed_in;
    real at_top, t_close_o, t_lead_o, t_tail_o, closed_out;
    real u_start, open, closed, tail, sink, level, v_couple, z, rise, v_rest, v_diff, overdrive;
    real i_source, i_sink, i_pair, i_mirror;

    analog begin
        // control levels
        half = V(vdd, vss) / 2;
        bias_on = 0.5 * (1 + tanh((V(bias_en, vss) - half) / v_logic));
        pre_on = 0.5 * (1 + tanh((V(pre_en, vss) - half) / v_logic));
        shunt_on = 0.5 * (1 + tanh((V(shunt_off, vss) - half) / v_logic));
        chan_on = 0.5 * (1 + tanh((V(chan_en, vss) - half) / v_logic));
        out_on = 0.5 * (1 + tanh((V(out_en, vss) - half) / v_logic));
        s0 = 0.5 * (1 + tanh((V(chan_sel0, vss) - half) / v_logic));
        s1 = 0.5 * (1 + tanh((V(chan_sel1, vss) - half) / v_logic));
        s2 = 0.5 * (1 + tanh((V(chan_sel2, vss) - half) / v_logic));

        // decoder
        k0 = (1 - s2) * (1 - s1) * (1 - s0);
        k1 = (1 - s2) * (1 - s1) * s0;
        k2 = (1 - s2) * s1 * (1 - s0);
        k3 = (1 - s2) * s1 * s0;
        k4 = s2 * (1 - s1) * (1 - s0);
        k5 = s2 * (1 - s1) * s0;
        k6 = s2 * s1 * (1 - s0);
        k7 = s2 * s1 * s0;

        // The switches' times at the selected input, held between v_low and v_high: the input
        // switch's on a parabola through the block runs' three levels, the output switch's on
        // a line through two
        selected = k0 * V(in0, vss) + k1 * V(in1, vss) + k2 * V(in2, vss) + k3 * V(in3, vss)
            + k4 * V(in4, vss) + k5 * V(in5, vss) + k6 * V(in6, vss) + k7 * V(in7, vss);
        in_level = v_low + v_knee * ln(1 + limexp((selected - v_low) / v_knee));
        in_level = in_level - v_knee * ln(1 + limexp((in_level - v_high) / v_knee));
        at_low = (in_level - v_mid) * (in_level - v_high) / ((v_low - v_mid) * (v_low - v_high));
        at_mid = (in_level - v_low) * (in_level - v_high) / ((v_mid - v_low) * (v_mid - v_high));
        at_high = (in_level - v_low) * (in_level - v_mid) / ((v_high - v_low) * (v_high - v_mid));
        t_close_in = at_low * t_close_low + at_mid * t_close_mid + at_high * t_close_high;
        t_lead_in = at_low * t_lead_low + at_mid * t_lead_mid + at_high * t_lead_high;
        t_tail_in = at_low * t_tail_low + at_mid * t_tail_mid + at_high * t_tail_high;
        at_top = (in_level - v_low) / (v_high - v_low);
        t_close_o = (1 - at_top) * t_close_out_low + at_top * t_close_out_high;
        t_lead_o = (1 - at_top) * t_lead_out_low + at_top * t_lead_out_high;
        t_tail_o = (1 - at_top) * t_tail_out_low + at_top * t_tail_out_high;

        // Soft closing. V(chan_time) and V(out_time) count the time since chan_en and out_en
        // rose, in units of t_span, and stop at 1. When the pin falls they run back down, so
        // that the switch is half open t_open later.
        I(chan_time, vss) <+ 1e-12 * (ddt(V(chan_time, vss)) - chan_on * tanh((1 - V(chan_time, vss)) / 0.01) / t_span
            + (1 - chan_on) * (1 - t_close_mid / t_span) / t_open_in * tanh(V(chan_time, vss) / 0.01));
        I(out_time, vss) <+ 1e-12 * (ddt(V(out_time, vss)) - out_on * tanh((1 - V(out_time, vss)) / 0.01) / t_span
            + (1 - out_on) * (1 - t_close_o / t_span) / t_open_out * tanh(V(out_time, vss) / 0.01));

        // conductance shares: half at t_close, t_lead from 10 to 50 %, t_tail from 50 to 90 %
        closed_in = closing(V(chan_time, vss) * t_span - t_close_in, t_lead_in, t_tail_in);
        closed_out = closing(V(out_time, vss) * t_span - t_close_o, t_lead_o, t_tail_o);

        // selected input switch, only once its shunt is off
        w0 = shunt_on * k0 * closed_in;
        w1 = shunt_on * k1 * closed_in;
        w2 = shunt_on * k2 * closed_in;
        w3 = shunt_on * k3 * closed_in;
        w4 = shunt_on * k4 * closed_in;
        w5 = shunt_on * k5 * closed_in;
        w6 = shunt_on * k6 * closed_in;
        w7 = shunt_on * k7 * closed_in;

        // selected switch into the bus, precharge, bus held at vss in sleep
        I(in0, bus) <+ (w0 / ron_in + g_min) * V(in0, bus);
        I(in1, bus) <+ (w1 / ron_in + g_min) * V(in1, bus);
        I(in2, bus) <+ (w2 / ron_in + g_min) * V(in2, bus);
        I(in3, bus) <+ (w3 / ron_in + g_min) * V(in3, bus);
        I(in4, bus) <+ (w4 / ron_in + g_min) * V(in4, bus);
        I(in5, bus) <+ (w5 / ron_in + g_min) * V(in5, bus);
        I(in6, bus) <+ (w6 / ron_in + g_min) * V(in6, bus);
        I(in7, bus) <+ (w7 / ron_in + g_min) * V(in7, bus);
        I(bus, vss) <+ c_bus * ddt(V(bus, vss));
        I(bus, vss) <+ pre_on * (V(bus, vss) - pre_ratio * V(vdd, vss)) / r_pre;
        I(bus, vss) <+ (1 - bias_on) / r_sleep * V(bus, vss);

        // The input pair's gate capacitance 2 c_in, from the bus to the pair's common source,
        // which sits half-way between the bus and the output while both sides conduct, follows
        // an output that rises above the bus, and moves by only about v_couple ln 2 when the
        // output falls below it. v_couple grows with the input level, because at a low input
        // the tail has little room below the common source; it is interpolated on its
        // logarithm, with the bus level held smoothly above v_low, where it was measured.
        level = v_low + v_knee * ln(1 + limexp((V(bus, vss) - v_low) / v_knee));
        v_couple = couple_low * pow(couple_high / couple_low, (level - v_low) / (v_high - v_low));
        z = -V(bus, bufout) / v_couple;
        if (z > 0)
            rise = z + ln(1 + exp(-z));
        else
            rise = ln(1 + exp(z));
        I(bus, bufout) <+ ddt(-2 * c_in * v_couple * (rise - ln(2)));

        // Bias, in e-folds of current below rest. V(bias) is nbias, which sets the tail; the
        // sink's gate lies V(gate) above it. The reference charges nbias along a logistic, half
        // its current t_half after bias_en. Until `window` after bias_en the start-up window
        // ties the gate to nbias, and a move of the first stage's output couples through CB
        // into both (coupling_wake per volt). As the window ends over about 10 ns, the gate
        // steps by gate_step; then RB pulls it back to nbias (tau_gate) and CB alone moves it
        // (coupling per volt), which is the sink's class-AB drive. The step comes just after
        // the tie has let go, so that the tie does not take it back. V(clock) counts windows
        // from bias_en and stops near 1.8, so that a read's operating point has one.
        u_start = -ln(1 + exp(t_half / tau_bias));
        I(clock, vss) <+ 1e-12 * (ddt(V(clock, vss)) - bias_on * (0.5 * (1 - tanh((V(clock, vss) - 1.5) / 0.1))
            - 1e-3 * V(clock, vss)) / window + (1 - bias_on) * V(clock, vss) / t_short);
        open = 0.5 * (1 - tanh((V(clock, vss) - 1) * window / 4e-9));
        closed = 0.5 * (1 + tanh((V(clock, vss) - 1) * window / 4e-9 - 3));
        I(bias, vss) <+ 1e-12 * (ddt(V(bias, vss)) - bias_on * (1 - limexp(V(bias, vss))) / tau_bias
            + (1 - bias_on) * (V(bias, vss) - u_start) / t_short - open * coupling_wake * ddt(V(first, vss)));
        I(gate, vss) <+ 1e-12 * (ddt(V(gate, vss)) + V(gate, vss) * (open / t_short + (1 - open) / tau_gate)
            - (1 - open) * (coupling * ddt(V(first, vss)) - ddt(V(bias, vss))) - gate_step * ddt(closed));
        tail = bias_on * limexp(V(bias, vss));
        sink = bias_on * limexp(V(bias, vss) + V(gate, vss));

        // First stage into Cc, with its finite gain: a move of its output from rest, where the
        // source carries i_rest, shows at the input over a_first.
        v_rest = V(vdd, vss) - v_dead - v_drive;
        v_diff = V(bus, vss) + offset - V(bufout, vss) - (V(bufout, vss) - v_mid) / gain
            + (V(first, vss) - v_rest) / a_first;

        // The pair splits the tail; the input side pulls the output down at once, the other side
        // pushes it up through the mirror. The mirror's gate (V(mirror), 0 V at half the tail)
        // charges with the pair's current and passes exp(V(mirror) / v_mirror) of half the tail,
        // so it follows with tau_mirror about its rest, and once cut off it comes back only
        // after its gate has recharged. It is held within 0.5 V below its rest.
        i_pair = tail * i_tail * tanh(v_diff * gm_first / i_tail);
        i_mirror = i_tail / 2 * limexp(V(mirror, vss) / v_mirror);
        I(first, vss) <+ (tail * i_tail + i_pair) / 2 - i_mirror * tanh(V(vdd, first) / v_sat);
        I(mirror, vss) <+ i_mirror - (tail * i_tail - i_pair) / 2;
        I(mirror, vss) <+ tau_mirror * i_tail / 2 / v_mirror * ddt(V(mirror, vss));
        I(vss, mirror) <+ 1e-6 * v_knee * ln(1 + limexp((-0.5 - V(mirror, vss)) / v_knee));
        I(vdd, vss) <+ tail * i_tail;
        I(first, vss) <+ c_first * ddt(V(first, vss));
        I(first, miller) <+ V(first, miller) / (r_z + 1e-3);
        I(miller, bufout) <+ c_c * ddt(V(miller, bufout));

        // first stage output held within 0.5 V above vdd, pulled to vdd in sleep
        I(first, vdd) <+ 1e-3 * v_knee * ln(1 + limexp((V(first, vdd) - 0.5) / v_knee));
        I(vdd, first) <+ (1 - bias_on) / r_sleep * V(vdd, first);

        // second stage: square-law source that conducts v_dead below vdd and carries the
        // sink's rest current at v_drive beyond that, sink from the bias above; both fade
        // within v_sat of their rail
        overdrive = v_knee * ln(1 + limexp((V(vdd, first) - v_dead) / v_knee));
        i_source = bias_on * i_rest * (overdrive / v_drive) * (overdrive / v_drive);
        i_sink = i_rest * sink;
        I(vdd, bufout) <+ i_source * tanh(V(vdd, bufout) / v_sat);
        I(bufout, vss) <+ i_sink * tanh(V(bufout, vss) / v_sat);
        I(bufout, vss) <+ c_out * ddt(V(bufout, vss));

        // output switch and R_s; asleep the open switch's leakage sets the output
        I(bufout, pad) <+ (closed_out / r_out + g_leak) * V(bufout, pad);

        // ibias pin unloaded
        I(ibias, vss) <+ g_min * V(ibias, vss);
    end
endmodule
