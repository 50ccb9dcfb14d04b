Verilog-A model of the core
===========================

``model/dewprobe_core.va`` models dewprobe_core from its control pins to the
pad. It follows the circuit's structure closely enough to wake and settle as
the transistors do: the selected switch into the bus, the input pair with its
mirror, the Miller path with its nulling resistor, a square-law source and a
class-AB sink, and the bias network, in which the reference charges nbias,
the start-up window ties the sink's gate to it, and RB and CB drive the gate
once the window has ended. ``make model`` compiles it with OpenVAF into
``build/dewprobe_core.osdi``, which ngspice loads with ``pre_osdi``. The model
uses continuous-time constructs only (ddt, exp, ln and tanh), because OpenVAF
compiles cross, timer, transition, idtmod and absdelay and then runs them
wrongly.

The module has the core's ports (in0 to in7, pad, ibias, bias_en, chan_en,
chan_sel0 to chan_sel2, out_en, vdd, vss) and two more, bus and bufout, so that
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
chan_en's level with the three select levels, so exactly one channel weight
``w_k`` is near 1 while chan_en is high. ``b`` is bias_en's level.

The bias is kept in e-folds of current below its rest value: ``u`` for
nbias, and ``d`` for the sink's gate above nbias, so that the tail carries
``i_tail exp(u)`` and the sink ``i_rest exp(u + d)``. ``w`` is 1 while the
start-up window is open, the ``window`` after bias_en, and falls to 0 over
about 10 ns.

==================  ===================================================================  =====================
Part                Equation                                                             Parameters
==================  ===================================================================  =====================
input switch        ``I(in_k -> bus) = w_k (V(in_k) - V(bus)) / ron_in``                 ron_in
bus                 ``c_bus dV(bus)/dt`` to vss, held at vss through 10 kOhm in sleep    c_bus
input pair's gate   ``Q(bus -> bufout) = -2 c_in v_c (ln(1 + exp((V(bufout) -            c_in, couple_low,
                    V(bus)) / v_c)) - ln 2)``                                            couple_high
nbias               ``tau_bias du/dt = 1 - exp(u) + tau_bias coupling_wake w             tau_bias, t_half,
                    dV(first)/dt``, from ``u = -ln(1 + exp(t_half / tau_bias))``         coupling_wake
sink's gate         ``dd/dt = -d / tau_gate + (1 - w) (coupling dV(first)/dt - du/dt)``, window, tau_gate,
                    0 while the window is open, then a step of gate_step                 coupling, gate_step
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
output switch       ``I(bufout -> pad) = out_en (V(bufout) - V(pad)) / r_out``           r_out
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

The input pair's gate capacitance ties the bus to the pair's common source.
That node sits half-way between the bus and bufout while both sides of the
pair conduct, follows bufout when bufout rises above the bus, and moves by
only about ``v_c ln 2`` when bufout falls below it, so the charge above has
the small-signal capacitance c_in, a slope of 2 c_in for a rising output and
a bounded kick for a falling one. ``v_c`` grows with the input level, because
at a low input the tail has little room below the common source; it is
interpolated on its logarithm between couple_low at 0.7 V and couple_high at
1.2 V, with the bus level held smoothly above 0.7 V.

While bias_en is low, the first stage's output is pulled to vdd and the bus to
vss, and bufout floats, held only by 1 nS to the pad (the open switch's
leakage), so that a pad preset high leaves bufout high, as in the circuit.
The ibias pin is not loaded, and the clamp, noise and input leakage are left
out.

Parameters and their runs
-------------------------

``benches/model_blocks.sp`` is the core alone, channel 3 selected, its control
pins driven from the bench through 200 Ohm, 10 kOhm at every input and the
wake bench's 20 fF and bias generator on ibias. One ngspice run holds:

#. an operating point in the read state at 0.95 V, and the same with
   10 kOhm from the pad to ground;
