Verilog-A model of the core
===========================

``model/dewprobe_core.va`` models dewprobe_core from its control pins to the
pad. It follows the circuit's structure closely enough to wake and settle as
the transistors do: the bus precharge, the selected switch into the bus with
its soft closing, the input pair with its mirror, the Miller path with its
nulling resistor, a square-law source and a class-AB sink, the bias network,
in which the reference charges nbias, the start-up window ties the sink's gate
to it, and RB and CB drive the gate once the window has ended, and the output
switch with its own soft closing. ``make model`` compiles it with OpenVAF into
``build/dewprobe_core.osdi``, which ngspice loads with ``pre_osdi``. The model
uses continuous-time constructs only (ddt, exp, ln and tanh), because OpenVAF
compiles cross, timer, transition, idtmod and absdelay and then runs them
wrongly.

The module has the core's ports (in0 to in7, pad, ibias, bias_en, pre_en,
shunt_off, chan_en, chan_sel0 to chan_sel2, out_en, vdd, vss) and two more, bus and bufout, so that
a bench can probe ``v(xdut.bus)`` and ``v(xdut.bufout)`` on the model as on the
circuit. The subcircuit that the benches write around it has the core's ports
only, so it takes the core's place under the sequencer. That file also sets
Gear's integration rule, because under the trapezoidal rule the model's
state nodes ring from a run's first steps and a block run takes five times as
long.

Its parameters are not typed in. At each corner a bench runs the core on
transistors in a few short block runs, measures what it can directly, and fits
the rest by running the same block runs on the model until they give the
transistors' figures.

Equations
---------

Every control pin is read as a smooth level against half the supply,
``x = (1 + tanh((V - vdd/2) / 50 mV)) / 2``. The decoder is the product of
shunt_off's level, the three select levels and the input switch's closing
share ``s_in``, so exactly one channel weight ``w_k`` is near 1 once the
selected switch has closed. ``b`` is bias_en's level and ``p`` pre_en's.

The bias is kept in e-folds of current below its rest value: ``u`` for
nbias, and ``d`` for the sink's gate above nbias, so that the tail carries
``i_tail exp(u)`` and the sink ``i_rest exp(u + d)``. ``w`` is 1 while the
start-up window is open, the ``window`` after bias_en, and falls to 0 over
about 10 ns.

==================  ===================================================================  =====================
Part                Equation                                                             Parameters
==================  ===================================================================  =====================
input switch        ``I(in_k -> bus) = w_k (V(in_k) - V(bus)) / ron_in``                 ron_in
closing share       ``s = (1 + tanh(atanh(0.8) (t - t_close) / t_w)) / 2``, t from the   t_close, t_lead,
                    pin's rise, ``t_w`` = t_lead below t_close and t_tail above it       t_tail, t_open_out
precharge           ``I(bus -> vss) = p (V(bus) - pre_ratio vdd) / r_pre``               pre_ratio, r_pre
bus                 ``c_bus dV(bus)/dt`` to vss, held at vss through 10 kOhm in sleep    c_bus
input pair's gate   ``Q(bus -> bufout) = -2 c_in v_c (ln(1 + exp((V(bufout) -            c_in, couple_low,
                    V(bus)) / v_c)) - ln 2)``                                            couple_high
nbias               ``tau_bias du/dt = 1 - exp(u) + tau_bias coupling_wake w             tau_bias, t_half,
                    dV(first)/dt``, from ``u = -ln(1 + exp(t_half / tau_bias))``         coupling_wake
sink's gate         ``dd/dt = -d / tau_gate + (1 - w) (coupling dV(first)/dt -           window, tau_gate,
                    du/dt)``, 0 while the window is open, then a step of gate_step       coupling, gate_step
input error         ``v_d = V(bus) + offset - V(bufout) - (V(bufout) - 0.95 V) / gain    offset, gain,
                    + (V(first) - vdd + v_dead + v_drive) / a_first``                    a_first
pair                ``i_p = exp(u) i_tail tanh(v_d gm_first / i_tail)``, input side      i_tail, gm_first
                    ``(exp(u) i_tail + i_p) / 2`` out of first
