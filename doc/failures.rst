Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the fix that went in. Figures come from the schematic netlists (with estimated
wire loads) in ``signoff sim`` or the sweeps of ``make switch-sweep``.

Buffer ibias switch at ss_cold
------------------------------

The series switch that opens the ibias pin in sleep was first a standard
nfet_01v8. At ss, 1.62 V, -40 C its threshold left too little gate drive
above the pin's own gate-source voltage, so the switch starved the mirror and
the buffer did not bias up. The switch is now nfet_01v8_lvt (4/0.5 um), which
passes the pin at every corner.

Second stage too long
---------------------

With the pfet_01v8_lvt second stage at L = 1 um, the gate capacitance at the
second-stage input (C1) pulled the non-dominant pole down, and the loop bench
gave 40 degrees of phase margin at 20 pF. The second stage is now at
L = 0.5 um with the width the sizing script derives for gm2 of 3.5 mS, and the
sizing script counts C1 in its second-pole estimate.

Nulling zero at GBW
-------------------

The nulling resistor was first set to put the left-half-plane zero at the
unity-gain frequency. The loop bench gave 51.4 degrees at 20 pF. Placing the
zero at half the unity-gain frequency gave 64.1 degrees, and the sizing script
now sets RZ that way.

Output switch too narrow
------------------------

The first output switch with R_s gave 250.8 Ohm from the buffer output to the
pad at ss, 1.62 V, -40 C, over the 250 Ohm budget of the plan. The gate is now
NMOS 150/0.15 um and PMOS 300/0.35 um, giving 228.1 Ohm there. The planted
fault ``tests/faults/outswitch_narrow.patch`` halves the width again and is
caught by ``tests/switches.test``.

Pad resistor under 100 Ohm
--------------------------

R_s at its first length gave 102 Ohm at ff, res low and -40 C, too close to
the 100 Ohm lower bound, with R_s also falling about 13 % from 100 C to -40 C.
The resistor is now 4 um wide and 10.8 um long (108.2 Ohm at that crossing,
the lowest value in the sweeps).

Clamp NMOS model warning at ss
------------------------------

The 4/0.18 um nfet_01v8 clamp device stopped the ss runs of our own sweeps
with the model's "Drout negative" message, because they ran ngspice without
``ngbehavior=hsa``. signoff sets that behaviour in its start-up file, so the
sweeps and ``tests/switch_benches.test`` now write the same start-up lines,
and the device was kept.

Sequencer review cases
----------------------

A short en pulse could leave the first synchroniser stage set with the clock
gate closed, and an en that dropped and returned during the wake presented the
old channel with ready high. Both came from sampling en only through the
gated clock. The sequencer now holds an asynchronous request flag, set while en
differs from the bias state, which opens the clock gate and feeds the
synchroniser. A drop during a read ends the read and a returning en starts a
new wake that samples sel again. The logic bench runs both timelines.

Falling slew at a crossing
--------------------------

A crossing of the specification's ranges that none of the four corners covers
(ff devices with res and cap high, 1.62 V, 100 C) gave a falling slew of
9.73 V/us at 20 pF, against the 10 V/us limit, and 9.64 V/us after the sleep
header below went in (the slew bench's ff_hot deck run by hand with the
res-high and cap-high models at 1.62 V), and 9.65 V/us after the sizing
moved the pair to 198 um (run of 2026-12-25). At the four corners of the
specification the falling slew is at least 10.50 V/us (ff_hot). The
class-AB sink closed it (see Class-A sink ran out of falling slew).

False flip-flop edges at ss_cold
--------------------------------

The first whole run of the benches gave a wake-up time of 2.29 us at ss_cold,
and the sleep bench there found no rising ready. A trace of the sequencer's
nets showed a synchroniser stage and a counter bit changing on the rising
edge of the gated clock, which a negative-edge flip-flop never does, and a
spurious shutdown and second wake with en held high. The same deck with a
0.05 ns step, or with a reltol of 1e-4, gave clean edges, so ngspice's
default step ceiling was letting the kit's flip-flops take false edges. The
whole-circuit benches first held the step to 0.5 ns. After the clock buffer
below went in, the read bench at ss_cold missed edges again at 0.5 ns and was
clean at 0.1 ns and at 0.5 ns with a reltol of 1e-4, so the benches now hold
both.

Later the whole-circuit benches went back to a reltol of 1e-3 to save CI time.
The read bench at tt then failed its row: in the first read bias_en rose
alone 186 ns after en, fell 400 ns later, and chan_en and out_en followed
late, so ready never rose while en was high (``signoff sim`` of the read
bench at tt, 2026-12-26, on that commit and again with the datasheet's
measurements added). With a reltol of 1e-4 the same deck gave the sequence
of the RTL and a pad error of 0.167 mV. The wake and active benches at tt
had given their usual figures at 1e-3, but a false count can come in any of
them, so every whole-circuit bench and the model bench hold 1e-4 again.

Wake bench starting cases
-------------------------

The wake bench set its three starting cases with one alterparam line each,
but alterparam takes only the first assignment of a line, and a .ic line is
not re-evaluated after it. Cases 2 and 3 therefore ran channel 3 with the pad
from 0 V. Each parameter now has its own alterparam line, the pad's start is
set by a bench source that lets go at 100 ns, and the bench stops when the
pad is more than 0.2 V from its starting level at the rise of en. The
floating pad drifts by 42 mV at ff_hot before en rises.

Leakage bench hid a switch fault
--------------------------------

The leakage bench stopped with an error when the bus did not follow the
selected input, so the planted fault with the shunt device on while selected
gave no leakage figure, and signoff does not count a run with no figure as a
catch. The bench now prints how well the bus and the buffer follow the input
as figures of their own (rows leak_bus_follows and leak_buffer_follows of
signoff/dewprobe.toml) and always prints the leakage.

Second stage leaked in sleep
----------------------------