#. AC sweeps from 10 Hz to 1 GHz with 10 pF and with 5 pF on the pad;
#. a wake at 0.7 V: bias_en and chan_en at 20 ns, the pad held at 0 V until
   1000 ns and connected at 1020 ns into 10 pF, then input steps to 1.2 V at
   1300 ns and back at 1600 ns;
#. a wake at 1.2 V with the pad held at 0 V and connected at 780 ns into
   20 pF, then a falling input step to 0.7 V at 1000 ns;
#. a wake of 1.4 us with out_en high and the pad held at 1.2 V through 1 Ohm
   above a 0.7 V input, so that the source is off and the pad's current is
   the sink's.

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
crossing        unity crossing of the loop gain with 10 pF (1 %); tau_mirror
out_dip         dip of bufout when out_en connects the empty 10 pF pad (2 %); c_out
bus_dip         dip of the bus at the same moment, at 0.7 V (2 %); couple_low
bus_dip_high    dip of the bus when out_en connects the empty 20 pF pad at 1.2 V
                (2 %); couple_high
onset           bias_en to bufout's last rise through half its level before it
                reaches 90 %, in the 0.7 V wake (1 %); coupling_wake
wake_slope      30 to 70 % slope of that rise (1 %); coupling_wake
sr_fall_20      80 to 20 % slope of the 20 pF fall (1 %); coupling
settle_10p,     the pad's time-weighted settling after each empty pad's connection,
settle_20p      ``integral of (t - t_out) abs(V(pad) - V_final) dt`` over 150 ns,
                over (150 ns)^2, the final level the mean over 100 ns before the next
                step (3 %); v_drive
==============  =====================================================================

The fit is Levenberg-Marquardt on the logarithm of each parameter, with a
Jacobian from steps of 0.05 kept up to date by Broyden's update. When three
steps in a row gain less than 1 % of the sum of squares each, it takes a fresh
Jacobian once; a trial step into parameters whose model run fails is refused.
It stops when every figure is within its tolerance, when it stalls a second
time, or after 60 runs of the model, and the bench prints each figure's
remaining miss as ``fit_miss_FIGURE``. There are more figures than parameters,
so the fit is a compromise wherever they disagree. The fit's runs on the model
leave out the bias generator and with it the kit's device models, because the
model does not load the ibias pin. Each of them has a time limit of 60 s and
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
``signoff/dewprobe.toml``. It lists the five leaf cells in ``cell``, so the
buffer is its extracted layout, and its two rows give the pad load with
``at = {cpad = ["5p", "10p", "20p"]}``. At each corner and load it makes the
block runs and the fit, then runs ``benches/model_intervals.sp`` twice, on
the transistor core and on the model, in the wake bench's three starting cases
(channel 3 at 1.2 V and channel 6 at 0.95 V with the pad from 0 V, channel 0
at 0.7 V with the pad from vdd). The cases, their monitored levels and the
2 mV band are read from ``benches/wake.sp``.

The core's control pins are driven from the bench through 200 Ohm with
1.25 ns edges, in the sequence that the sequencer runs now: bias_en and
chan_en together at 100 ns, out_en 13 clock cycles (650 ns at 20 MHz)
later. The three times are one ``.param`` line of the deck (t_bias, t_chan,
t_out), and the run ends 1.25 us after out_en. The pad is held at its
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

Figures of the runs of 2026-12-26 on commit 771e9cd (``signoff sim
signoff/dewprobe.toml model_intervals --corner CORNER --at cpad=LOAD``, one
corner and load a run, two runs at a time; the runs that started after
commit 343c3b5 had its reordering of the fit's input checks, which changes no
figure). The transistor figures come from the extracted buffer with the
schematics of the other four cells, the model's from its fit at the same
corner. The signed error of largest magnitude over the three cases, model
against transistors:

