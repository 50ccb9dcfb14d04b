Verilog-A model of the core
===========================

``model/dewprobe_core.va`` models dewprobe_core from its control pins to the
pad. It has the core's ports (in0 to in7, pad, ibias, bias_en, chan_en,
chan_sel0 to chan_sel2, out_en, vdd, vss), so it takes the core's place under
the sequencer. ``make model`` compiles it with OpenVAF into
``build/dewprobe_core.osdi``, which ngspice loads with ``pre_osdi``. The model
uses continuous-time constructs only (ddt and tanh), because OpenVAF compiles
cross, timer, transition, idtmod and absdelay and then runs them wrongly.

Its parameters are not typed in. At each corner the model bench takes them
from short runs of the transistor core, then runs the wake bench's three cases
on the model and on the transistors and compares the wake-up times.

Equations
---------

Every control pin is read as a smooth level against half the supply,
``x = (1 + tanh((V - vdd/2) / 50 mV)) / 2``. The decoder is the product of
chan_en's level with the three select levels, so exactly one channel weight
``w_k`` is near 1 while chan_en is high.

=====================  ==============================================================  ==============
Part                   Equation                                                        Parameters
=====================  ==============================================================  ==============
input switch           ``I(in_k -> bus) = w_k (V(in_k) - V(bus)) / ron_in``            ron_in
bus                    ``c_bus dV(bus)/dt``, held at vss through 10 kOhm in sleep      c_bus
bias start-up          ``tau_bias db/dt = bias_en - b``                                tau_bias
first stage into Cc    ``c_c dV(integ)/dt = b I_tail tanh(v_d / v_lin)``               sr_rise, f_cl
input of first stage   ``v_d = V(bus) + offset - V(out) - (V(out) - 0.95 V) / gain``   offset, gain
second stage           ``gm_out (V(integ) - V(out))``, sourcing up to 5 mA and         sr_fall
                       sinking up to ``b c_load sr_fall``
output switch and R_s  ``I(out -> pad) = out_en (V(out) - V(pad)) / r_out``            r_out
=====================  ==============================================================  ==============

with ``I_tail = c_c sr_rise`` and ``v_lin = sr_rise / (2 pi f_cl)``. In
unity gain the first stage and Cc set one closed-loop pole at f_cl, and a
large input step makes the output ramp at sr_rise in either direction. A
falling output into the pad is also limited by the sink, which gives
sr_fall into the 10 pF (c_load) that the block runs load the pad with. The
gain term makes the error at the input move by 1/gain per volt away from
0.95 V, where the offset is taken.

A few values are fixed rather than fitted. c_c (2.4 pF) only scales the
first stage's current, gm_out is 20 mS, the buffer output carries 200 fF, and
Cc is held within 50 mV of the output so that a limited sink cannot wind the
integrator up. While bias_en is low, Cc and the output drain to vss through
10 kOhm, as the header and the pull-up on the first stage turn the real
buffer off. The ibias pin is not loaded, and the clamp, leakage and noise
are left out.

Parameters and their runs
-------------------------

``benches/model_blocks.sp`` is the core alone, channel 3 selected, its
control pins driven from the bench through 200 Ohm, 10 kOhm at every input,
10 pF on the pad and the wake bench's 20 fF on ibias. One ngspice run holds an
operating point in the read state at 0.95 V, an AC sweep from 10 Hz to 1 GHz,
and a 1.9 us transient: bias and channel at 20 ns, out_en at 1020 ns, the
input stepping from 0.7 to 1.2 V at 1300 ns and back at 1600 ns. The
measurements are in ``benches/measure/model.tcl``.

============  ==================================================================
Parameter     Taken from
============  ==================================================================
ron_in        AC at 1 MHz: (V(in3) - V(bus)) over the current through the 10 kOhm
c_bus         AC at 1 MHz: that current over V(bus), its imaginary part over w
offset        operating point: V(bufout) - V(bus) at 0.95 V
gain          AC at 10 Hz: H / (1 - H) with H = V(bufout) / V(bus)
f_cl          AC: the -3 dB frequency of V(bufout) / V(bus), pad connected
r_out         AC at 1 MHz: (V(bufout) - V(pad)) over the 10 pF pad's current
tau_bias      transient: supply current from the rise of bias_en to its last
              rise through 63 % of the read state's current before out_en
