Verilog-A model of the core
===========================

``model/dewprobe_core.va`` models dewprobe_core from its control pins to the
pad. It follows the circuit's structure closely enough to wake and settle as
the transistors do: the selected switch into the bus, the input pair with its
mirror, the Miller path with its nulling resistor, a square-law source and a
class-AB sink, and the bias network whose sink gate charges through RB after
bias_en. ``make model`` compiles it with OpenVAF into
``build/dewprobe_core.osdi``, which ngspice loads with ``pre_osdi``. The model
uses continuous-time constructs only (ddt, exp, ln and tanh), because OpenVAF
compiles cross, timer, transition, idtmod and absdelay and then runs them
wrongly.

The module has the core's ports (in0 to in7, pad, ibias, bias_en, chan_en,
chan_sel0 to chan_sel2, out_en, vdd, vss) and two more, bus and bufout, so that
a bench can probe ``v(xdut.bus)`` and ``v(xdut.bufout)`` on the model as on the
circuit. The subcircuit that the benches write around it has the core's ports
only, so it takes the core's place under the sequencer.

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

==================  ===================================================================  =====================
Part                Equation                                                             Parameters
==================  ===================================================================  =====================
input switch        ``I(in_k -> bus) = w_k (V(in_k) - V(bus)) / ron_in``                 ron_in
bus                 ``c_bus dV(bus)/dt`` to vss, held at vss through 10 kOhm in sleep    c_bus
input pair's gate   ``Q(bus -> bufout) = -2 c_in v_c (ln(1 + exp((V(bufout) -            c_in, couple_low,
                    V(bus)) / v_c)) - ln 2)``                                            couple_high
bias                ``tau_bias dy/dt = (1 - b) - y - tau_bias coupling dV(first)/dt``    tau_bias, coupling
sink and tail       ``s = exp(-sink_slope y)``, ``t = max(0, 1 - y / y_sat)``            sink_slope, y_sat
input error         ``v_d = V(bus) + offset - V(bufout) - (V(bufout) - 0.95 V) / gain    offset, gain,
                    - creep(V(bus)) i_rest (1 - s)``                                     creep_low, creep_high
pair                ``i_p = t i_tail tanh(v_d gm_first / i_tail)``, input side           i_tail, gm_first
                    ``(t i_tail + i_p) / 2`` out of first
mirror              gate ``g``: ``C_g dg/dt = (t i_tail - i_p) / 2 - i_m``,              tau_mirror
                    ``i_m = i_tail / 2 exp(g / 0.1 V)`` into first
Miller path         ``c_first`` at first, ``r_z`` then ``c_c`` from first to bufout      c_first, r_z
second stage        source ``i_rest (max(0, vdd - V(first) - v_dead) / v_drive)^2``,     i_rest, c_out
                    sink ``i_rest s``, ``c_out`` at bufout
output switch       ``I(bufout -> pad) = out_en (V(bufout) - V(pad)) / r_out``           r_out
==================  ===================================================================  =====================

The bias state ``y`` is the sink gate's shortfall from its final voltage, in
units of that voltage: 1 in sleep, 0 when settled. After bias_en it recovers
with tau_bias, as the sink gate charges through RB, and a move of the first
stage's output moves it through CB. The sink's current follows the shortfall
exponentially (``sink_slope``), as a gate charging from well below its
threshold does, so the sink reaches half its rest current about three time
constants after bias_en. RB draws its charging current from the reference,
which leaves the tail starved while the shortfall is above ``y_sat``. The
mirror's gate capacitance ``C_g = tau_mirror i_tail / (2 x 0.1 V)`` makes the
mirror follow with tau_mirror about its rest, and after a swing that cuts it
off it conducts again only once its gate has recharged.

