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

=====================  ==========================================================  ====================
Part                   Equation                                                    Parameters
=====================  ==========================================================  ====================
input switch           ``I(in_k -> bus) = w_k (V(in_k) - V(bus)) / ron_in``        ron_in
bus                    ``c_bus dV(bus)/dt``, held at vss through 10 kOhm in sleep  c_bus
bias start-up          ``tau_bias db/dt = bias_en - b``                            tau_bias
first stage into Cc    ``c_c dV(integ)/dt = b I_tail tanh(v_d / v_lin)``           sr_rise, f_cl
input of first stage   ``v_d = V(bus) + offset - V(out) - (V(out) - 0.95 V) / gain``  offset, gain
second stage           ``gm_out (V(integ) - V(out))``, sourcing up to 5 mA and     sr_fall
                       sinking up to ``b c_load sr_fall``
output switch and R_s  ``I(out -> pad) = out_en (V(out) - V(pad)) / r_out``        r_out
=====================  ==========================================================  ====================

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
after bias_en (about 250 ns at tt). The model's first stage therefore starts
later than the circuit's, which is harmless while out_en comes 600 ns after
bias_en.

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

Figures of the run of 2026-12-26 (``signoff sim signoff/dewprobe.toml model
--corner CORNER``, one corner at a time): the parameters come from the
extracted buffer, the first wake-up column from the model and the second
from the extracted buffer.

RESULTS

Run times of the same runs, on this machine with other simulations on most
of its other cores:

TIMES

The wake bench runs the same deck as the third part, so the model bench takes
about TIMESRATIO times the wake bench at each corner.

Planted fault
-------------

``tests/faults/buffer_tail_half.patch`` draws the tail with 5 of its 10 units.
The benches see it through the extracted layout, so its build is ``make
netlists layout model``. It is caught by the row ``model_slew_rise``, which
holds the model's sr_rise at typical to the specification's slew rate of at
least 10 V/us. FAULTRESULT

Long scan
---------

``make model-scan`` reads the eight channels 64 times (channel k mod 8 on read
k) at levels drawn from a fixed seed over 0.7 to 1.2 V, every 2.2 us with en
high for 1.8 us as in the scan bench, on the model at tt. The parameters come
from ``model_blocks`` on the extracted buffer (``signoff extract``), with the
kit's tt models loaded by ``.lib``. The sequencer runs as its gate netlist in
Icarus through d_cosim, with the kit's functional cell models and 0.1 ns unit
delays, because the kit cells would take about two hours: the model bench's
3.3 us under the kit cells took 168 s at tt, and the scan is 141 us long. It prints each read's wake-up (pad within 2 mV of its level at
the end of the read, from the rise of en) and its error 150 ns after ready,
as the scan bench samples it.

SCAN