==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner      bufout      bufout      bufout      pad         pad         pad
            5 pF (%)    10 pF (%)   20 pF (%)   5 pF (%)    10 pF (%)   20 pF (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
tt          -9.7        -9.6        -9.6        +61.3       -14.4       -11.1
ss_cold     -14.4       -14.4       -14.4       +47.0       -28.1       -25.5
ss_hot      +8.5        +8.5        +8.5        -17.8       -16.6       -9.3
ff_hot      -10.2       -10.1       -10.1       +28.3       +22.0       +26.2
sf_cold     -13.9       -13.9       -13.9       -20.8       -17.8       -19.1
==========  ==========  ==========  ==========  ==========  ==========  ==========

bufout's interval does not depend on the pad, which out_en connects only
afterwards, so its three columns repeat each other but for the run-to-run
spread of the fit. Each case's two times, model / transistors, bufout from the
10 pF runs:

======================================  =============  =============  =============  =============  =============
Case and interval (ns)                  tt             ss_cold        ss_hot         ff_hot         sf_cold
======================================  =============  =============  =============  =============  =============
case 1 (1.2 V, pad from 0 V), bufout    336 / 327      404 / 383      366 / 337      329 / 331      377 / 343
case 2 (0.95 V, pad from 0 V), bufout   320 / 300      389 / 376      353 / 329      329 / 333      359 / 336
case 3 (0.7 V, pad from vdd), bufout    259 / 286      304 / 356      297 / 317      329 / 366      284 / 330
case 1, pad, 5 pF                       37.0 / 23.0    32.0 / 35.0    44.8 / 46.7    35.3 / 27.5    33.1 / 36.3
case 2, pad, 5 pF                       36.6 / 23.6    32.0 / 21.8    44.3 / 45.0    35.1 / 28.0    31.0 / 27.1
case 3, pad, 5 pF                       34.2 / 38.3    28.3 / 40.9    39.5 / 48.0    38.8 / 30.6    27.9 / 35.2
case 1, pad, 10 pF                      42.8 / 48.0    43.8 / 54.8    65.3 / 68.9    52.9 / 43.4    42.1 / 50.3
case 2, pad, 10 pF                      41.3 / 44.4    41.6 / 49.9    62.7 / 64.9    51.9 / 42.9    39.5 / 43.2
case 3, pad, 10 pF                      38.6 / 45.1    37.8 / 52.6    51.0 / 61.2    71.9 / 61.6    36.1 / 43.9
case 1, pad, 20 pF                      67.9 / 76.4    69.7 / 82.6    93.9 / 101.0   88.4 / 70.0    61.1 / 75.6
case 2, pad, 20 pF                      65.9 / 72.8    67.1 / 79.0    90.5 / 97.0    84.3 / 67.5    58.4 / 67.0
case 3, pad, 20 pF                      62.9 / 69.7    56.6 / 76.0    81.8 / 90.2    111.9 / 93.3   53.4 / 64.2
======================================  =============  =============  =============  =============  =============

The bufout interval is within 15 % at every corner and load, the largest
error -14.4 % at ss_cold in case 3, where the model's bufout comes down from
vdd 51 ns early.

The pad interval is within 15 % at 3 of the 15 points (tt with 10 and 20 pF,
ss_hot with 20 pF), so the row model_pad_interval stays unmet. The misses are
of two kinds. At 5 pF the transistors' pad enters the band on its first ring
and stays inside: at tt in case 1 it enters at 23 ns and a later hump peaks
1.7 mV above its final value, while the model's peaks at 3.2 mV and leaves
the band again, so its interval is 37 ns. A hump that differs by a
millivolt moves the interval by half. At 10 and 20 pF the model settles too
early at ss_cold and sf_cold (-8.6 to -28.1 %) and too late at ff_hot (+16.6
to +26.2 %), and ss_hot misses in case 3 alone (-16.6 and -17.8 % with 10 and
5 pF). At ss_cold in case 3, where the pad comes down from vdd, the
transistors' pad undershoots by 19 mV after the class-AB sink has pulled it
down and comes back over about 50 ns, while the model's undershoots by 2 mV.
The block runs hold no pad edge in that direction, so the fit has no figure
that shows it.

The fit leaves misses of up to 12 tolerances (sr_fall_20 at ss_cold) and of
up to 5.8 at the other corners (onset at ff_hot), because its twelve figures
do not all agree on ten parameters.

Each run took 43 to 57 s of CPU (user plus system time of ``signoff sim``,
on this machine with up to two other simulations running): the block runs on
the transistors 15 to 20 s, the fit 13 to 25 s (32 to 55 runs of the model),
the three cases on the transistors 10 to 12 s and on the model under 1 s.

The model bench
---------------

``benches/model.tcl`` is the command bench ``model`` in
``signoff/dewprobe.toml``, which lists the five leaf cells, so the buffer is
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

Figures of the runs of 2026-12-26 on commit 771e9cd (``signoff sim
signoff/dewprobe.toml model --corner CORNER``, two corners at a time, after
the intervals runs above and with the same reordering of the fit's checks),
the parameters fitted to the extracted buffer, the first wake-up time of each
pair from the model and the second from the extracted buffer:

====================================  ================  ================  ================  ================  ================
Figure                                tt                ss_cold           ss_hot            ff_hot            sf_cold
====================================  ================  ================  ================  ================  ================
case 1 wake-up, model / trans. (us)   0.828 / 0.833     0.830 / 0.841     0.851 / 0.855     0.840 / 0.829     0.828 / 0.837
case 2 wake-up, model / trans. (us)   0.827 / 0.830     0.828 / 0.836     0.849 / 0.851     0.839 / 0.828     0.826 / 0.830
case 3 wake-up, model / trans. (us)   0.824 / 0.831     0.824 / 0.839     0.837 / 0.847     0.858 / 0.847     0.823 / 0.830
case errors (%)                       -0.6, -0.4, -0.7  -1.3, -1.0, -1.7  -0.4, -0.2, -1.2  +1.3, +1.3, +1.2  -1.0, -0.5, -0.9
model.wake_error_pct (%)              -0.7              -1.7              -1.2              +1.3              -1.0
CPU of the run (s)                    309               318               334               300               350
====================================  ================  ================  ================  ================  ================

Every case is within 1.7 % at every corner, within the 15 % of the locked row
model_wake (tt) and of our own row model_wake_corners (every corner). The
wake-up is mostly the sequencer's cycles, which both share, so these figures
say less about the model than the intervals above. Each run took 300 to 350 s
of CPU, most of it the wake bench's own deck on the transistors (169 to 217 s);
the model's deck took 79 to 126 s.

After the fit the bench runs the model's block runs once more with the fitted
parameters and compares the model's 20 pF fall, the 80 to 20 % slope of the
pad, with the transistors' (``model.slew_fall_20p_error_pct``, our own row
model_slew_fall, within 15 % at every corner). Runs of 2026-12-26 on commit
6ab46e1 (``signoff sim signoff/dewprobe.toml model --corner CORNER``, four
corners at a time), whose wake-up figures equal those above:

====================================  ================  ================  ================  ================  ================
Figure                                tt                ss_cold           ss_hot            ff_hot            sf_cold
====================================  ================  ================  ================  ================  ================
20 pF fall, model / trans. (V/us)     14.09 / 13.45     13.52 / 12.04     12.78 / 12.12     13.78 / 13.73     14.32 / 13.49
model.slew_fall_20p_error_pct (%)     +4.7              +12.4             +5.4              +0.3              +6.2
====================================  ================  ================  ================  ================  ================

The model falls faster than the transistors at every corner. ss_cold, where
the fit leaves its largest miss, is 2.6 points inside the limit, so the row
holds with little room there.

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
gave sr_rise 7.70 V/us at tt (run of 2026-12-26, extracted buffer), where the
block runs of the intervals runs above give 15.61 V/us there, so the row fails as it must. ``model_params``
took 23 s of CPU at tt. The sign-off's own fault check is the run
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
and the scan is 141 us long. It prints each read's wake-up (pad within 2 mV of
its level at the end of the read, from the rise of en) and its error 150 ns
after ready, as the scan bench samples it.