sr_rise       transient: 20 to 80 % slope of the pad, 0.7 to 1.2 V
sr_fall       transient: 20 to 80 % slope of the pad, 1.2 to 0.7 V
============  ==================================================================

The supply current rises slowly because the sink's gate charges through RB,
so tau_bias is longer than the time the buffer needs to follow its input
after bias_en (about 260 ns at tt in a first run of the block deck). The
model's first stage therefore comes up more slowly than the circuit's, which
is harmless while out_en comes 600 ns after bias_en.

The model bench
---------------

``benches/model.tcl`` is the command bench ``model`` in
``signoff/dewprobe.toml``, which lists the five leaf cells, so the buffer is
its extracted layout. At each corner it runs three decks, one after the other:

#. ``model_blocks``: the parameters above, on the transistor core.
#. ``model_wake``: the wake bench's three cases on the model under the
   sequencer's kit cells. The deck is built from ``benches/wake.sp``, its
   harness and ``spice/dewprobe.spice``: the cases' levels, pad starts and
   channels, the options, the run length and the settle band come from those
   files. To run the sequencer once instead of three times, one sequencer
   drives three model cores, one a case. The sequencer registers chan_sel on
   the edge that raises chan_en, so each core's chan_sel is held at its case's
   channel and the selection is timed by chan_en.
#. ``transistor_wake``: ``benches/wake.sp`` itself with the transistor core,
   with one line added to print each case's wake-up time.

It prints each case's two wake-up times and their signed error, the error of
largest magnitude as ``model.wake_error_pct``, the parameters and the time of
each part. Any ngspice error, failed measurement or missing figure stops it
with a non-zero exit.

Results
-------

Figures of the runs of 2026-12-26 on commit d896d3b (``signoff sim
signoff/dewprobe.toml model --corner CORNER``, one corner at a time). The
parameters come from the extracted buffer, the first wake-up time of each
pair from the model and the second from the extracted buffer.

==========================================  ==============  ==============  ==============  ==============
Figure                                      tt              ss_cold         ss_hot          ff_hot
==========================================  ==============  ==============  ==============  ==============
ron_in (kOhm)                               6.14            11.61           8.08            4.81
c_bus (fF)                                  314             311             313             311
offset (mV)                                 0.036           -0.297          -0.422          0.255
gain (dB)                                   64.2            60.5            60.3            64.0
f_cl (MHz)                                  38.2            47.6            30.9            33.3
r_out (Ohm)                                 350             429             459             318
tau_bias (ns)                               444             544             505             367
sr_rise (V/us)                              15.50           14.53           13.94           16.44
sr_fall (V/us)                              15.47           13.73           13.99           16.35
case 1 wake-up, model / transistors (us)    0.810 / 0.827   0.813 / 0.837   0.815 / 0.841   0.808 / 0.846
case 2 wake-up, model / transistors (us)    0.806 / 0.839   0.810 / 0.832   0.812 / 0.838   0.805 / 0.847
case 3 wake-up, model / transistors (us)    0.872 / 0.847   0.872 / 0.843   0.877 / 0.850   0.875 / 0.854
case errors (%)                             -2.1, -3.9,     -2.8, -2.6,     -3.1, -3.1,     -4.4, -5.0,
                                            2.9             3.4             3.2             2.5
model.wake_error_pct (%)                    -3.9            3.4             3.2             -5.0
==========================================  ==============  ==============  ==============  ==============

Cases 1 and 2 (pad rising from 0 V to 1.2 and 0.95 V) come out 2 to 5 %
early on the model, and case 3 (pad falling from vdd to 0.7 V) 2.5 to 3.4 %
late. The model's falling edge meets its first stage's limit and its sink's
at once, which is the likely cause; no run was made with either limit lifted.
Every corner is within the 15 % of the locked row model_wake (tt) and of our
own row model_wake_corners (every corner).

Run times of the same runs, on this machine with other simulations on most
of its other cores:

======================  ======  =======  ======  ======
Part                    tt      ss_cold  ss_hot  ff_hot
======================  ======  =======  ======  ======
model_blocks (s)        12      9        10      7
model_wake (s)          185     160      209     208
transistor_wake (s)     577     572      600     712
total (s)               774     741      819     927
======================  ======  =======  ======  ======