mirror              gate ``g``: ``C_g dg/dt = (exp(u) i_tail - i_p) / 2 - i_m``,         tau_mirror
                    ``i_m = i_tail / 2 exp(g / 0.1 V)`` into first, fading within
                    0.1 V of vdd
Miller path         ``c_first`` at first, ``r_z`` then ``c_c`` from first to bufout      c_first, r_z
second stage        source ``i_rest (max(0, vdd - V(first) - v_dead) / v_drive)^2``,     v_drive, i_rest,
                    sink ``i_rest exp(u + d)``, ``c_out`` at bufout                      c_out
output switch       ``I(bufout -> pad) = s_out (V(bufout) - V(pad)) / r_out``            r_out
==================  ===================================================================  =====================

At bias_en the reference current charges nbias. Its diode's current then
follows the logistic ``exp(u) = 1 / (1 + exp((t_half - t) / tau_bias))``, the
solution of ``tau_bias du/dt = 1 - exp(u)``, which is what a constant current
into a capacitor against an exponential diode gives. While the window is
open, MFAST ties the sink's gate and CB to nbias, and a fall of the first
stage's output pulls the shared node down through CB. That is what holds
the tail short of its current during the wake, while the first stage's
output comes down from vdd: at tt nbias stays 35 to 40 mV below its final
value then (the block runs with their inner nodes saved, extracted buffer,
exploration run of 2026-12-26). When the
window ends, MFAST's channel charge steps the gate down, by 2 to 3 % of the
sink's current, and RB pulls it back to nbias with tau_gate. From then on a
move of the first stage's output moves the gate through CB, which is the
sink's class-AB drive. Because the loop makes the first stage follow the
sink, the gate's recovery after a large pad edge takes several tau_gate, and
the first stage's finite gain, a_first, turns that slow move of its output
into a slow part of the pad's settling.

Both switches close softly. In the circuit the decoder's rails follow a ramp
that chan_en starts, and the output switch's gates ramp after out_en, so a
switch is half closed some 30 to 350 ns after its pin rises, depending on
the switch, the level and the corner, and reaches its full conductance over
tens of nanoseconds more. The model counts the time since
each pin rose on a state node (``ddt`` of a node that grows at 1 V per us and
stops at 1 V) and takes the switch's conductance share ``s`` as a logistic of
that time, half closed at t_close, with t_lead from 10 to 50 % and t_tail from
50 to 90 %. When the pin falls, the node runs back down, so that the output
switch is half open t_open_out after out_en falls and the input switch 10 ns
after chan_en falls. The input switch's three times depend on the level that
it passes, because its NMOS and PMOS turn on at different points of the
ramp: they are interpolated on a parabola through the block runs' values at
0.7, 0.95 and 1.2 V. The output switch's are interpolated on a line through
its values at 0.7 and 1.2 V. Both take the selected input, held between 0.7
and 1.2 V, as the level. At tt the input switch is half closed 202 to 212 ns
after chan_en and the output switch 30 to 36 ns after out_en (the block runs
of the model run at tt below).

While pre_en is high, the precharge pulls the bus toward ``pre_ratio vdd``
through r_pre, the divider's Thevenin resistance. The sequencer opens the
shunt as pre_en falls, one cycle before chan_en, so in a read bufout first
follows the precharged bus (0.91 V at tt) and then moves to the input as the
switch closes, about 210 ns after chan_en. That closing, and not the bias
start alone, sets when bufout settles.

The input pair's gate capacitance ties the bus to the pair's common source.
That node sits half-way between the bus and bufout while both sides of the
pair conduct, follows bufout when bufout rises above the bus, and moves by
only about ``v_c ln 2`` when bufout falls below it, so the charge above has
the small-signal capacitance c_in, a slope of 2 c_in for a rising output and
a bounded kick for a falling one. ``v_c`` grows with the input level, because
at a low input the tail has little room below the common source; it is
interpolated on its logarithm between couple_low at 0.7 V and couple_high at
1.2 V, with the bus level held smoothly above 0.7 V. Both are fixed at
150 mV, because under the soft output switch the bus dips by only a few
millivolts when out_en connects an empty pad, too little to show the
coupling's large-signal shape, and the fit drove them without bound.