With the bench time step fixed, the sleep bench gave 2191 nA at ff_hot. In
sleep the second-stage gate is pulled to vdd, but the 246/0.5 um
pfet_01v8_lvt still leaked 1.6 uA with Vgs = 0 at ff and 100 C, through the
open output switch's low-threshold PMOS and R_s into the pad, which charged
from its last reading towards vdd for several microseconds. A pfet_01v8
header of 200/0.5 um now cuts the second stage from vdd in sleep. Run by hand
as a lone device, it leaked 13 pA with 1.98 V across it at ff, 100 C, and
``tclsh sizing/gmid.tcl headroom`` gives its drop in the buffer as 22.0 mV at
ss, 1.62 V, -40 C. The sizing script carries it in its device list, with
wire estimates on its two nets (vhead 20 fF, bias_en_b 15 fF), and the
sleep current at ff_hot is 560 nA (signoff run of 2026-12-25).

Counter skipped a state at ff_hot
---------------------------------

In one ff_hot run of the sleep bench the Gray counter went from position 6 to
position 8 in one clock edge, and ready rose a cycle early. The same deck run
with another set of ngspice start-up lines counted correctly, so the flip-flops
sat on a marginal case. The clock gate was a single a21boi_0 cell driving the
clock pins of all 12 flip-flops, which gave a slow clock edge. The gate
netlist now has a clkbuf_4 between the gate and the flip-flops (instantiated
under DEWPROBE_KIT_CELLS, which only the synthesis script defines), and the
benches run with the tighter tolerance above.

ready not judged against the pad
--------------------------------

The wake bench printed the time from the pad's last exit from the 2 mV band
to the rise of ready, but no row judged it, so a ready that came before the
pad had settled would only have shown as a negative number in the log. The
figure is now the row wake_ready_after_settle of signoff/dewprobe.toml, at
least 0 ns.

Sizing ran under another simulator set-up
-----------------------------------------

The sizing script ran ngspice with no start-up file, while every sign-off
bench runs with ``set ngbehavior=hsa``. The same headroom command gave a pair
headroom of 120.5 mV by hand and 120.25 mV under signoff, and a header drop
of 21.6 mV against 22.0 mV. The script now writes the benches' start-up lines
(one thread, ``ngbehavior=hsa``) into its work folder and points ngspice at
them. ``make sizing`` then moved the pair from 202 to 198 um and the nulling
resistor from 73 to 73.5 um.

Slew figures without a swing check
----------------------------------

The slew bench printed the pad's settled step but no row judged it, so a pad
that followed only part of the 0.7 to 1.2 V step would still have given a
slew figure, taken between 20 and 80 % of the smaller swing. The step is now
the row slew_pad_step of signoff/dewprobe.toml, 0.49 to 0.51 V.

Shutdown spike on the watched pin
---------------------------------

The read bench prints how far the selected pin (the node after its 10 kOhm
source resistor) moves from its source at wake and at shutdown, and the
charge that a read draws through that resistor. With bias_en and chan_en
falling on the same clock edge, one cycle after out_en,
``signoff sim signoff/dewprobe.toml read --corner tt`` on the schematic gave a
shutdown dip of -196 mV (channel 1 at 0.7 V, and -151 and -108 mV on
channels 4 and 6), a wake excursion of -98.6 mV and 0.107 pC for a read. The
sequencer now follows the order of the architecture: out_en, then chan_en one
cycle later, then bias_en one cycle after that. The same run after the change
gave -194 mV (-146 and -116 mV), -101 mV and 0.108 pC, so the order was not
the cause. The new order stays, because the buffer is then still biased while
the switch opens.