The wake bench runs the same deck as the third part, so the model bench takes
1.30 to 1.36 times the wake bench at each corner. Run alone through
``signoff sim`` in the same session, with more of the machine busy, the wake
bench itself took 1408 s of CPU for its two runs at tt (with 20 fF and with
10 pF on ibias).

Planted fault
-------------

``tests/faults/buffer_tail_half.patch`` draws the tail with 5 of its 10 units.
The benches see it through the extracted layout, so its build is ``make
netlists layout``. It is caught by the row ``model_slew_rise``, which holds
the model's sr_rise at every corner to the specification's slew rate of at
least 10 V/us. The row reads the figure from ``model_params``
(``benches/model_params.tcl``), a command bench that makes the model bench's
block runs alone in about 10 s, so that the fault reruns seconds rather than
the model bench's wake-up runs. With the patch applied to a copy of commit
d896d3b and built, the model bench gave sr_rise 7.87 V/us at tt, where the
clean tree gives 15.50 V/us, and f_cl 18.8 MHz with model.wake_error_pct
3.4 %, so the model still follows the transistors with the fault in. The
sign-off's own fault check is the run named in the README.

Long scan
---------

``make model-scan`` reads the eight channels 64 times (read n on channel
(n - 1) mod 8) at levels drawn from a fixed seed over 0.7 to 1.2 V, every 2.2 us with en
high for 1.8 us as in the scan bench, on the model at tt. The parameters come
from ``model_blocks`` on the extracted buffer (``signoff extract``), with the
kit's tt models loaded by ``.lib``. The sequencer runs as its gate netlist in
Icarus through d_cosim, with the kit's functional cell models and 0.1 ns unit
delays, because the kit cells would take about two hours: the model bench's
3.3 us under the kit cells took 185 s at tt, and the scan is 141 us long. It
prints each read's wake-up (pad within 2 mV of its level at the end of the
read, from the rise of en) and its error 150 ns after ready, as the scan
bench samples it.

Run of 2026-12-26 on commit 728a10d (``make model-scan``, 34 s in all, 10 s
of it the scan's ngspice run), from the model with its parameters from the
extracted buffer at tt. The largest error is 0.19 mV (read 35, channel 2 at
0.701 V), and the wake-ups lie between 0.792 and 0.816 us. The levels, wake-up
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
1     0.805  0.798  0.813  0.797  0.798  0.799  0.795  0.796
2     0.799  0.798  0.813  0.797  0.807  0.798  0.796  0.799
3     0.796  0.797  0.802  0.799  0.804  0.796  0.796  0.798
4     0.798  0.804  0.799  0.792  0.796  0.799  0.796  0.799
5     0.810  0.797  0.799  0.800  0.804  0.798  0.814  0.798
6     0.797  0.809  0.797  0.800  0.816  0.799  0.805  0.796
7     0.801  0.800  0.793  0.796  0.798  0.796  0.809  0.798
8     0.793  0.812  0.800  0.797  0.814  0.796  0.799  0.799
====  =====  =====  =====  =====  =====  =====  =====  =====

Error (mV):

====  ======  ======  ======  ======  ======  ======  ======  ======
Pass  ch 0    ch 1    ch 2    ch 3    ch 4    ch 5    ch 6    ch 7
====  ======  ======  ======  ======  ======  ======  ======  ======
1     0.037   -0.073  0.121   0.071   0.002   0.094   0.073   0.112
2     -0.022  -0.110  0.086   0.025   0.177   0.094   0.137   -0.040
3     0.007   -0.056  0.060   -0.064  0.066   0.108   0.171   0.087
4     0.018   0.092   -0.069  -0.061  0.002   0.095   0.124   -0.035
5     0.140   0.097   0.190   -0.033  0.040   -0.069  0.136   0.036
6     -0.009  0.156   0.098   -0.110  0.110   -0.023  0.062   0.033
7     0.138   -0.093  -0.082  -0.035  -0.106  -0.078  0.084   -0.020
8     -0.011  0.173   -0.027  -0.065  0.140   0.188   0.079   -0.098
====  ======  ======  ======  ======  ======  ======  ======  ======

The error is the model's offset and finite gain alone (about 0.04 mV at
0.95 V and 0.6 mV per volt away from it), because the model leaves out the
input leakage and the pad's own leakage. The wake-ups are the model's, about
2 to 4 % shorter than the transistors' for a rising pad at tt.