While bias_en is low, the first stage's output is pulled to vdd and the bus to
vss, and bufout floats, held only by 1 nS to the pad (the open switch's
leakage), so that a pad preset high leaves bufout high, as in the circuit.
The ibias pin is not loaded, and the clamp, noise and input leakage are left
out.

Parameters and their runs
-------------------------

``benches/model_blocks.sp`` is the core alone, channel 3 selected, its control
pins driven from the bench through 200 Ohm, 10 kOhm at every input and the
wake bench's 20 fF and bias generator on ibias. Each wake runs in the
sequencer's order, with one cycle more of precharge than it now takes:
bias_en and pre_en at 20 ns, pre_en falling and shunt_off rising at 370 ns,
chan_en at 420 ns. One ngspice run holds:

#. an operating point in the read state at 0.95 V, and the same with
   10 kOhm from the pad to ground;
#. two operating points at 0.7 V with the bias and the precharge on, the
   switch open and then closed;
#. AC sweeps from 10 Hz to 1 GHz with 10 pF and with 5 pF on the pad;
#. a wake at 0.7 V, the pad held at 0 V until 1000 ns and connected at
   1020 ns into 10 pF, then input steps to 1.2 V at 1300 ns and back at
   1600 ns;
#. a wake at 1.2 V with the pad held at 0 V and connected at 880 ns into
   20 pF, then a falling input step to 0.7 V at 1100 ns;
#. a wake of 2.4 us with out_en high and the pad held at 1.2 V through 1 Ohm
   above a 0.7 V input, so that the source is off and the pad's current is
   the sink's, with shunt_off at 1.2 us and chan_en at 1.25 us, after the
   window's end and RB's recovery;
#. three switch ramps, at 0.7, 0.95 and 1.2 V, with the bias on from the
   start and the precharge held on throughout, so that the input switch
   always carries a current: shunt_off at 20 ns, chan_en at 70 ns, and
   out_en from 500 to 700 ns into 1 pF held at 0.2 V through 10 kOhm.

The measurements are in ``benches/measure/model.tcl`` and the runs and the fit
in ``benches/lib/model_runs.tcl``. These parameters are measured directly:

==============  ===================================================================
Parameter       Taken from
==============  ===================================================================
ron_in          AC at 1 MHz: (V(in3) - V(bus)) over the current through the 10 kOhm
c_bus, c_in     AC: the bus admittance ``jw (c_bus + c_in (1 - H))``, ``H`` =
                V(bufout) / V(bus), at 1 MHz and at 31.6 MHz
offset          operating point: V(bufout) - V(bus) at 0.95 V
gain            AC at 10 Hz: ``H / (1 - H)``
gm_first        AC: the loop gain ``A = H / (1 - H)`` at 1 MHz times 2 pi 1 MHz c_c
r_out           AC at 1 MHz: (V(bufout) - V(pad)) over the 10 pF pad's current
pre_ratio,      the precharge's operating points: the bus over the supply with the
r_pre           switch open, and the bus's drop when the switch closes over the
                current that the switch then draws from it
t_close,        switch ramps: the input switch's conductance, its current through
t_lead,         the 10 kOhm over (V(in3) - V(bus)), against its mean over 330 to
t_tail          430 ns after chan_en; the time from chan_en to its last rise
(low, mid,      through 50 % ahead of its first rise through 90 %, and from the
high)           last rise through 10 % to 50 % and from 50 to 90 %
t_close_out,    the output switch's conductance as out_en connects the empty pads,
t_lead_out,     10 pF at 0.7 V (low) and 20 pF at 1.2 V (high), the pad's current
t_tail_out      ``C dV(pad)/dt`` over (V(bufout) - V(pad)) until that falls to 2 mV,
(low, high)     against 1 / r_out, the same three times from out_en, but the tail
                taken from 50 to 75 % and scaled to 90 % as a logistic's would be,
                because at ss_hot and ff_hot the voltage across the switch
                collapses before 90 %
t_open_out      the 0.95 V switch ramp: out_en's fall to the output switch's
                conductance falling through half of its mean over the 20 ns ahead