Run of 2026-12-26 on commit a203fff (``make model-scan``, 58 s in all, 9 s of
it the scan's ngspice run), from the model with its parameters fitted to the
extracted buffer at tt. The largest error is 0.149 mV (read 35, channel 2 at
0.701 V), and the wake-ups lie between 0.794 and 0.826 us. The levels, wake-up
times and errors of the 64 reads, pass by pass:

Levels (V):

====  =====  =====  =====  =====  =====  =====  =====  =====
Pass  ch 0   ch 1   ch 2   ch 3   ch 4   ch 5   ch 6   ch 7
====  =====  =====  =====  =====  =====  =====  =====  =====
1     0.948  1.128  0.813  0.893  1.006  0.856  0.890  0.827
2     1.044  1.188  0.869  0.968  0.722  0.857  0.786  1.074
3     0.998  1.100  0.911  1.113  0.901  0.833  0.732  0.867
4     0.979  0.860  1.120  1.107  1.006  0.855  0.807  1.065
5     0.782  0.851  0.701  1.063  0.944  1.121  0.788  0.950
6     1.023  0.755  0.849  1.188  0.831  1.046  0.908  0.955
7     0.785  1.159  1.142  1.066  1.181  1.135  0.872  1.042
8     1.026  0.728  1.052  1.114  0.782  0.704  0.880  1.168
====  =====  =====  =====  =====  =====  =====  =====  =====

Wake-up (us):

====  =====  =====  =====  =====  =====  =====  =====  =====
Pass  ch 0   ch 1   ch 2   ch 3   ch 4   ch 5   ch 6   ch 7 
====  =====  =====  =====  =====  =====  =====  =====  =====
1     0.826  0.818  0.819  0.814  0.816  0.816  0.809  0.812
2     0.819  0.817  0.819  0.815  0.818  0.817  0.813  0.821
3     0.813  0.815  0.817  0.819  0.818  0.813  0.815  0.817
4     0.816  0.815  0.820  0.794  0.815  0.816  0.811  0.820
5     0.819  0.813  0.816  0.822  0.815  0.818  0.819  0.818
6     0.814  0.819  0.815  0.822  0.820  0.819  0.816  0.811
7     0.817  0.822  0.795  0.813  0.816  0.811  0.819  0.818
8     0.794  0.819  0.821  0.813  0.820  0.814  0.818  0.821
====  =====  =====  =====  =====  =====  =====  =====  =====

Error (mV):

====  ======  ======  ======  ======  ======  ======  ======  ======
Pass  ch 0    ch 1    ch 2    ch 3    ch 4    ch 5    ch 6    ch 7  
====  ======  ======  ======  ======  ======  ======  ======  ======
1     0.021   -0.083  0.087   0.045   -0.017  0.064   0.046   0.080
2     -0.037  -0.116  0.056   0.004   0.137   0.065   0.103   -0.053
3     -0.013  -0.068  0.034   -0.075  0.039   0.077   0.132   0.060
4     -0.002  0.062   -0.078  -0.073  -0.018  0.064   0.091   -0.048
5     0.104   0.068   0.149   -0.046  0.016   -0.079  0.100   0.014
6     -0.026  0.119   0.069   -0.115  0.077   -0.038  0.036   0.011
7     0.103   -0.099  -0.092  -0.051  -0.112  -0.088  0.055   -0.036
8     -0.028  0.133   -0.040  -0.076  0.104   0.147   0.053   -0.104
====  ======  ======  ======  ======  ======  ======  ======  ======

The error is the model's offset and finite gain alone (about 0.01 mV at
0.95 V and 0.55 mV per volt away from it), because the model leaves out the
input leakage and the pad's own leakage.
