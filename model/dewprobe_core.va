// dewprobe_core: behavioural model from the control pins to the pad

`include "disciplines.vams"
`include "constants.vams"

module dewprobe_core(in0, in1, in2, in3, in4, in5, in6, in7, pad, ibias, bias_en, chan_en,
                     chan_sel0, chan_sel1, chan_sel2, out_en, vdd, vss);
    inout in0, in1, in2, in3, in4, in5, in6, in7, pad, ibias;
    input bias_en, chan_en, chan_sel0, chan_sel1, chan_sel2, out_en;
    inout vdd, vss;
    electrical in0, in1, in2, in3, in4, in5, in6, in7, pad, ibias;
    electrical bias_en, chan_en, chan_sel0, chan_sel1, chan_sel2, out_en, vdd, vss;
    electrical bus, bias, integ, bufout;

    // from the model bench's block runs (model_blocks) at each corner
    parameter real ron_in = 20e3 from (0:inf);
    parameter real c_bus = 300e-15 from (0:inf);
    parameter real offset = 0.0;
    parameter real gain = 1000 from (1:inf);
    parameter real f_cl = 20e6 from (0:inf);
    parameter real sr_rise = 15e6 from (0:inf);
    parameter real sr_fall = 15e6 from (0:inf);
    parameter real tau_bias = 50e-9 from (0:inf);
    parameter real r_out = 330 from (0:inf);

    // the block runs' conditions: offset taken at 0.95 V, sr_fall into their 10 pF pad
    parameter real v_mid = 0.95;
    parameter real c_load = 10e-12 from (0:inf);

    // fixed, not fitted; c_c only scales the first stage's current
    parameter real c_c = 2.4e-12 from (0:inf);
    parameter real gm_out = 0.02 from (0:inf);
    parameter real c_out = 200e-15 from (0:inf);
    parameter real i_peak = 5e-3 from (0:inf);
    parameter real i_floor = 1e-6 from (0:inf);
    parameter real v_clamp = 0.05 from (0:inf);
    parameter real g_clamp = 1e-3 from (0:inf);
    parameter real r_sleep = 10e3 from (0:inf);
    parameter real v_logic = 0.05 from (0:inf);
    parameter real g_min = 1e-12 from (0:inf);

    real half, bias_on, chan_on, out_on, s0, s1, s2;
    real w0, w1, w2, w3, w4, w5, w6, w7;
    real level, i_tail, v_lin, i_sink, i_source, drive, sense, v_diff;

    analog begin
        // control levels
        half = V(vdd, vss) / 2;
        bias_on = 0.5 * (1 + tanh((V(bias_en, vss) - half) / v_logic));
        chan_on = 0.5 * (1 + tanh((V(chan_en, vss) - half) / v_logic));
        out_on = 0.5 * (1 + tanh((V(out_en, vss) - half) / v_logic));
        s0 = 0.5 * (1 + tanh((V(chan_sel0, vss) - half) / v_logic));
        s1 = 0.5 * (1 + tanh((V(chan_sel1, vss) - half) / v_logic));
        s2 = 0.5 * (1 + tanh((V(chan_sel2, vss) - half) / v_logic));

        // decoder
        w0 = chan_on * (1 - s2) * (1 - s1) * (1 - s0);
        w1 = chan_on * (1 - s2) * (1 - s1) * s0;
        w2 = chan_on * (1 - s2) * s1 * (1 - s0);
        w3 = chan_on * (1 - s2) * s1 * s0;
        w4 = chan_on * s2 * (1 - s1) * (1 - s0);
        w5 = chan_on * s2 * (1 - s1) * s0;
        w6 = chan_on * s2 * s1 * (1 - s0);
        w7 = chan_on * s2 * s1 * s0;

        // selected switch Ron into the bus (model_blocks AC at 1 MHz: ron_in, c_bus)
        I(in0, bus) <+ (w0 / ron_in + g_min) * V(in0, bus);
        I(in1, bus) <+ (w1 / ron_in + g_min) * V(in1, bus);
        I(in2, bus) <+ (w2 / ron_in + g_min) * V(in2, bus);
        I(in3, bus) <+ (w3 / ron_in + g_min) * V(in3, bus);
        I(in4, bus) <+ (w4 / ron_in + g_min) * V(in4, bus);
        I(in5, bus) <+ (w5 / ron_in + g_min) * V(in5, bus);
        I(in6, bus) <+ (w6 / ron_in + g_min) * V(in6, bus);
        I(in7, bus) <+ (w7 / ron_in + g_min) * V(in7, bus);
        I(bus, vss) <+ c_bus * ddt(V(bus, vss));

        // bus held at vss in sleep
        I(bus, vss) <+ (1 - bias_on) / r_sleep * V(bus, vss);

        // bias start-up, first order (model_blocks transient, supply current: tau_bias)
        I(bias, vss) <+ V(bias, vss) - bias_on;
        I(bias, vss) <+ tau_bias * ddt(V(bias, vss));
        level = V(bias, vss);

        // first stage into Cc (model_blocks: offset at the operating point, gain at 10 Hz,
        // f_cl from the AC of bufout over the bus, sr_rise from the transient's rising pad)
        i_tail = c_c * sr_rise;
        v_lin = sr_rise / (2 * `M_PI * f_cl);
        v_diff = V(bus, vss) + offset - V(bufout, vss) - (V(bufout, vss) - v_mid) / gain;
        I(vss, integ) <+ level * i_tail * tanh(v_diff / v_lin);
        I(integ, vss) <+ c_c * ddt(V(integ, vss));

        // second stage follows Cc; its sink sets the falling slew into c_load
        // (model_blocks transient, falling pad: sr_fall)
        i_sink = level * c_load * sr_fall + i_floor;
        i_source = level * i_peak + i_floor;
        drive = gm_out * V(integ, bufout);
        sense = 0.5 * (1 + tanh(drive / i_floor));
        I(vss, bufout) <+ sense * i_source * tanh(drive / i_source) + (1 - sense) * i_sink * tanh(drive / i_sink);
        I(bufout, vss) <+ c_out * ddt(V(bufout, vss));

        // Cc held within v_clamp of the output, so a limited sink winds up no further
        I(integ, bufout) <+ g_clamp * (V(integ, bufout) - v_clamp * tanh(V(integ, bufout) / v_clamp));

        // sleep: Cc and the output drain to vss
        I(integ, vss) <+ ((1 - bias_on) / r_sleep + g_min) * V(integ, vss);
        I(bufout, vss) <+ ((1 - bias_on) / r_sleep + g_min) * V(bufout, vss);

        // output switch and R_s (model_blocks AC at 1 MHz into the pad: r_out)
        I(bufout, pad) <+ (out_on / r_out + g_min) * V(bufout, pad);

        // ibias pin unloaded
        I(ibias, vss) <+ g_min * V(ibias, vss);
    end
endmodule