i_rest          sink run: the current over its last 100 ns
tau_bias,       sink run: a straight line through ``ln(i_rest / I - 1)`` against
t_half          time for currents of 20 to 90 % of i_rest, up to the first rise
                through 95 % (slope ``-1 / tau_bias``, zero at t_half)
window,         sink run: the steepest 5 ns fall once the current has reached 95 %,
gate_step,      up to shunt_off, which the sink run holds until 1.2 us with chan_en
tau_gate        after it, because chan_en's load on the ibias pin dips the sink by
                2.1 to 3.4 %; the deck prints that time as sink_quiet_s, and the
                bench takes the search's end from it (the fall's middle is the
                window's end); the
                lowest current within 50 ns against the mean over the 20 ns ahead
                of the fall (in e-folds), and the time from that lowest point
                until the shortfall from i_rest is 1/e of its size
a_first         the two operating points: the source's rest current plus the
                load's moves the model's first stage output by ``v_drive
                (sqrt(1 + I_load / i_rest) - 1)``, over the shift of V(bufout) -
                V(bus); it is taken anew with each fitted v_drive
==============  ===================================================================

The others are fitted together. The fit is a least-squares one on the block
runs' figures, each miss in units of its tolerance:

==============  =====================================================================
Figure          Of the block runs (tolerance); the parameter that it moves most
==============  =====================================================================
sr_rise         20 to 80 % slope of the 10 pF rise (0.5 %); i_tail
margin          phase margin of the loop gain with 10 pF (0.3 deg); r_z
margin_5p       phase margin with 5 pF (0.3 deg); c_first
crossing        unity crossing of the loop gain with 10 pF (1 %); tau_mirror
onset           bias_en to bufout's last rise through half its level before it
                reaches 90 %, in the 0.7 V wake (1 %); coupling_wake
wake_slope      30 to 70 % slope of that rise (1 %); coupling_wake
sr_fall_20      80 to 20 % slope of the 20 pF fall (0.2 %); coupling
settle_10p,     the pad's time-weighted settling after each empty pad's connection,
settle_20p      ``integral of (t - t_out) abs(V(pad) - V_final) dt`` over 150 ns,
                over (150 ns)^2, the final level the mean over 100 ns before the next
                step (3 %); v_drive
==============  =====================================================================