A trace of the first read (the same deck stopped at 2.6 us and run by hand
with the benches' start-up lines) puts the dip 3 ns after chan_en falls, with
bias_en still at 1.8 V. The decoder raises on_b first and on falls one
inverter later, so for about 1 ns the T-switch's shunt device is on while the
input-side series NMOS still conducts, and the pin is pulled towards vss
through both. The fix belongs in the switch cell or its decoder, which must
open both series devices before the shunt closes. Until then the dip stands
in signoff/pending (see Break-before-make drive against simulation time). The wake excursion of channel 6 was not traced. On
channel 1 the trace shows the pin following the bus down by 36 mV about
100 ns after the switch closed, while the buffer biases up.

Input leakage at fs, 1.62 V, 100 C
----------------------------------

``make crossings`` (run of 2026-12-25, schematic) ran the leakage testbench
with fs devices and typical resistors and capacitors at 1.62 V and 100 C, a
crossing of the specification's ranges that none of the four corners covers.
It gave 1178 pA into the selected input at 1.2 V, against the 1000 pA limit of
the input leakage row. Each of the seven open bus-side switches leaks 166 pA
there while its off NMOS leaks 8.4 pA, so nearly all of it is the bus-side
pfet_01v8_lvt, whose gate at vdd sits only 0.42 V above a 1.2 V bus. At
1.98 V the same open switch leaks 9.5 pA. Exploratory runs on a copy of the
T-switch netlist, with both PMOS 4 um wide and made longer, gave 395 pA at
L = 0.4 um, 206 pA at 0.45 um and 144 pA at 0.5 um at that crossing. The
largest Ron at ss, 1.62 V, -40 C with low res and cap then rose from 24.0 to
28.8, 34.9 and 39.1 kOhm, against the 50 kOhm budget of the plan. The
bus-side PMOS (M5 of the T-switch) is now 0.45 um long and the input side
stays at 0.35 um. ``make crossings BLOCKS='tswitch decoder'`` (run of
2026-12-25, schematic) then gave 210 pA at that crossing, and ``make
switch-sweep`` a largest Ron of 27.9 kOhm (0.80 V, ss_cold).

Class-A sink ran out of falling slew
------------------------------------

With the class-A second stage (a 246/0.5 um pfet_01v8_lvt against 70 sink
units on nbias) the falling slew at 20 pF was 10.5 V/us at ff_hot and
9.65 V/us at ff, 1.62 V, 100 C with res and cap high, while active power at
tt stood at 0.775 mW. The ff_hot slew deck, run by hand with the second
stage's and the sink's drain currents saved, showed the cause. During the
falling edge the first-stage output rose only to 1.80 V against a header
node of 1.977 V, because M4 goes into triode carrying the Miller capacitor's
current, and at 0.17 to 0.2 V of Vsg the wide low-threshold PMOS still
carried 65 to 112 uA of the 350 uA sink current. The sink's gate (ngate) is
now coupled to the first-stage output through CB and held at nbias through
RB, a class-AB sink whose rest current is the mirror's. On a falling edge the
sink current rises well above its rest value, and on a rising edge it drops.
The same deck then gave 14.6 V/us falling at ff_hot.

Bus following the tail
----------------------

The sizing script's first loop model put the phase margin at 20 pF 18 deg
above the loop bench (73.5 against 55 deg at tt). A probe of the bench's loop
(magnitude and phase at 1 to 60 MHz) showed the missing lag below the
crossing. The bus, fed from 10 kOhm and a switch, is no AC ground: it follows
the tail through M1's gate capacitance and takes part of the pair's drive.
The model now carries the bus (its source resistance, its wiring and the
pair's Cgs), the output switch's capacitance and R_s at its lowest. The same
effect ties the pair's area, set by the offset sigma, to the phase margin.

Phase margin against gain margin
--------------------------------

The nulling zero was placed at half the unity-gain frequency, so above it the
loop flattened near gm1 (Rz - 1/gm2) and the open output switch (the first
600 ns of a wake) left a gain margin of 7.8 dB at tt and 5.0 dB at ss_cold in
the new loop bench. A smaller Rz restored the gain margin but cost the 20 pF
phase margin at ff_hot (48.7 deg with the zero far out). Three changes hold
both. A capacitor CZ across RZ shorts it well above the crossing, which took
the gain margin at ss_cold from 9.2 to 13.2 dB for 1.2 deg at ff_hot. R_s was
lengthened from 10.8 to 27 um, so the pad is isolated from the buffer above
the crossing, which took the ff_hot phase margin with 20 pF from 51.6 to
62.0 deg (loop decks of ``signoff sim`` changed by hand, schematic). And the
sizing script keeps the zero at or above the second pole with 20 pF and holds
the level gm1 (Rz - 1/gm2) at most 1.6.

Bus capacitor against slew
--------------------------

A bus capacitor that held the bus still against the tail (1.03 pF, sized for
a follow ratio of 0.25) gave 4.6 deg more phase margin at ff_hot, but the
bus then charged through 10 kOhm and the switch with a time constant near
50 ns, and the slew bench at ss_cold gave 6.27 V/us falling and 8.86 V/us
rising. The capacitor was dropped. The slew at the pad is bounded by the
input's RC, so the bus must stay light.

Coupled sink gate against rising slew
-------------------------------------

A coupling ratio of 0.7 (CB 4 pF) gave the most phase margin but cut the
rising slew at ss_hot to 10.3 V/us, because CB loads the first-stage output
that has to fall first. At 0.5 it was 12.0 V/us and at 0.3, with the internal
slew raised from 19 to 20.5 V/us, 11.9 V/us with 62.1 deg at ff_hot and
20 pF. The sizing script now tries ratios of 0.3 to 0.4 only.

Sizing missed its own targets
-----------------------------

The sizing script swept the slow table that fixes the pair's width once, at a
guessed Vsb of 0.3 V, where the simulated Vsb at a 0.7 V input is 0.13 V, and
its final point missed the pair's VA target (3.23 V against 3.3 V) without
stopping. It now sweeps the slow table again at every iteration's ss, -40 C
bias (in half steps, because the pair's width and its source voltage pull on
each other), rounds each length up until its VA target is met, and stops with
an error naming every target missed at the final point. The first run of the
new flow stopped on the mirror's VA (11.95 V against 12 V). A pair VA target
of 3.3 V sat where VA hardly moves with L (3.23 V at 0.5 um, 3.28 V at
0.75 um), so the pair's length flipped between iterations; the target is now
3.0 V, met at the shortest length.

Systematic offset from the pair's drains
----------------------------------------

Every read came out about 2.2 mV high at tt and 3.5 mV high at ff_hot. The
first-stage output sat 0.18 V above the mirror node at ff_hot, and with the
pair's VA of 3.2 V that drain difference alone makes about 2.9 mV of offset.
The sizing script now sets the second stage's Vsg to the mirror's less the
header's drop, trimmed by what the last operating point still shows, so the
two drains sit within 0.5 mV of each other at tt. The offset sigma was held
at 1.06 mV, which made the pair larger (148.5/0.7 um against 98.5/0.5 um at
1.43 mV).

Stock synthesis of the event flag
---------------------------------

The first run of the OpenROAD flow used its own Yosys synthesis of the RTL
(slang front end, DEWPROBE_KIT_CELLS defined) and stopped at its final
``check -assert``, because the event flag's asynchronous load was left as an
unmapped ``$_ALDFFE_NPP_``. Our synthesis script legalises that load into a
flip-flop with set and reset (dfbbn) before mapping, and the stock script has
no step for it. ``flow/run.sh`` now writes our gate netlist into the work
folder and hands it to ORFS as ``SYNTH_NETLIST_FILES``, so the flow starts
from the same 77 cells that the transistor benches simulate.

DC gain against the plan's budget
---------------------------------

The plan gives the buffer at least 70 dB of DC gain, a budget that holds the
gain error at 1.2 V to 0.4 mV. The sizing script aims at 62 dB, and the loop
bench on the extracted buffer gives 59.7 dB at tt and 52.0 to 60.2 dB over
the corners (signoff sim of 2026-12-25). At 52 dB the gain error at 1.2 V is
about 3 mV, and the error row and its own rows at ss_cold and ff_hot are met
over 30 samples. Three copies of ``sizing/gmid.tcl`` with the gain target
raised to 70 dB were run on 2026-12-26, and each stopped on the phase margin
of its loop model, which the script holds at 65 deg so that the extracted
buffer keeps 55 deg at 20 pF:

* gain target alone: the second stage grew to 344/1.35 um, and its gate
  capacitance at the first-stage output brought the model's margin to
  58.0 deg.
* first stage instead (pair VA at least 6 V, mirror VA at least 24 V): the
  pair went to 106/2.5 um, whose gate capacitance on the bus cost the margin
  through the bus's lag, 48.6 deg.
* sink instead (unit VA at least 15 V, lengths up to 4 um): the units went to
  5/3.5 um and the second stage to 220/0.95 um, 50.9 deg.

Each route to more gain lengthens a device whose capacitance sits on a node
of the loop. A cascoded first stage would add gain without length, but at a
1.2 V input and 1.62 V the pair has 85 mV of headroom against the 50 mV of
its row, too little for a cascode. The budget stays open in signoff/pending.
After the re-sizing for sf_cold (Input pair out of room at sf), the loop
bench on the extracted buffer gives 60.7 dB at tt and 53.9 (sf_cold) to
60.1 dB over the corners (``signoff sim`` of 2026-12-26 on commit 5311e75);
the sizing script's own target stays at 62 dB.

Break-before-make drive against simulation time
-----------------------------------------------

A break-before-make drive inside the T-switch was built and measured. The
shunt gets its own gate from a NOR3 of on, gate_n and an inverted gate_p, and
the series gates are ramped through long-channel current limiters, 22 devices
more in each switch, with the ports unchanged. The interlock alone, with
plain inverters on the gates, still moved the pin by up to 141 mV at ff_hot,
because the series channels dumped their charge within a fraction of a ns.
With the ramps, ``signoff sim signoff/dewprobe.toml read`` (2026-12-26,
extracted buffer) gave a shutdown excursion of 44.8 mV at tt and 63.4 mV at
ff_hot, most of it as out_en falls, against -192 mV with the present drive,
and a wake excursion of -234 mV at tt, most of it the bus charged from vss.

It is not in the product. One wake case at tt, run by hand with the benches'
start-up lines and the same 45,400 Newton iterations, took 377 s of analysis
with the new switch against 204 s without it, so every whole-circuit bench
and the model bench would run about 1.85 times longer and CI would go well
past its 30 minutes. The drive needs fewer or cheaper devices, for example a
third decoder output per channel for the shunt, before it can go in.

Model's sleep pull-down held by the bias level
----------------------------------------------

The first model drained Cc and its output to vss through a conductance scaled
by one less the bias level. That level follows bias_en with the 444 ns time
constant of the supply current at tt, so the pull-down still drew about
12 uA from the first stage long after the wake, and the first stage needed
about 22 mV of input to supply it. In the first model run at tt the pad of
case 1 came within 2 mV only 2.12 us after en, against 0.83 us on the
transistors. The pull-down now follows bias_en's own level, as the header and
the first stage's pull-up do in the buffer.

Model's operating point in sleep
--------------------------------

With a 1 nA floor under the second stage's current limits, the limits were
only nanovolts wide in sleep, and ngspice's dynamic gmin stepping failed on
the model's wake deck (the operating point then converged by true gmin
stepping). The floor is now 1 uA, and the deck converges at once.

Model's output at a fast out_en edge
------------------------------------

In ``make model-scan`` the digital bridge closes out_en in 0.3 ns, and the
model's buffer output, which then had no capacitance, stopped ngspice with
"Timestep too small" at the first out_en edge. The output now carries
200 fF, about the bufout wire and the drains of the core.

CI time over the plan's budget
------------------------------

The clean-clone ``.ci/run`` of 2026-12-26 on commit 0a81e27 took 42 minutes on
8 cores, against the 30 minutes that CI aims at. Its benches took 12,870 s of
CPU in all (27 minutes of 8 cores). The whole-circuit benches, with the
sequencer as the kit's transistor netlists at a 0.5 ns step and reltol 1e-4,
took 11,280 s of it (read 3,157 s, wake 2,484 s, model 1,927 s, sleep
1,725 s, scan 1,664 s, active 323 s) and the 30-sample error rows 1,194 s.
The scan bench, one ngspice run, started 7 minutes in, when signoff reached
its row, and ended last. The planted tail fault then reran the model bench
for another 7 minutes. The next clean-clone run, on commit f1e63e8 with
``make plots`` and a model bench run beside it, stopped the scan at signoff's
30-minute time-out after 40 minutes in all, so the scan bench was given a
time-out of 50 minutes of its own, dropped again once the 2 ns step ceiling
below brought its run to 12 minutes.

Three changes were tried. A reltol of 1e-3 took 42 % off each whole-circuit
run but let the sequencer count falsely (False flip-flop edges at ss_cold).
The wake bench now ends 1.66 us after en instead of 2.96 us, the scan's reads
come every 1.85 us instead of 2.2 us, and the own tests and the buffer's
configuration run beside the whole circuit's sign-off. The tail fault's row
reads a bench of the model's block runs alone (about 10 s). The cost of the
scan is in its eight wakes, whose clock edges set the step, so the scan alone
stays near 28 minutes on a loaded machine, and CI stays over its aim.

A fourth change raised the step ceiling of the whole-circuit benches from
0.5 ns to 2 ns, with reltol kept at 1e-4. Run side by side on 8 loaded cores
(``signoff sim`` of 2026-12-26 on commit 128eac3 and on the same commit with
the new ceiling), the read bench gave the same ready times, the same pad
error (0.167 mV at tt, 0.84 mV at ss_cold) and read energies within 0.1 %,
in 401 s against 516 s at tt and 345 s against 486 s at ss_cold; the wake
bench at ss_cold gave wake-ups within 0.1 ns in 211 s against 268 s. Of the
read bench's figures only the selected pin's dip at shutdown, a peak about
1 ns wide, moved: -197 mV against -190 mV at tt and -138 mV against -121 mV
at ss_cold. The sleep deck alone at tt ran in 135 s
against 230 s and gave 6.38 nA against 6.18 nA (3 %, far inside the
1000 nA limit). The active and scan decks were not run with both ceilings;
the sign-off run below gave 0.765 mW and 0.169 mV, the figures of the earlier
runs at 0.5 ns. A ceiling of 5 or 10 ns saved little more, as most steps are
taken at the clock edges, and bypass, abstol 1e-10, vntol 1e-5 and reltol
1e-3 with trtol 0.7 each changed the read deck's 82,000 Newton iterations by
under 5 %.

The clean-clone ``.ci/run`` of 2026-12-26 on commit 11f4d6b, with the 2 ns
ceiling and the tail fault reading the model's block runs alone, took 944 s
(16 minutes) on 8 cores with an empty HOME, within CI's 30 minutes. Its
sign-off benches ran about 6,000 s in all (100 CPU minutes, within the
plan's 150): read 1,277 s, wake 1,093 s, model 894 s, sleep 558 s, active
115 s. The scan bench, one ngspice run of 725 s (12 minutes) on the loaded
machine, is still over the plan's 10 minutes for a single run, and stays on
the pending list.

The buffer re-sized for five corners brought CI back over its aim. The
clean-clone ``.ci/run`` of 2026-12-26 on commit 628c787 took 26.9 minutes
and 194 CPU minutes, and the one on commit 878d192, which adds five slew
runs and one model run of the block decks a corner, 32.4 minutes and 234 CPU
minutes (``/usr/bin/time`` of each run, 8 cores, empty HOME). The scan deck,
the same in both, took 819 s in the first and 1185 s in the second, so
most of the difference is the machine's speed under full load. In the
878d192 run the whole-circuit benches took most of the time (summed run
times: wake 54, read 46, model 32, active 21, scan 20 and sleep 20 minutes),
with the 30-sample error rows at 18 minutes. No row was dropped to meet the
aim.

The whole-circuit decks (wake, read, scan, sleep, active, and through the
wake deck the model bench's two decks) now solve with KLU. The active deck at
tt, run twice side by side from the 878d192 run's deck, took 121 s with KLU
against 167 s with the default solver. Seven more decks of that run with KLU
(wake at tt and ff_hot, read at tt and ss_cold, sleep at ff_hot, active at
sf_cold, scan at tt; seven at a time on 8 cores) took 18 to 43 % less than
the same decks in the CI run, 681 s against 1185 s for the scan, and gave
every printed figure within 0.12 % of it, but for the read bench's shutdown
dip at tt (-199.7 against -195.9 mV, a peak about 1 ns wide). The scan's
eight ready times agree within 9 ps. ``signoff sim`` of 2026-12-26 on the
KLU decks gave the 20 pF wake at ss_cold unchanged (0.868835 us) and
model_wake at tt at -0.743 % against -0.746 %. KLU breaks .noise, which
none of these decks runs. Under KLU every one of these decks reaches its
operating point only through ngspice's dynamic gmin stepping, where the
default solver converges directly. The stepping completed in every run
above and gave the same figures, but a failed stepping would leave the
flip-flops on a transient guess, so the decks say so beside the option.

The clean-clone ``.ci/run`` of 2026-12-26 on commit 0d67e74, with KLU, took
28.2 minutes on 8 cores with an empty HOME, within CI's 30 minutes, and 199
CPU minutes, still over the plan's 150. Its scan bench took 801 s, still over
the plan's 10 minutes for a single run. The read, active, sleep and scan
benches took 31 to 37 % less than in the 878d192 run, the wake bench 9 %
less, and the model bench, whose larger part is the same wake deck on the
transistors, no less. The next clean-clone run, on commit f8b77e9 with the
same benches, took 30.5 minutes and 221 CPU minutes. Both figures stay on
the pending list.

Input pair out of room at sf
----------------------------

The sizing script checked the buffer's headroom at ss only. At sf, 1.62 V,
-40 C with a 1.2 V input the pair's Vds - Vdsat was -8 mV on the schematic
(the script's operating point), the loop gain fell to 31.7 dB and the error
over 30 samples reached -10.14 mV (``signoff sim signoff/dewprobe.toml error
--corner sf_cold`` of 2026-12-26 on commit 3bf8b47, against the 10 mV of the
error row). The pair's drains sit one mirror Vsg below vdd, and through the
balance of the drains one second-stage Vsg and the header's drop below it.
With the mirror at a gm/ID of 7.8 that Vsg was 0.93 V at sf and -40 C, while
the fast pair's sources sit high at a 1.2 V input.

A wider mirror alone moved nothing, because the second stage sets the first
stage's output in the closed loop. Three changes together gave the room. The
mirror now runs at a gm/ID of 10.5 (69/1.85 um), which takes about 70 mV off
its Vsg at sf; the second stage follows it through the balance, and with the
sink at half its old current (below) the header drops 9 mV instead of 22 mV.
The tail, reference and sink units moved from 5/1 um to 11.5/0.5 um, near
weak inversion, so the tail's Vdsat fell from 73 to 46 mV and the pair could
take a larger Vgs (0.62 V at ss, -40 C, a 0.7 V input). The headroom check now
runs at tt, ss, ff, sf and fs, -40 and 100 C, and stops the script below
50 mV. ``make sizing`` gives 82 mV for the pair at sf, -40 C and 79 mV for the
tail at fs, -40 C, and the error at sf_cold over 30 samples is -4.45 to
4.27 mV (``signoff sim`` of 2026-12-26 on commit 5311e75, extracted buffer).

A larger mirror costs its pole, and a pair held at the old offset sigma kept
a long gate on the bus. The script's offset target went from 1.06 to 1.3 mV,
3.9 mV at three sigma against the plan's 4.7 mV for mismatch. The pair then
shrank from 95.6 to 65.6 um2 each and the loop model's margin rose from 66.0 to
70.2 deg at the same currents.

Sink at its class-A rest current
--------------------------------

After the class-AB sink went in, the sink still rested at the 345 uA that a
class-A sink needs for the falling slew, so 425 uA of a settled read were
drawn at tt and the active bench gave 0.765 mW, with 0.849 mW at ff_hot and
0.839 mW at tt with the bias 10 % high (``signoff sim`` of 2026-12-26 on
commit c20f7d0, extracted buffer). The sizing script now rests the sink at
the falling edge's current over a boost of 2 (175 uA) and couples the sink
gate to the first stage with a ratio of 0.45 to 0.5, so CB carries the
peaks. The active bench gives 0.462 mW at tt, 0.516 mW at ff_hot and
0.507 mW at tt with the bias 10 % high, and the falling slew at 20 pF is
11.95 V/us or more at every corner (``signoff sim`` of 2026-12-26 on commit
5311e75, extracted buffer).

Sink gate still settling at out_en
----------------------------------

With CB coupling the first stage onto the sink gate, RB charges the gate
against CB and the gate's own capacitance, and the loop multiplies CB by
about 1 + gm6/gm5 while the sink's current builds up, because the first
stage must move by gm6/gm5 per volt on the gate. The supply current in the
last clock cycle before out_en was 78.6 % (ss_cold) to 93.4 % (ff_hot) of
the settled read's (active bench, commit c20f7d0). A shorter RB (30 ns
against the 80 ns of the design, coupling ratio 0.4) settled a core run to
97.2 % at ss_hot 550 ns after bias_en, but its class-AB lift then died
within the falling edge, and the falling slew at ff_hot came to 10.0 V/us
(schematic, exploration decks of 2026-12-26). The gate's time constant and
the falling slew pull against each other, so the buffer now has a start-up
window: MFAST shorts RB from the wake until CX, charged to vdd in sleep, has
been discharged through the threshold of an inverter pair by MDIS, a device
on nbias. RB itself stays at 80 ns.

The window took three tries to time across the corners. The core start-up
bench (``benches/startup.sp``, its row startup_bias_settled) gave these:

* MDIS as a 0.5/0.5 um device with MFAST's gate on the ramp itself: 96.45 %
  at ss_cold on the extracted buffer, and 98.2 % at sf_cold on the schematic
  with the settled window moved 1.2 us later. The narrow device took about
  three times its share of the unit's current at sf, and MFAST's turn-off
  level, ngate plus its threshold, sits 0.3 V below vdd at ss_cold and
  1.0 V at ff_hot, so the window ended at 350 ns at sf_cold, before the loop
  had settled.
* MDIS as one whole unit into 1.2 to 1.5 pF, an inverter pair of standard
  devices driving MFAST rail to rail: 99.2 to 99.4 % on the schematic but
  94.98 (sf_cold) to 98.34 % extracted, and 95.63 to 97.93 % with a wider
  first PMOS. The pfet_01v8 at ss, -40 C moved the first inverter's
  threshold down to 0.45 V, so the window ended 30 ns before out_en there,
  and 8.1 fF between the fastg and ngate trunks of the layout stepped ngate
  down by 3.4 mV as the window closed.
* The same with the first inverter of low-threshold devices (1/1 and
  0.42/1 um), a 0.42/2 um pull-down that lets MFAST's gate fall over about
  20 ns, CX at 1.16 pF, and the window's trunks moved to the far end of the
  spine: 99.31 to 99.61 % at the five corners on the extracted buffer, the
  window closing 333 (ff_hot) to 467 ns (ss_cold) after bias_en and ngate
  within 0.33 mV of nbias at out_en (``signoff sim`` of 2026-12-26 on
  commit afc46a2). This is the design now.

The planted fault ``tests/faults/buffer_window_short.patch`` draws CX at a
tenth of its area, and the core bench then gives 78.0 % (ss_cold) to 98.4 %
(ff_hot) on the schematic. The sleep current at ff_hot rose from 347 to
358 nA with the window's devices.

Nulling zero held above the second pole
---------------------------------------

The sizing script kept the nulling zero at or above the second pole with
20 pF, a rule brought in with the level gm1 (Rz - 1/gm2) to hold the gain
margin. With the new sizes this held Rz near 2.6 kOhm, and the extracted
loop gave 57.2 to 59.0 deg at ff_hot with 20 pF, while the model's margin and
the loop bench's both rose with Rz up to the level's bound: at ff_hot on the
schematic 59.8 deg at 54.4 um of RZ, 62.8 deg at 64 um and 64.3 deg at 70 um,
with the gain margin at 13.0 and 13.7 dB (exploration decks of 2026-12-26).
The script now drops the zero rule, sweeps Rz in half steps of 1/gm2 and
keeps the level within 1.6. The extracted buffer gives 63.9 deg at ff_hot
with 20 pF and a gain margin of 12.5 dB at ss_cold with 5 pF (``signoff run
signoff/dewprobe_buffer.toml`` and ``signoff sim signoff/dewprobe.toml
loop`` of 2026-12-26 on commit 5311e75).

Model's wake comparison could not fail
--------------------------------------

The model's wake-up was compared with the transistors' over the whole wake,
most of it sequencer cycles that both share, so its 15 % band was about
125 ns. After out_en the old model was -62 to +41 % off. It drained its
output to vss in sleep, had no bias creep and took its sink from a 10 pF
fall. The intervals bench (``benches/model_intervals.tcl``) now compares
the analog intervals, bias_en to bufout and out_en to the pad, in the wake
bench's three cases at every corner and at 5, 10 and 20 pF. On the first
cut of the new model, built on the buffer before its re-sizing, the bufout
row was met everywhere and the pad row at 5 of 15 points. Along the way the
fit met these faults, each fixed: the measured slope already held the first
stage's lag, so a creep term counted it twice; an unused force source's
1 TOhm set the model pad's level, so its 0.7 V wake started from 1.2 V; a
per-parameter secant diverged and a joint Broyden step found two solutions,
so the fit is Levenberg-Marquardt; a model run stalled at sf_cold on an
extrapolated coupling, so every model run has a time limit.

Start-up window cut short by a loaded bias pin
----------------------------------------------

The start-up window ends when MDIS, a device on nbias, has discharged CX
through an inverter's threshold. With 10 pF on the ibias pin, which rises to
vdd in sleep, the pin's charge surges onto nbias through MSW at bias_en, MDIS
empties CX within tens of nanoseconds, and MFAST lets go of ngate long
before the loop has settled. The start-up deck with 10 pF on ibias at tt
(extracted buffer, ``signoff sim`` of 2026-12-26 on commit 2efecdf) gave
nbias 165 mV above its settled level at its peak, CX through 0.9 V 23 ns
after bias_en, ngate 27.8 mV high at out_en and 167.5 % of the settled
supply current over the 50 ns before out_en. The design review's runs gave 144 to
154 % at ss_cold, ff_hot and sf_cold. The wake-up time itself moved by 15 ns
at tt (0.8485 against 0.8335 us, rows wake_ibias_pad and wake_up in the
clean-clone CI run on commit 628c787), and the settled-bias rows passed, because they
bound the supply current from below only. A window timed by a bias unit
follows every error of the bias, so the fix is to time it from the
sequencer's clock. That is not in yet, and the case stands in
signoff/pending (startup_window_loaded_pin, startup_rows_one_sided).

Model of the re-sized buffer
----------------------------

On the re-sized buffer the first cut's model gave pad errors up to +177 %
(sf_cold, 20 pF), because it fitted a bias creep and a starved tail that the
start-up window removed. The model now charges nbias along a logistic, ties
the sink's gate to it during the window, steps the gate by MFAST's charge as
the window ends and lets RB and CB drive it after that; the first stage's
finite gain replaces the creep. Its block runs give the rest current, the
bias time constant, the window and the gate's step directly, and the fit
takes the rest against 12 figures, the class-AB coupling from a 20 pF fall
among them. The trapezoidal rule made the model's state nodes ring, so the
model decks integrate with Gear's rule. The bufout row is met at all 15
points (-14.4 % at ss_cold is the worst), model_wake and model_wake_corners
at -1.7 to +1.3 %, and the tail fault still gives 7.70 V/us at tt (``signoff
sim`` of 2026-12-26 on commit 771e9cd, extracted buffer).

The pad row is met at 3 of 15 points after three attempts:

* the structural model fitted to the first cut's figures, the source's
  overdrive fixed at 0.3 V: +86 to +95 % at tt with 5 pF, +10 to +25 % with
  10 pF. The model's pad rings again, or humps above the band 10 to 30 ns
  after out_en (3.2 mV against the transistors' 1.7 mV at 5 pF in case 1).
* the overdrive fitted, and the pad's time-weighted settling after each
  empty-pad connection among the figures: +61.3 % (tt, 5 pF), -28.1 %
  (ss_cold, 10 pF), +28.3 % (ff_hot, 5 pF), -20.8 % (sf_cold, 5 pF). At
  5 pF the transistors settle on the first ring, so a hump that differs by
  under a millivolt moves the last exit from the band by half; at ss_cold
  and sf_cold the transistors keep a slow tail after large edges (a -19 mV
  undershoot recovering over about 50 ns at ss_cold in case 3, against the
  model's -2 mV), and the block runs hold no falling pad edge.
* the block runs' own 2 mV settling times as fit figures: +46.5 to +50.8 %
  at tt with 5 pF, -35.7 to +28.1 % at ss_cold, and the bufout row fell to
  -25.9 % at ss_cold, because those figures jump whenever a ring grazes the
  band and the fit stalled. It was reverted to the second attempt.

The row stands in signoff/pending with these figures. A block run with a
falling pad edge and a 5 pF connection among the fit figures are the next
steps; each adds CPU time to a bench that already takes 43 to 57 s a run.

The clean-clone ``.ci/run`` of 2026-12-26 on commit 628c787, with the fifth
corner and the rows of the review of the drawn buffer, took 26.9 minutes on
8 cores with an empty HOME and 194 CPU minutes (``/usr/bin/time`` of the
run), against the plan's 150. The fifth corner adds a quarter to every
cornered bench; the model intervals bench (15 runs of 43 to 57 s), the
20 pF wake at every corner (about 180 s a run) and the active bench at every
corner and with the bias 10 % high add the rest. The scan bench's single run
took 819 s. Both stay in signoff/pending; no row was dropped to meet them.

Quiet read: series gates that started late
------------------------------------------

The decoder first passed its soft rails to the selected channel through one
device each, a PMOS from on_hi to on and an NMOS from on_lo to on_b. on then
followed on_hi only above the PMOS threshold and on_b followed on_lo only
below vdd less the NMOS threshold, so at ss_cold the series gates began to
move 190 to 260 ns after chan_en and the input closed after out_en (0.08 fC of
the read's charge drawn before out_en). Each channel now has a full
transmission gate on each rail. Exploratory core runs on copies of the cells
(not committed), 2026-12-26.

Quiet read: ramp spread over the corners
----------------------------------------

The rails were first charged by two stacked standard-threshold PMOS of
0.42/15 um. The series gates' ramp then took 167 ns at tt (10 to 90 %) and
five times longer at ss_cold, because the device's overdrive at 1.62 V and
-40 C is a few hundred millivolts. Low-threshold devices of the same size
brought the 10 to 90 % ramp to 70 to 242 ns over the crossings of the decoder
bench (``signoff sim`` on commit 1a2ab02), but hot devices are slow ones, and
at ss_hot the series gates reached 90 % of their swing 380 ns after chan_en.
A mid-range input, which the transmission gate passes only near the end of
both ramps, then closed after out_en: the model bench's intervals found
bufout still moving at out_en at ss_cold, ss_hot and sf_cold, so the bufout
interval had no figure there. The rails now take their currents from the
ibias pin, which sits at the gate voltage of the buffer's bias reference,
through mirrors switched by chan_en, so the ramp follows the bias current and
moves only with the supply. With about 0.3 and 0.4 uA (commit d533151) the
transistors' bufout settled in time everywhere but at ss_cold with a 0.7 V
input, where the NMOS half carries the input and its gate reached the top of
its ramp last (bufout 41 mV off at 5 ns before out_en). Twice the on_hi
current settled that case but left the model's bufout 4.6 mV off with a
1.2 V input and made the on ramp 40 ns at the fastest crossing, and 1.5 times
both currents moved the selected pin by -37.8 mV at sf_cold. The shunt now opens one cycle
earlier (PRECHARGE_CYCLES = 5), on_hi carries about 0.4 uA, and the ramps take
62 to 99 ns (10 to 90 %) and 92 to 157 ns to the end of both over the decoder
bench's crossings at ss_cold and ff_hot; bufout settles within the bench's
band at ss_cold, ss_hot and sf_cold (model bench's intervals at 10 pF, -4.6,
-2.8 and -2.3 %), the pin moves by at most -32.3 mV (sf_cold, 1.2 V) and a read
draws at most 83 fC (ss_cold, 1.2 V), up from 75 fC, because the precharge
now ends before the buffer at ss_cold follows. ``signoff sim`` runs on the
working tree after commit d533151, 2026-12-26.

Quiet read: hard opening of the series gates
--------------------------------------------

With the rails returned by L = 0.5 um devices the series gates opened within
about 1 ns, and their channel charge kicked the pin by +75 mV at tt in the
cycle before the shunt closes. The rails are now returned by a 0.42/8 um NMOS
and a 0.42/2 um PMOS (10 to 25 ns), which brought the shutdown excursion to
8 to 24 mV over the corners. Exploratory core runs, 2026-12-26.

Quiet read: precharge level off its ratio
-----------------------------------------

The first divider had 56 and 63 kOhm and a 2/0.5 um PMOS header, whose
on-resistance pulled the level to 0.49 of vdd (0.89 V at tt instead of
0.955 V). With about 118 kOhm a side and a 4/1 um header the level follows
the resistor ratio, which is now set at 0.505 so that the largest step left
at 1.62 V (1.2 V input) and at 1.98 V (0.7 V input) are about equal. The bus
seen by the input is 197 fF at tt with the buffer following (AC run on the
core, 89 fF of it wire, switches and precharge, 108 fF the buffer's input),
so that step sets the read's charge at 70 to 76 fC at the corners.

Quiet read: output switch's PMOS closed hard
--------------------------------------------

gate_p was first driven from gate_n through the original fast inverter, so
the PMOS half of the output switch closed within a few nanoseconds however
slowly gate_n ramped, and the pad's charge drove bufout: -38.5 mV on the
selected pin at sf_cold with the pad from vss and a 1.2 V input. gate_p now
has its own weak stage from out_en (0.42/6 um NMOS to close, 2/2 um PMOS to
open), which gave -26.4 mV there. Exploratory core runs, 2026-12-26.

Quiet read: slow tail of the pad at sf_cold
-------------------------------------------

With gate_n pulled up by a 0.42/4 um PMOS, the output switch's NMOS, which
carries a 0.7 V pad, was still closing when the pad came near its final
value at sf (slow PMOS) and -40 C: the pad fell from 1.62 V to within 40 mV
in 65 ns and then crept the last 40 mV over 90 ns, and the wake-up time went
from 0.837 to 0.950 us, 5 % inside the 1.0 us of the row wake_up_1us
(``signoff sim`` of the wake bench at sf_cold on commit 1a2ab02). With M5 at
0.42/2 um the wake-up at sf_cold is 0.894 us, and the pin's excursion while
the pad connects stayed within 27 mV at the corners run.

Quiet read: precharge switches kicked the bus
---------------------------------------------

The divider's middle first sat on the bus itself. When pre_en fell, the
charge left on the switched ends (the header's drain near vdd, the footer's
near vss, and the resistors' own capacitance) shared with the bus and lifted
it by 48 mV within 3 ns at ff_hot, and the waking buffer added 30 mV more
before chan_en. A 0.95 V input then pulled the bus down by 130 mV as it
closed, the class-AB sink's gate was still recovering at out_en, and the
startup bench (driven in the sequencer's order) gave 97.3 % of the settled
supply current at ff_hot against 98 %. A transmission gate between the
divider's middle and the bus now opens with the divider: 98.2 % at ff_hot,
99.4 % at tt and above 100 % at the slow corners. The kick had lifted the bus
for 1.2 V inputs, so without it a read at ss_cold with a 1.2 V input draws
97 fC, 3 % inside the limit; a higher divider ratio (0.53) brought that to
93 fC but the startup figure at ff_hot to 97.6 %, and a diode at the
divider's foot, which held the level near 0.95 V at every corner, gave
96.3 % there. Neither went in. ``signoff sim`` runs of the startup and quiet
benches on the working tree after commit b0bc8f6, 2026-12-26.


Model's 20 pF fall at ff_hot
----------------------------

After the precharge's transmission gate went in, the model bench's fit at
ff_hot settled with the 20 pF fall 32.1 % slower than the transistors'
(row model_slew_fall, clean-clone CI run on commit fd58d2c), while the wake's
onset and slope, which the same coupling parameters follow, were met. A
smaller start for c_out gave the same miss (-33.9 %). The fit now weighs the
20 pF fall five times more (tolerance 0.2 % instead of 1 %): -3.8 % at
ff_hot, -0.2 % at tt and +1.3 % at ss_cold (``signoff sim`` of the model
bench on the working tree after commit fd58d2c, 2026-12-26).


Model fit at ff_hot decided by rounding
---------------------------------------

The model bench, unchanged since commit 9da3aa7, gave the 20 pF fall at
ff_hot -3.75 % off the transistors' in the CI run of 9da3aa7 and -18.85 % in
the runs of 2026-12-27 (row model_slew_fall, clean-clone CI run on commit
8029055, and ``signoff sim`` of the model bench at ff_hot on a checkout of
9da3aa7). Every figure of the 8029055 run but the model rows at ff_hot
equals the run of 9da3aa7.
The fit at ff_hot does not converge. It stops at its 60-run limit with every
figure 9 to 94 tolerances off, so where it stops follows the last digits of
the block figures. Run alone on block figures from runs without signoff's
start-up settings, and with its goals moved by 1e-7 to 1e-5 of their values,
it ended between -7.9 and -22.7 %. A fresh Jacobian at every stall
that still gained 1 %, within 400 runs, made the fit converge, and the fall
came within 2.1 % at every corner and every such shift. At ff_hot, though,
it converged with c_out at 85 pF, and the model's wake-up then missed by
+29.6 % (model_wake_corners) while model_intervals found bufout never
settled. That change was taken out.

Cause: the block runs measured tau_gate at ff_hot as 1.2 ns against 143 to 210
ns elsewhere. The sink run's search for the window's end took the steepest
fall over the whole run, and since the decoder's rail mirrors join the ibias
pin at chan_en (commit fd58d2c), chan_en dips the sink by 2.1 to 3.4 % (the
sink runs of the CI run on 8bd4fea), 400 ns after bias_en. At every corner
that step was taken for the window's end (window 399 to 407 ns at all five),
and at ff_hot it comes back within 2 ns, so the model's sink lost its class-AB
drive almost at once and the fit could only reach the 20 pF fall with the
coupling at 240 per volt and c_out at 85 pF. The -32.1 % of the entry above
came with the same commit, probably from the same fault (not rerun).

Fix: the sink run holds shunt_off and chan_en until 1.2 us, prints that time,
and the search ends there. The window now ends 313 (ff_hot) to 387 ns
(ss_cold) after bias_en, with a step of 1.8 to 3.2 % and tau_gate of 176.5 to
248.5 ns. c_out is no longer fitted: with the new window it fell to 0.12 fF or
less at tt, ss_cold and sf_cold, where the fit loses its grip on it, and the
fit stalled there 10 to 21 tolerances off; at ff_hot it went to 2.3 pF. It is
held at 0.45 pF, the drawn output node's own capacitance (buffer asleep, Cc
taken out, 0.40 to 0.46 pF from 10 to 100 MHz at tt, ss_cold and ff_hot). The
fit then ends with every figure within 6 tolerances at every corner (sum of
squares 8 to 56), the 20 pF fall within 0.06 %, and with its goals moved by
1e-6 or 1e-5 it ends at the same sums (ff_hot 56.4 to 56.7, in 49 to 60 runs).
(Fit runs on block figures from the netlists of the run of d481972 with the
new sink run, 2026-12-27; the model and model_intervals figures are in the
model's description.)
