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
#. a wake of 1.4 us with out_en high and the pad held at 1.2 V through 1 Ohm
   above a 0.7 V input, so that the source is off and the pad's current is
   the sink's;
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
window,         sink run: the steepest 5 ns fall once the current has reached 95 %
gate_step,      (its middle is the window's end), the lowest current within 50 ns
tau_gate        against the mean over the 20 ns ahead of the fall (in e-folds), and
                the time from that lowest point until the shortfall from i_rest is
                1/e of its size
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
crossing        unity crossing of the loop gain with 10 pF (1 %); tau_mirror, c_out
onset           bias_en to bufout's last rise through half its level before it
                reaches 90 %, in the 0.7 V wake (1 %); coupling_wake
wake_slope      30 to 70 % slope of that rise (1 %); coupling_wake
sr_fall_20      80 to 20 % slope of the 20 pF fall (1 %); coupling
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
couple_high grew without bound. Without them c_out is fitted to the loop
figures alone. It goes to 0.1 fF or less at four of the five corners and to
2 pF at ff_hot (the model runs below), so at most corners the loop figures
want no capacitance at bufout beyond the Miller path's.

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
the source's dead zone of 0.45 V, the mirror's 0.1 V per e-fold, and the
0.1 V within a rail over which the output stage fades.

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

Figures of the runs of 2026-12-26 on the working tree (``signoff sim
signoff/dewprobe.toml model_intervals --corner CORNER --at cpad=LOAD``, one
corner and load a run, two runs at a time, all on the same cell netlists).
The transistor figures come from the extracted buffer with the schematics of
the other five cells, the model's from its fit at the same corner. The signed
error of largest magnitude over the three cases, model against transistors:

==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner      bufout      bufout      bufout      pad         pad         pad
            5 pF (%)    10 pF (%)   20 pF (%)   5 pF (%)    10 pF (%)   20 pF (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
tt          -1.1        -1.1        -1.1        -9.4        -18.7       -12.5
ss_cold     none        none        none        none        none        none
ss_hot      none        none        none        none        none        none
ff_hot      -4.6        -4.6        -4.6        -12.9       -2.4        +7.0
sf_cold     none        none        none        none        none        none
==========  ==========  ==========  ==========  ==========  ==========  ==========

bufout's interval does not depend on the pad, which out_en connects only
afterwards, so its three columns repeat each other. Each case's two times,
model / transistors:

======================================  ================  ================
Case and interval (ns)                  tt                ff_hot
======================================  ================  ================
case 1 (1.2 V, pad from 0 V), bufout    574 / 578         519 / 544
case 2 (0.95 V, pad from 0 V), bufout   552 / 554         514 / 513
case 3 (0.7 V, pad from vdd), bufout    575 / 582         530 / 524
case 1, pad, 5 pF                       67.0 / 72.1       46.1 / 51.9
case 2, pad, 5 pF                       65.5 / 68.6       44.3 / 48.1
case 3, pad, 5 pF                       66.5 / 73.4       50.6 / 58.2
case 1, pad, 10 pF                      77.9 / 85.5       62.2 / 63.8
case 2, pad, 10 pF                      74.2 / 79.9       60.2 / 60.4
case 3, pad, 10 pF                      68.9 / 84.7       87.7 / 86.5
case 1, pad, 20 pF                      100.7 / 108.3     87.1 / 87.3
case 2, pad, 20 pF                      96.8 / 101.6      84.6 / 83.2
case 3, pad, 20 pF                      94.3 / 107.7      127.3 / 118.9
======================================  ================  ================

At tt and ff_hot the bufout interval is within 5 % in every case. It is now
about 550 ns, most of it the precharge's five cycles and the switch's closing:
bufout follows the precharged bus within about 250 ns of bias_en and moves to
the input about 200 ns after chan_en.

At ss_cold, ss_hot and sf_cold the bench gives no figure, so both rows fail
there. On the transistors the selected switch closes so late that bufout is
still moving toward the input when out_en rises, in every case: the switch
ramps of the block runs put its half-closed point 284 to 302 ns after chan_en
at ss_cold, 321 to 349 ns at ss_hot and 246 to 274 ns at sf_cold (the model
runs below), against the 300 ns from chan_en to out_en, of which bufout must
have settled for the last 55 ns. In the ss_hot run with 10 pF, case 2's bufout is still 0.895 V at
720 ns and reaches 0.95 V only after out_en at 750 ns. The interval is
defined only for a bufout that has settled before out_en, so this is the
circuit's timing, not the model's; the model's own times at these corners
were not reached, because the bench stops at the transistors' first unsettled
case.

The pad interval is within 15 % at 5 of the 6 points that give a figure,
so the row model_pad_interval stays unmet. The one miss is at tt with 10 pF in case 3,
where the pad comes down from vdd: the model settles in 68.9 ns against the
transistors' 84.7 ns (-18.7 %). The soft output switch makes the pad interval
some tens of nanoseconds longer than it was, and with it the late, slow part
of the closing counts for more than the rings that decided it before.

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

Figures of the runs of 2026-12-26 on the working tree (``signoff sim
signoff/dewprobe.toml model --corner CORNER``, one corner a run, next to the
intervals runs above and on the same cell netlists; sf_cold's ran beside
ff_hot's, in a run folder of its own), the parameters fitted to
the extracted buffer, the first figure of each pair from the model and the
second from the extracted buffer:

======================================  ================  ================  ================  ================  ================
Figure                                  tt                ss_cold           ss_hot            ff_hot            sf_cold
======================================  ================  ================  ================  ================  ================
case 1 wake-up, model / trans. (us)     0.863 / 0.872     0.880 / 0.891     0.905 / 0.902     0.848 / 0.850     0.867 / 0.877
case 2 wake-up, model / trans. (us)     0.859 / 0.866     0.881 / 0.894     0.900 / 0.901     0.846 / 0.846     0.871 / 0.882
case 3 wake-up, model / trans. (us)     0.854 / 0.871     0.883 / 0.899     0.899 / 0.912     0.874 / 0.873     0.877 / 0.894
case errors (%)                         -1.0, -0.8, -1.9  -1.2, -1.5, -1.8  +0.3, -0.0, -1.4  -0.2, -0.1, +0.1  -1.1, -1.2, -1.9
model.wake_error_pct (%)                -1.9              -1.8              -1.4              -0.2              -1.9
20 pF fall, model / trans. (V/us)       13.44 / 13.35     12.34 / 12.11     11.86 / 12.00     13.66 / 13.71     13.31 / 13.23
model.slew_fall_20p_error_pct (%)       +0.7              +2.0              -1.2              -0.3              +0.7
time: blocks, model, trans. (s)         35, 116, 232      32, 110, 279      29, 128, 229      27, 163, 301      31, 123, 285
======================================  ================  ================  ================  ================  ================

The model file's last edit, which moves the two time nodes' equations below
the switch times that they use, came after these runs. It changes only the
output switch's opening, which no figure here includes; the tt run repeated
after it gave the same figures within 0.001 points (wake error -1.89 %, 20 pF
fall +0.71 %).

Every case is within 2 % at every corner, well within the 15 % of the locked
row model_wake (tt) and of our own row model_wake_corners (every corner). The
wake-up now holds the precharge's five cycles and the switch's closing, which
both sides share with the sequencer's cycles, so these figures say less about
the model than the intervals above. The last line gives the time of each part
of the run: the transistors' block runs, the model's wake deck and the
transistors' wake deck.

After the fit the bench runs the model's block runs once more with the fitted
parameters and compares the model's 20 pF fall, the 80 to 20 % slope of the
pad, with the transistors' (``model.slew_fall_20p_error_pct``, our own row
model_slew_fall, within 15 % at every corner); its figures are in the table
above. The model is within 2.0 % of the transistors
at every corner, the largest error +2.0 % at ss_cold.

The block runs and the fit at each corner, from the same runs (the fit's
misses in units of each figure's tolerance):

======================================  ================  ================  ================  ================  ================
Parameter or figure                     tt                ss_cold           ss_hot            ff_hot            sf_cold
======================================  ================  ================  ================  ================  ================
10 pF rise, model_params (V/us)         15.66             14.91             14.39             16.23             15.79
ron_in (kOhm)                           5.98              11.32             7.87              4.67              14.37
r_out (Ohm)                             350               429               458               318               377
pre_ratio                               0.504             0.500             0.505             0.506             0.498
r_pre (kOhm)                            56.6              60.6              65.8              52.2              55.3
input 0.7 V: close, lead, tail (ns)     212, 36, 52       302, 47, 48       349, 50, 24       162, 30, 42       274, 44, 69
input 0.95 V: close, lead, tail (ns)    209, 24, 44       301, 23, 26       342, 37, 28       167, 32, 35       262, 20, 46
input 1.2 V: close, lead, tail (ns)     202, 31, 39       284, 32, 42       321, 47, 46       159, 32, 40       246, 24, 31
output 0.7 V: close, lead, tail (ns)    30, 8, 7          56, 16, 12        54, 17, 17        19, 5, 5          57, 17, 9
output 1.2 V: close, lead, tail (ns)    36, 13, 13        50, 12, 9         59, 20, 15        22, 8, 7          45, 12, 9
t_open_out (ns)                         13.4              9.2               18.0              17.9              7.0
c_out (pF)                              0.00012           3.1e-05           8.4e-05           2                 7.5e-09
i_tail (uA)                             39.79             35.26             36.59             48.24             37.32
coupling (per V)                        10.91             12.85             7.174             3.629             18.91
v_drive (V)                             0.157             0.1397            0.1875            0.2343            0.1388
largest fit miss                        margin_5p -9.3    crossing -21.3    sr_rise -4.6      onset +4.7        margin_5p -19.2
======================================  ================  ================  ================  ================  ================

The close, lead and tail times are t_close, t_lead and t_tail. The fit
leaves misses of up to 21 tolerances (the loop's unity crossing at ss_cold),
because its nine figures do not all agree on its eight parameters.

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