The dips of bufout and of the bus when out_en connects an empty pad
(out_dip, bus_dip, bus_dip_high) are still printed, but no longer fitted.
Under the soft output switch they are set by the switch's closing more than
by the buffer: at tt bufout dips by 23 mV and the bus by 5 mV (the model run
at tt below), and with them in the fit c_out fell toward zero and couple_low and
couple_high grew without bound. Fitted to the loop figures alone, c_out still
fell to 0.12 fF or less at tt, ss_cold and sf_cold, where the fit loses its
grip on it and stalled 10 to 21 tolerances off, and went to 2.3 pF at ff_hot
(fit runs of 2026-12-27, Design failures, "Model fit at ff_hot decided by
rounding"). It is now fixed.

The fit is Levenberg-Marquardt on the logarithm of each parameter, with a
Jacobian from steps of 0.05 kept up to date by Broyden's update. When three
steps in a row gain less than 1 % of the sum of squares each, it takes a fresh
Jacobian once; a trial step into parameters whose model run fails is refused.
It stops when every figure is within its tolerance, when it stalls a second
time, or after 60 runs of the model, and the bench prints each figure's
remaining miss as ``fit_miss_FIGURE``. There are more figures than parameters,
so the fit is a compromise wherever they disagree. The fit's runs on the model
leave out the bias generator and with it the kit's device models, because the
model does not load the ibias pin, and the switch ramps, whose figures are
taken on the transistors only. Each of them has a time limit of 60 s and
every other ngspice run of the model benches one of 30 minutes, so that a run
that stalls fails the bench rather than holding it.

A few values are fixed rather than fitted: Cc of 2.44 pF (it only scales the
first stage's current and transconductance, which are fitted through it),
the source's dead zone of 0.45 V, the mirror's 0.1 V per e-fold, the
0.1 V within a rail over which the output stage fades, and c_out of 0.45 pF,
the drawn output node's own capacitance: 0.40 to 0.46 pF between 10 and
100 MHz at tt, ss_cold and ff_hot, from an AC run of the extracted buffer
asleep with Cc taken out (exploration run of 2026-12-27, deck not kept in the
project). Asleep, the output devices' gate-drain overlap counts as
capacitance to ground; awake, the source's share of it acts beside Cc, so the
value errs high by that share, which was not measured.

The 20 pF fall is not limited by the sink alone. In the block runs at tt,
with the inner nodes saved (extracted buffer, exploration run of 2026-12-26),
the Miller capacitor slews at the tail's rate during the fall, the source
still carries 150 to 180 uA, the first stage's output rises by 0.15 V and
the sink's gate by 35 mV through CB, and the pad falls at 12.3 V/us, so the
sink carries about 400 uA against its 190 uA at rest. How that slew divides between the first stage's
rise and bufout's fall depends on how far the first stage must rise to turn
the sink up, so the fall's slope follows the class-AB coupling, and the fit
takes the coupling from it.

The intervals bench
-------------------

``benches/model_intervals.tcl`` is the command bench ``model_intervals`` in
``signoff/dewprobe.toml``. It lists the six leaf cells in ``cell``, so the
buffer is its extracted layout, and its two rows give the pad load with
``at = {cpad = ["5p", "10p", "20p"]}``. At each corner and load it makes the
block runs and the fit, then runs ``benches/model_intervals.sp`` twice, on
the transistor core and on the model, in the wake bench's three starting cases
(channel 3 at 1.2 V and channel 6 at 0.95 V with the pad from 0 V, channel 0
at 0.7 V with the pad from vdd). The cases, their monitored levels and the
2 mV band are read from ``benches/wake.sp``.

The core's control pins are driven from the bench through 200 Ohm with
1.25 ns edges, in the sequence that the sequencer runs: bias_en and pre_en
together at 100 ns, pre_en falling and shunt_off rising PRECHARGE_CYCLES
later, chan_en one cycle after that, and out_en SETTLE_CYCLES + 1 cycles
after bias_en, at 20 MHz. The bench reads both counts from the defaults in
``rtl/dewprobe_sequencer.sv`` (now 5 and 12, so shunt_off at 350 ns, chan_en
at 400 ns and out_en at 750 ns) and writes them into the deck, and the run
ends 1.25 us after out_en. The pad is held at its
starting level until 50 ns and then floats until out_en.

It measures two intervals in each case, from the crossings of half the supply
by the pins bias_en and out_en:

* bias_en to bufout within 2 mV of its settled value, the mean of bufout over
  the 50 ns that end 5 ns ahead of out_en;
* out_en to the pad within 2 mV of its final value, the mean of the last
  200 ns.

Each is the last entry into its band. A signal still outside its band within
its own averaging window has not settled, and fails the bench. It prints each
case's two times on the model and on the transistors and their signed error
in %, and the error of largest magnitude over the cases as
``bufout_error_pct`` and ``pad_error_pct``, the rows ``model_bufout_interval``
and ``model_pad_interval`` (within 15 % at every corner and load). Any ngspice
error, failed measurement, missing figure or unsettled case stops it with a
non-zero exit.

Results
~~~~~~~

Figures of the runs of 2026-12-27 on the working tree (``signoff sim
signoff/dewprobe.toml model_intervals --corner CORNER --at cpad=LOAD``, one
corner and load a run, six runs at a time, all on the cell netlists of the CI
run of commit d481972; the clean-clone CI run on commit 8bd4fea gave the same
figures). The transistor figures come from the extracted buffer
with the schematics of the other five cells, the model's from its fit at the
same corner. The signed error of largest magnitude over the three cases,
model against transistors:

==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner      bufout      bufout      bufout      pad         pad         pad
            5 pF (%)    10 pF (%)   20 pF (%)   5 pF (%)    10 pF (%)   20 pF (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
tt          +1.8        +1.8        +1.8        -15.3       -18.5       -12.7
ss_cold     -7.3        -7.3        -7.3        -21.9       -17.5       -17.6
ss_hot      -6.3        -6.3        -6.3        -11.2       -8.1        -7.0
ff_hot      +0.6        +0.6        +0.6        +28.2       -4.0        +26.0
sf_cold     -5.1        -5.1        -5.1        -14.9       -17.1       -15.6
==========  ==========  ==========  ==========  ==========  ==========  ==========

bufout's interval does not depend on the pad, which out_en connects only
afterwards, so its three columns repeat each other. Each case's two times,
model / transistors (bufout from the 10 pF runs):

======================================  ================  ================  ================  ================  ================
Case and interval (ns)                  tt                ss_cold           ss_hot            ff_hot            sf_cold
======================================  ================  ================  ================  ================  ================
case 1 (1.2 V, pad from 0 V), bufout    509 / 515         548 / 556         510 / 526         482 / 483         513 / 513
case 2 (0.95 V, pad from 0 V), bufout   519 / 510         526 / 567         492 / 525         488 / 486         498 / 524
case 3 (0.7 V, pad from vdd), bufout    536 / 545         552 / 548         530 / 535         514 / 511         526 / 524
case 1, pad, 5 pF                       60.9 / 71.9       67.9 / 86.2       94.6 / 102.5      62.6 / 51.5       64.2 / 75.0
case 2, pad, 5 pF                       61.2 / 68.4       70.2 / 89.7       90.9 / 101.3      61.5 / 47.9       68.0 / 79.9
case 3, pad, 5 pF                       65.8 / 73.5       73.7 / 94.3       92.2 / 103.8      63.7 / 58.0       73.1 / 84.3
case 1, pad, 10 pF                      73.9 / 85.4       88.2 / 103.9      116.5 / 124.1     61.2 / 63.7       78.0 / 89.3
case 2, pad, 10 pF                      70.7 / 79.9       88.5 / 107.2      112.0 / 121.9     59.1 / 60.3       82.1 / 94.5
case 3, pad, 10 pF                      69.1 / 84.7       101.8 / 111.3     115.9 / 124.2     88.3 / 85.9       88.4 / 106.5
case 1, pad, 20 pF                      97.0 / 108.2      110.3 / 129.8     145.9 / 155.4     108.3 / 87.3      97.5 / 115.5
case 2, pad, 20 pF                      93.2 / 101.5      110.0 / 133.4     141.5 / 152.1     104.8 / 83.1      101.3 / 118.4
case 3, pad, 20 pF                      94.0 / 107.7      129.4 / 136.5     144.5 / 155.3     131.2 / 118.3     111.4 / 128.9
======================================  ================  ================  ================  ================  ================

The bufout interval is within 7.3 % at every corner (ss_cold), about 480 to
570 ns, most of it the precharge's five cycles and the switch's closing.

The pad interval is within 15 % at 6 of the 15 points, so the row
model_pad_interval stays unmet. The model's pad settles early at tt, ss_cold
and sf_cold (down to -21.9 %, ss_cold with 5 pF) and late at ff_hot with 5
and 20 pF (+28.2 and +26.0 %). At ss_cold and sf_cold the fit takes the
source's overdrive v_drive as 34 and 31 mV, and still leaves the pad's
weighted settling 2 to 3.4 tolerances short (the model bench's table below).
The bench also starts the two sides from different pad voltages (design
review, Review of the re-sized buffer).

The model bench
---------------

``benches/model.tcl`` is the command bench ``model`` in
``signoff/dewprobe.toml``, which lists the six leaf cells, so the buffer is
its extracted layout. At each corner it makes the block runs and the fit,
then runs two decks, one after the other:

#. ``model_wake``: the wake bench's three cases on the model under the
   sequencer's kit cells. The deck is built from ``benches/wake.sp``, its
   harness and ``spice/dewprobe.spice``: the cases' levels, pad starts and
   channels, the options, the run length, the settle band and the harness's
   parameters come from those files. To run the sequencer once instead of
   three times, one sequencer drives three model cores, one a case. The
   sequencer registers chan_sel on the edge that raises chan_en, so each
   core's chan_sel is held at its case's channel and the selection is timed
   by chan_en.
#. ``transistor_wake``: ``benches/wake.sp`` itself with the transistor core,
   with one line added to print each case's wake-up time.

It prints each case's two wake-up times and their signed error, the error of
largest magnitude as ``model.wake_error_pct`` (the locked row model_wake at
tt, our own row model_wake_corners at every corner), the parameters and the
time of each part.

Figures of the runs of 2026-12-27 on the working tree (``signoff sim
signoff/dewprobe.toml model --corner CORNER``, one corner a run, the five at
once, on the cell netlists of the CI run of commit d481972; the clean-clone
CI run on commit 8bd4fea gave the same figures), the parameters
fitted to the extracted buffer, the first figure of each pair from the model
and the second from the extracted buffer:

======================================  ================  ================  ================  ================  ================
Figure                                  tt                ss_cold           ss_hot            ff_hot            sf_cold
======================================  ================  ================  ================  ================  ================
case 1 wake-up, model / trans. (us)     0.859 / 0.871     0.875 / 0.891     0.903 / 0.911     0.847 / 0.850     0.864 / 0.876
case 2 wake-up, model / trans. (us)     0.856 / 0.866     0.875 / 0.894     0.898 / 0.908     0.845 / 0.846     0.869 / 0.882
case 3 wake-up, model / trans. (us)     0.855 / 0.871     0.888 / 0.898     0.902 / 0.911     0.874 / 0.872     0.875 / 0.894
case errors (%)                         -1.4, -1.1, -1.9  -1.8, -2.2, -1.1  -0.9, -1.1, -0.9  -0.3, -0.2, +0.2  -1.4, -1.5, -2.1
model.wake_error_pct (%)                -1.9              -2.2              -1.1              -0.3              -2.1
20 pF fall, model / trans. (V/us)       13.36 / 13.36     12.10 / 12.10     12.02 / 12.02     13.71 / 13.72     13.22 / 13.22
model.slew_fall_20p_error_pct (%)       +0.02             -0.00             +0.00             -0.05             +0.00
time: blocks, model, trans. (s)         56, 151, 419      64, 147, 434      66, 162, 390      57, 140, 453      62, 167, 473
======================================  ================  ================  ================  ================  ================

Every case is within 2.2 % at every corner, well within the 15 % of the
locked row model_wake (tt) and of our own row model_wake_corners (every
corner). The wake-up holds the precharge's five cycles and the switch's
closing, which both sides share with the sequencer's cycles, so these
figures say less about the model than the intervals above. The last line
gives the time of each part of the run: the transistors' block runs, the
model's wake deck and the transistors' wake deck.

After the fit the bench runs the model's block runs once more with the fitted
parameters and compares the model's 20 pF fall, the 80 to 20 % slope of the
pad, with the transistors' (``model.slew_fall_20p_error_pct``, our own row
model_slew_fall, within 15 % at every corner); its figures are in the table
above. The model is within 0.05 % of the transistors at every corner, because
the fit weighs the fall most.

The block runs and the fit at each corner, from the same runs (the fit's
misses in units of each figure's tolerance):

======================================  ================  ================  ================  ================  ================
Parameter or figure                     tt                ss_cold           ss_hot            ff_hot            sf_cold
======================================  ================  ================  ================  ================  ================
10 pF rise, model_params (V/us)         15.65             14.91             14.38             16.23             15.79
ron_in (kOhm)                           5.94              11.25             7.81              4.65              14.29
r_out (Ohm)                             350               429               458               318               377
pre_ratio                               0.504             0.500             0.505             0.506             0.498
r_pre (kOhm)                            65.3              103.5             91.8              58.3              72.4
input 0.7 V: close, lead, tail (ns)     213, 24, 26       212, 19, 27       195, 24, 27       198, 33, 33       192, 16, 25
input 0.95 V: close, lead, tail (ns)    212, 28, 25       225, 18, 12       188, 29, 31       199, 39, 43       193, 15, 15
input 1.2 V: close, lead, tail (ns)     200, 37, 45       203, 19, 36       178, 40, 48       195, 52, 44       174, 14, 22
output 0.7 V: close, lead, tail (ns)    30, 8, 7          56, 16, 12        54, 17, 17        19, 5, 5          57, 17, 9
output 1.2 V: close, lead, tail (ns)    36, 13, 13        50, 12, 9         59, 20, 15        22, 8, 8          45, 12, 9
t_open_out (ns)                         13.4              11.8              18.9              17.9              8.9
window (ns)                             346               387               353               313               358
gate_step (e-folds)                     -0.0269           -0.0192           -0.0182           -0.0321           -0.0245
tau_gate (ns)                           200               240               248               176               188
i_tail (uA)                             40.97             38.16             38.23             47.41             40.95
coupling (per V)                        8.871             7.759             4.683             3.179             13.79
v_drive (V)                             0.09365           0.03392           0.1377            0.2646            0.03119
largest fit miss                        settle_10p -2.5   settle_10p -2.8   settle_10p -2.1   onset +6.0        settle_20p -3.4
======================================  ================  ================  ================  ================  ================

The close, lead and tail times are t_close, t_lead and t_tail. The fit
leaves misses of up to 6 tolerances (the wake's onset at ff_hot, 6 % late on
the model), because its nine figures do not all agree on its seven
parameters. With every goal moved by 1e-6 or 1e-5 of its value, the
fit ends at the same place: at ff_hot a sum of squares of 56.4 to 56.7
against 56.2, in 49 to 60 runs, and at the other corners within 1.6 of its
sum, the 20 pF fall within 0.06 % throughout (fit runs alone on block
figures from the same netlists, 2026-12-27).

Planted fault
-------------

``tests/faults/buffer_tail_half.patch`` draws the tail with 5 of its 10 units.
The benches see it through the extracted layout, so its build is ``make
netlists layout``. It is caught by the row ``model_slew_rise``, which holds
the 10 pF rise of the block runs at every corner to the specification's slew
rate of at least 10 V/us. The row reads the figure from ``model_params``
(``benches/model_params.tcl``), a command bench that makes the block runs
alone, so that the fault reruns seconds rather than the model benches' runs.

With the patch applied to a copy of commit 771e9cd and built, ``model_params``
gave sr_rise 7.70 V/us at tt (run of 2026-12-26, extracted buffer), against
15.61 V/us without it, so the row failed as it must. That was the circuit
before the bus precharge and the soft switches, and the patch has not been
run since on a copy with them. The rise is still the tail's current into Cc,
which the patch halves, and the unpatched block runs now give 15.66 V/us at
tt (the model_params run in the table above). The sign-off's own fault check is the run
named in the README.

Long scan
---------

``make model-scan`` reads the eight channels 64 times (read n on channel
(n - 1) mod 8) at levels drawn from a fixed seed over 0.7 to 1.2 V, every 2.2 us
with en high for 1.8 us as in the scan bench, on the model at tt. The
parameters come from the block runs and the fit on the extracted buffer
(``signoff extract``), with the kit's tt models loaded by ``.lib``. The
sequencer runs as its gate netlist in Icarus through d_cosim, with the kit's
functional cell models and 0.1 ns unit delays, because the kit cells would take
about two hours: the model bench's 3.3 us under the kit cells took 58 s at tt,
and the scan is 141 us long. Its nine outputs, bias_en, pre_en, shunt_off,
chan_en, chan_sel0 to chan_sel2, out_en and ready, reach the model through one
d_cosim output vector in the order of ``benches/lib/dewprobe_sequencer_cosim.v``.
It prints each read's wake-up (pad within 2 mV of
its level at the end of the read, from the rise of en) and its error 150 ns
after ready, as the scan bench samples it.

Run of 2026-12-26 on the working tree (``tclsh benches/model_scan.tcl`` after
``signoff extract signoff/dewprobe_buffer.toml``, the two steps of ``make
model-scan`` after its build, which was left out because other cells were
being rebuilt at the time; about 2 minutes in all, 12 s of it the scan's
ngspice run), from the model with its parameters fitted to the extracted
buffer at tt, with the bus precharge and both soft switches, and before the
model file's last edit (see the model bench). The largest
error is 0.146 mV (read 35, channel 2 at 0.701 V), and the wake-ups lie
between 0.822 and 0.859 us, against 0.794 to 0.826 us on commit a203fff
before the precharge and the soft switches. The run prints every read's
level, wake-up and error as a table; it is not copied here.

The error is the model's offset and finite gain alone (about 0.01 mV at
0.95 V and 0.55 mV per volt away from it), because the model leaves out the
input leakage and the pad's own leakage.