The input pair's gate capacitance ties the bus to the pair's common source.
That node sits half-way between the bus and bufout while both sides of the
pair conduct, follows bufout when bufout rises above the bus, and moves by
only about ``v_c ln 2`` when bufout falls below it, so the charge above has
the small-signal capacitance c_in, a slope of 2 c_in for a rising output and
a bounded kick for a falling one. When out_en connects a pad at vdd the
output jumps up and kicks the bus up, by 175 mV at ss_cold with 5 pF (the
intervals bench's case 3 on the extracted buffer, rerun with the bus saved),
and the bus then recovers through the switch and the 10 kOhm source, which is
the last thing that the pad settles on. ``v_c`` grows with the input level,
because at a low input the tail has little room below the common source; it
is interpolated on its logarithm between couple_low at 0.7 V and couple_high
at 1.2 V, with the bus level held smoothly above 0.7 V.

The creep term is the one that decides when bufout settles. While the bias
settles, the source must follow the growing sink, so the first stage's output
moves, and both its finite gain and its lag behind that move show at the
input. The lag comes out of the model's own first-stage node. The finite gain
is the creep term, in ohms of input error per ampere of the sink's
shortfall, of either sign, interpolated linearly between its values at 0.7
and 1.2 V on the bus.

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

#. an operating point in the read state at 0.95 V;
#. AC sweeps from 10 Hz to 1 GHz with 10 pF and with 5 pF on the pad;
#. a wake at 0.7 V: bias_en and chan_en at 20 ns, the pad held at 0 V until
   1000 ns and connected at 1020 ns into 10 pF, then input steps to 1.2 V at
   1300 ns and back at 1600 ns;
#. a wake at 1.2 V with the pad held at 0 V and connected at 780 ns into
   20 pF, then a falling input step to 0.7 V at 1000 ns;
#. a wake with out_en high and the pad held at 1.2 V through 1 Ohm above a
   0.7 V input, so that the source's current is the sink's.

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
i_rest,         sink run: the rest current over its last 100 ns, and a straight
tau_bias,       line through ``ln(-ln(I / i_rest))`` against time for currents of 20
sink_slope      to 90 % of it (slope ``-1 / tau_bias``, ``ln(sink_slope)`` at the edge)
==============  ===================================================================

The others are fitted, each against the figure that it moves most:

==============  =====================================================================
Parameter       Figure of the block runs that it is fitted to (tolerance)
==============  =====================================================================
i_tail          20 to 80 % slope of the 10 pF rise (0.5 %)
r_z             phase margin of the loop gain with 10 pF (0.3 deg)
c_first         phase margin with 5 pF (0.3 deg)
tau_mirror      unity crossing of the loop gain with 10 pF (1 %)
c_out           dip of bufout when out_en connects the empty 10 pF pad (2 %)
couple_low      dip of the bus at the same moment, at 0.7 V (2 %)
couple_high     dip of the bus when out_en connects the empty 20 pF pad at 1.2 V
                (2 %)
y_sat           onset of the 0.7 V wake: bias_en to bufout's last rise through half
                its level before it reaches 90 % (1 %)
coupling        supply current's last rise through 63 % of the read current after
                bias_en, before out_en (1 %)
creep_low,      slope of V(bufout) - V(bus) against the supply current while the bias
creep_high      settles, from 20 ns after that difference last enters 10 mV of its
                final value, to 990 ns after bias_en at 0.7 V and to 750 ns at 1.2 V
                with the pad open (2 %)
==============  =====================================================================

The fit is a least-squares one on the misses in units of their tolerance,
Levenberg-Marquardt on a Jacobian from steps of 0.05 in the logarithm of each
parameter (the creep terms move linearly in steps of 0.5 Ohm), kept up to
date by Broyden's update. It stops when every figure is within its tolerance,
when three steps in a row gain less than 1 % of the sum of squares each, or
after 60 runs of the model, and the bench prints each figure's remaining miss as
``fit_miss_FIGURE``. The fit's runs on the model leave out the bias
generator and with it the kit's device models, because the model does not
load the ibias pin; that halves each run to about 0.3 s. Each of them has a
time limit of 60 s and every other ngspice run of the model benches one of
30 minutes, so that a run that stalls fails the bench rather than holding it.

A few values are fixed rather than fitted: Cc of 2.44 pF (it only scales the
first stage's current and transconductance, which are fitted through it),
the source's dead zone of 0.45 V and its overdrive of 0.3 V at the rest
current, the mirror's 0.1 V per e-fold, and the 0.1 V within a rail over
which the output stage fades. The 20 pF fall is not fitted: in this buffer it
is set by the first stage's slew (13.5 V/us at tt in the block runs, where
the slew bench gives 13.3 V/us for the 20 pF rise), not by the sink, so no
sink parameter moves it. The bench prints it on the
transistors (``sr_fall_20p_v_per_us``) as a check of the sink's rest current
and class-AB coupling, which a sink that limits the fall would show.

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

Figures of the runs of 2026-12-26 on commit 39862ff (``signoff sim
signoff/dewprobe.toml model_intervals --corner CORNER --at cpad=LOAD``, two
corners and loads at a time). The transistor figures come from the extracted
buffer with the schematics of the other four cells, the model's from its fit
at the same corner. The signed error of largest magnitude over the three
cases, model against transistors:

==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner      bufout      bufout      bufout      pad         pad         pad
            5 pF (%)    10 pF (%)   20 pF (%)   5 pF (%)    10 pF (%)   20 pF (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
tt          -7.2        -7.2        -7.2        -24.6       +35.5       +27.2
ss_cold     +11.2       +11.2       +11.2       -16.8       -17.0       -8.3
ss_hot      -4.0        -4.0        -4.0        -8.9        -17.9       -10.1
ff_hot      -1.7        -1.6        -1.6        -9.6        +29.8       +4.9
sf_cold     +10.6       +10.6       +10.6       -59.1       +43.2       +41.5
==========  ==========  ==========  ==========  ==========  ==========  ==========

bufout's interval does not depend on the pad, which out_en connects only
afterwards, so its three columns repeat each other. Each case's two times,
model / transistors:

======================================  =============  =============  =============  =============  =============
Case and interval (ns)                  tt             ss_cold        ss_hot         ff_hot         sf_cold
======================================  =============  =============  =============  =============  =============
case 1 (1.2 V, pad from 0 V), bufout    366 / 370      418 / 376      415 / 409      359 / 365      373 / 338
case 2 (0.95 V, pad from 0 V), bufout   383 / 393      405 / 401      433 / 435      379 / 381      373 / 382
case 3 (0.7 V, pad from vdd), bufout    453 / 488      442 / 445      489 / 510      456 / 461      414 / 408
case 1, pad, 5 pF                       24.9 / 26.8    36.1 / 35.9    33.1 / 36.1    39.6 / 42.6    39.2 / 95.8
case 2, pad, 5 pF                       24.1 / 27.2    27.1 / 30.1    33.6 / 32.6    39.4 / 43.6    34.5 / 30.3
case 3, pad, 5 pF                       31.1 / 41.2    41.5 / 49.9    58.5 / 64.2    46.8 / 45.2    35.5 / 39.6
case 1, pad, 10 pF                      55.7 / 41.1    46.9 / 50.1    48.2 / 55.1    61.0 / 60.4    61.5 / 72.1
case 2, pad, 10 pF                      54.7 / 53.3    44.5 / 45.5    46.5 / 51.3    59.9 / 61.2    61.0 / 42.6
case 3, pad, 10 pF                      61.6 / 61.5    46.8 / 56.5    52.1 / 63.4    88.4 / 68.1    63.7 / 46.3
case 1, pad, 20 pF                      80.7 / 63.9    70.5 / 76.2    78.8 / 85.9    86.8 / 82.8    91.0 / 85.0
case 2, pad, 20 pF                      78.3 / 61.6    67.6 / 68.2    76.0 / 79.7    85.0 / 83.9    87.8 / 62.0
case 3, pad, 20 pF                      90.2 / 92.1    69.4 / 75.7    79.9 / 88.9    128.5 / 127.9  89.8 / 84.0
======================================  =============  =============  =============  =============  =============

The bufout interval is within 15 % at every corner and load, the largest
error +11.2 % at ss_cold.

The pad interval is within 15 % at 5 of the 15 points and within 18 % at three
more (ss_cold with 5 and 10 pF, ss_hot with 10 pF). Its waveforms agree more
closely than these figures say. At tt with 20 pF in case 1 both pads overshoot,
by 29 mV (transistors) and 48 mV (model) at about 38 ns, and then undershoot,
the transistors' by 0.8 mV and the model's by 2.4 mV, so the model's pad leaves
the 2 mV band once more and its interval is 80.7 ns against 63.9 ns. At tt
with 10 pF in case 1 (undershoots of 1.65 against 2.91 mV) and with 20 pF in
case 2 (1.46 against 2.27 mV) the model misses the same way. The last exit
from a 2 mV band moves by a large step whenever a ring of the settling grazes
the band, and a model cannot be expected to place that ring within a fraction
of a millivolt at every corner. The other misses are the model's own. At
ff_hot with 10 pF in case 3 the model's pad rings back 17.9 mV above its final
value against the transistors' 7.5 mV; at tt with 5 pF in case 3 it
undershoots further (to 0.58 V against 0.61 V) and settles 10 ns early; and at
sf_cold the transistors' pad in case 1 with 5 pF creeps for 96 ns at a 1.2 V
input, where the pair runs short of headroom (design review, finding 11),
which the model does not.

The runs took 40 to 58 s of CPU each (user plus system time of ``signoff
sim``, on this machine with up to two other simulations running): the block
runs on the transistors 16 to 24 s, the fit 8 to 18 s (19 to 46 runs of the
model), the three cases on the transistors 11 to 15 s and on the model under
1 s.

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

Figures of the runs of 2026-12-26 on commit 39862ff (``signoff sim
signoff/dewprobe.toml model --corner CORNER``, two corners at a time), the
parameters fitted to the extracted buffer, the first wake-up time of each
pair from the model and the second from the extracted buffer:

====================================  ================  ================  ================  ================  ================
Figure                                tt                ss_cold           ss_hot            ff_hot            sf_cold
====================================  ================  ================  ================  ================  ================
case 1 wake-up, model / trans. (us)   0.842 / 0.827     0.833 / 0.836     0.834 / 0.841     0.847 / 0.846     0.848 / 0.858
case 2 wake-up, model / trans. (us)   0.841 / 0.839     0.831 / 0.832     0.833 / 0.837     0.846 / 0.847     0.848 / 0.829
case 3 wake-up, model / trans. (us)   0.848 / 0.848     0.833 / 0.843     0.838 / 0.849     0.874 / 0.854     0.850 / 0.833
case errors (%)                       +1.8, +0.1, -0.0  -0.4, -0.1, -1.1  -0.8, -0.6, -1.3  +0.1, -0.1, +2.4  -1.2, +2.2, +2.1
model.wake_error_pct (%)              +1.8              -1.1              -1.3              +2.4              +2.2
CPU of the run (s)                    303               327               284               289               330
====================================  ================  ================  ================  ================  ================

Every case is within 2.4 % at every corner, within the 15 % of the locked row
model_wake (tt) and of our own row model_wake_corners (every corner). The
wake-up is mostly the sequencer's cycles, which both share, so these figures
say less about the model than the intervals above. Each run took 284 to 330 s
of CPU, most of it the wake bench's own deck on the transistors (190 to 229 s).

Planted fault
-------------

``tests/faults/buffer_tail_half.patch`` draws the tail with 5 of its 10 units.
The benches see it through the extracted layout, so its build is ``make
netlists layout``. It is caught by the row ``model_slew_rise``, which holds
the 10 pF rise of the block runs at every corner to the specification's slew
rate of at least 10 V/us. The row reads the figure from ``model_params``
(``benches/model_params.tcl``), a command bench that makes the block runs
alone, so that the fault reruns seconds rather than the model benches' runs.

With the patch applied to a copy of commit 39862ff and built, ``model_params``
gave sr_rise 7.88 V/us at tt (run of 2026-12-26, extracted buffer), where the
clean tree gives 15.52 V/us, so the row fails as it must. The added block runs
make ``model_params`` take about 17 s of CPU a corner, where it took 12 s. The
sign-off's own fault check is the run named in the README.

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

Run of 2026-12-26 on commit 39862ff (``make model-scan``, 54 s in all, 10 s of
it the scan's ngspice run), from the model with its parameters fitted to the
extracted buffer at tt. The largest error is 0.166 mV (read 35, channel 2 at
0.701 V), and the wake-ups lie between 0.807 and 0.840 us. The levels, wake-up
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
1     0.840  0.819  0.822  0.815  0.817  0.820  0.810  0.817
2     0.819  0.818  0.822  0.816  0.822  0.817  0.818  0.820
3     0.818  0.816  0.821  0.819  0.821  0.818  0.819  0.817
4     0.817  0.819  0.820  0.807  0.819  0.820  0.816  0.820
5     0.822  0.814  0.820  0.833  0.819  0.818  0.823  0.818
6     0.815  0.822  0.816  0.821  0.823  0.819  0.820  0.812
7     0.821  0.833  0.809  0.818  0.817  0.816  0.822  0.818
8     0.809  0.823  0.821  0.814  0.823  0.818  0.818  0.820
====  =====  =====  =====  =====  =====  =====  =====  =====

Error (mV):

====  ======  ======  ======  ======  ======  ======  ======  ======
Pass  ch 0    ch 1    ch 2    ch 3    ch 4    ch 5    ch 6    ch 7
====  ======  ======  ======  ======  ======  ======  ======  ======
1     0.029   -0.086  0.097   0.054   -0.014  0.073   0.055   0.092
2     -0.035  -0.123  0.063   0.009   0.153   0.077   0.116   -0.051
3     -0.011  -0.070  0.040   -0.077  0.046   0.088   0.149   0.071
4     0.003   0.071   -0.080  -0.076  -0.016  0.074   0.104   -0.047
5     0.116   0.079   0.166   -0.044  0.021   -0.082  0.112   0.021
6     -0.024  0.132   0.081   -0.120  0.086   -0.036  0.042   0.016
7     0.116   -0.102  -0.097  -0.052  -0.119  -0.093  0.062   -0.035
8     -0.027  0.148   -0.038  -0.079  0.115   0.166   0.063   -0.108
====  ======  ======  ======  ======  ======  ======  ======  ======

The error is the model's offset and finite gain alone (about 0.04 mV at
0.95 V and 0.6 mV per volt away from it), because the model leaves out the
input leakage and the pad's own leakage.
