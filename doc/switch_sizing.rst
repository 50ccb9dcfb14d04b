Switch sizing
=============

The signal path of dewprobe passes five switch-side cells: eight input
T-switches on a shared bus, the channel decoder that drives them, the bus
precharge, the output switch between the buffer and the pad, and the pad
resistor with its secondary clamp. This note gives their sizes and the sweeps
that set them. Every figure below comes from the schematic netlists with their
estimated wire loads; no layout exists for these cells.

Input T-switch
--------------

Each channel is a series-shunt-series switch. An input-side transmission gate
runs from the input to a middle node, a shunt NMOS pulls that node to vss while
the channel is open, and a bus-side gate joins it to the bus. When a channel is
open, both of its series gates see the full input or bus voltage against a
grounded middle node, so no signal reaches the bus except through two open
gates in series with a short to ground between them.

The shunt has a gate of its own, so the decoder drives it a clock cycle apart
from the series gates. In a read the shunt turns off a clock cycle before the
series gates start to close, and it turns on again a clock cycle after they
have opened. The selected input is therefore never pulled towards vss through
a series gate that is still partly on.

======  =========  ===========================================================
Port    Direction  Function
======  =========  ===========================================================
in      inout      monitored input
bus     inout      shared bus to the buffer
on      input      series NMOS gates (M1, M4), high when the switch is closed
on_b    input      series PMOS gates (M2, M5), low when the switch is closed
shunt   input      shunt NMOS gate (M3), high when the shunt is on
vdd     inout      supply and PMOS wells
vss     inout      ground
======  =========  ===========================================================

The series devices are low-threshold, because at ss, 1.62 V and -40 C a gate
of standard devices has a dead band around 0.95 V where both halves are nearly
off. The PMOS wells sit on vdd rather than on the signal side. A well tied to an
input would hang its well-to-substrate junction on that input (the kit's
transistor models carry no well junction, so the simulations here would not
even show that leakage), and it would couple the input into the middle node
through the drain junction. The sweep shows that the vdd-well gate still keeps
Ron under half of the 50 kOhm limit at the worst corner.

============  =================  =====  ======  ==========================================
Device        Model              W um   L um    Reason
============  =================  =====  ======  ==========================================
M1, M4        nfet_01v8_lvt      1      1       off leakage 37 pA at ff_hot with 1.2 V across
M2, M5        pfet_01v8_lvt      4      0.35    carries mid-range and the top of the range at ss_cold
M3 (shunt)    nfet_01v8          1      0.5     standard device, 16 pA lost by a closed channel
============  =================  =====  ======  ==========================================

The length of M1 and M4 is the main trade. An exploratory device run at
ff_hot gave 53 pA for 1/0.5 um, too close to the 60 pA that each off NMOS may
leak, so the length was doubled. Ron stays low all the same because the PMOS
carries the middle of the range.

Ron against input, from ``make switch-sweep`` of 2026-12-26 (plain ngspice,
schematic, corner models as signoff loads them, gmin lowered to 1e-15 S so
that gmin's 1 pA a volt does not mask the leakage figures):

=========  ======  =======  ======  ======
Input V    tt      ss_cold  ss_hot  ff_hot
=========  ======  =======  ======  ======
0.70       11.0    24.4     15.7    7.4   
0.75       10.0    27.6     13.9    6.9   
0.80       9.1     27.9     12.4    6.5   
0.85       8.2     23.6     11.1    6.1   
0.90       7.5     17.6     10.0    5.7   
0.95       6.9     12.9     9.0     5.4   
1.00       6.3     9.8      8.2     5.1   
1.05       5.9     7.9      7.4     4.9   
1.10       5.4     6.6      6.7     4.6   
1.15       5.0     5.7      6.1     4.4   
1.20       4.6     5.0      5.6     4.2   
=========  ======  =======  ======  ======

All values are in kOhm, for the whole T-switch from input to bus. The worst
case is 27.9 kOhm at 0.80 V, ss_cold, against the 50 kOhm limit. The bus-side
PMOS is 0.45 um long against the input side's 0.35 um, because seven of them
sit open on the bus and leaked 166 pA each at fs, 1.62 V, 100 C at 0.35 um. In an
exploratory transient with a behavioural stand-in for the buffer and 240 fF for
its input pair, the bus came within 1 mV of a 0.95 V input 33 ns (tt) and
37 ns (ss_cold) after chan_en.

Leakage from the same run, with 1.2 V across:

===================================  ========  ========  ======
Figure (pA)                           ss_hot    ff_hot    Limit
===================================  ========  ========  ======
Off series NMOS, input side           10.1      36.8      60
Off series NMOS, bus side             10.1      36.8      60
Open switch, into its input           11.5      37.9
Open switch, drawn from the bus       11.2      37.9
Closed switch, shunt and junctions    9.6       15.9      100
===================================  ========  ========  ======

At tt every figure is below 1 pA, and at ss_cold below 0.1 pA.

Decoder
-------

The decoder is three select inverters and, for each channel, a NAND4 of
shunt_off and the three select lines. The NAND4 output is the channel's shunt
gate, so shunt_off low keeps every shunt on, and shunt_off high turns off the
shunt of the selected channel only. shunt_off sits at the bottom of each NMOS
stack. The same output hands the selected channel's series gates to two
shared rails through full transmission gates, on to on_hi and on_b to on_lo,
while every other channel holds on low and on_b high.

chan_en moves the rails. When it rises, on_hi is charged and on_lo discharged
by currents of about 0.4 uA each, mirrored from the ibias pin, which sits at
the gate voltage of the buffer's bias reference, so on rises and on_b falls
slowly and the selected input closes softly, drawing the bus's remaining
charge as a small current. Because the currents follow the bias and not the
process, the ramp takes about the same time at every corner and moves only
with the supply. When chan_en falls, an NMOS and a PMOS return the rails
quickly, a clock cycle before shunt_off turns the shunt on again. In sleep
the mirrors' switches are off, so nothing flows while the ibias pin sits at
vdd. The decoder testbench measures both edges, with a copy of the buffer's
bias input on its ibias pin.

==============  =========  =========================================================
Port            Direction  Function
==============  =========  =========================================================
chan_en         input      closes the selected channel's series gates softly
shunt_off       input      with sel0 to sel2, turns off the selected channel's shunt
sel0..sel2      input      channel number
ibias           input      the bias pin, gate voltage of the buffer's bias reference
on0..on7        output     series NMOS gates of each T-switch
on_b0..on_b7    output     series PMOS gates of each T-switch
shunt0..shunt7  output     shunt gate of each T-switch, low for the selected channel
vdd, vss        inout      supply and ground
==============  =========  =========================================================

Every device outside the rails and their mirrors is 0.5 um long. In sleep, with chan_en and
shunt_off low, the decoder draws about 0.4 nA at ff, 1.98 V, 100 C (an
exploratory operating point on the schematic over all eight select codes,
gmin lowered to 1e-15 S), far inside its 30 nA share of the sleep budget. The
schematic is typed out by ``xschem/dewprobe_decoder.tcl``.

Bus precharge
-------------

The precharge holds the bus near half the supply while the bias starts, so
the selected input later supplies only the difference. It is a divider of two
res_high_po_0p35 resistors (107 and 109 um long) between a PMOS header
(pfet_01v8, 4/1 um) and an NMOS footer (nfet_01v8, 1/1 um), whose middle
reaches the bus through a transmission gate (nfet_01v8 1/0.5 um, pfet_01v8
2/0.5 um). pre_en switches both ends and the gate through a small inverter,
so the divider draws nothing in sleep or during a read, and the charge left
on the switched ends when it opens stays off the bus.

======  =========  ================================================
Port    Direction  Function
======  =========  ================================================
bus     inout      shared bus
pre_en  input      high to hold the bus near half the supply
vdd     inout      supply
vss     inout      ground
======  =========  ================================================

Output switch and pad resistor
------------------------------

The output switch is a low-threshold transmission gate (NMOS 150/0.15 um,
PMOS 300/0.35 um, 5 um fingers) with its own driver for out_en: an input
inverter, then a weak inverter for each gate. gate_p is driven from out_en
itself rather than from gate_n, so the two gates ramp side by side. The
drivers are weak on purpose, so the pad's charge reaches bufout as a current
that the buffer holds. The PMOS well sits on vdd because either side of the
switch can be a volt above the other while it is open (a pad preset at vdd, a
buffer still waking), and a well tied to one side would then be
forward-biased.

The pad resistor R_s is res_generic_po, 4 um wide and 27 um long. The kit's
sheet resistance moves from 42 to 56 Ohm per square between res low and res
high, and R_s also rises by about 13 % from -40 to 100 C. R_s was first
10.8 um long (108 Ohm at res low and -40 C, the switch and R_s under 250 Ohm
at ss_cold). It was lengthened because the buffer's phase margin with 20 pF
on the pad is set by how well R_s isolates the pad above the loop's crossing
(see the design failures). R_s now stays above 250 Ohm at res low and -40 C,
the switch alone stays under 120 Ohm and the switch with R_s under 500 Ohm,
a pad time constant of 10 ns at 20 pF.
The clamp is a gate-grounded nfet_01v8 and a gate-to-vdd pfet_01v8, each
4/0.18 um in two fingers that share one drain on the node.

Results of ``make switch-sweep``, resistance from the buffer output to the pad
over 0.7 to 1.2 V:

==================  =========  ======  ====================
Corner              Switch     R_s     Switch and R_s, worst
==================  =========  ======  ====================
tt                  27.4       330.0   357.3
ss_cold             83.6       361.3   444.9
ss_hot              45.2       409.4   454.6
ff_hot              15.3       306.6   321.9
==================  =========  ======  ====================

Values are in Ohm, from ``make switch-sweep`` of 2026-12-26 on the
schematics, the switch column is its largest value over the input range, and
the limits are 120 Ohm for the switch, 250 Ohm at least for R_s and 500 Ohm
for the last column.

Crossings
---------

The sweep also runs three crossings of the specification's ranges that none of
the four corners covers:

================  ===========================  ==========================================
Crossing          Models                        Result
================  ===========================  ==========================================
ss_cold_res_low   ss, 1.62 V, -40 C, res low   R_s 273.6 Ohm, switch and R_s 357.2 Ohm
ff_cold_res_low   ff, 1.98 V, -40 C, res low   R_s 270.6 Ohm, the lowest R_s seen
ff_hot_low_vdd    ff, 1.62 V, 100 C, res low   open switch 82.7 pA into its input
================  ===========================  ==========================================

At ff_hot_low_vdd the off PMOS of an open switch has only 0.42 V of gate drive
beyond its source, so it leaks as much as the NMOS. The leakage testbench at
that crossing (``signoff sim signoff/dewprobe.toml leak --corner ff_hot --at
vdd=1.62``, run of 2026-12-26) gives 331 pA into the selected input, within
the 1 nA limit but the highest figure of all the runs. A longer PMOS would
lower it at the cost of Ron at ss_cold, which the 0.5 um bin of
pfet_01v8_lvt raises sharply.

Testbenches
-----------

``benches/leak.sp`` selects channel 5 with the buffer awake and then puts the
core to sleep, with in5 and the other seven inputs each at 0.7 or 1.2 V through
10 kOhm, and prints the largest current magnitude into any input. It holds
pre_en low and ties shunt_off to chan_en, so the selected shunt is off
whenever the series gates are on. It checks the decoded state and the buffer
output before it reads a current, because a failed operating point would
otherwise pass unnoticed. ``benches/isolation.sp`` holds
channel 5 at 0.95 V and drives 1 Vpp at 10 MHz onto in4. Besides the wire loads
in the cells, it adds an estimated 0.1 fF from in4 to the bus, because the
devices alone isolate by more than 140 dB (the bench prints that figure too)
and the wiring sets the real one.

Results from ``signoff sim signoff/dewprobe.toml BENCH --corner CORNER`` of
2026-12-26, with the switch cells, decoder and precharge as schematics, the
buffer extracted, and default gmin:

==========================  ======  =======  ======  ======  ======
Figure                      tt      ss_cold  ss_hot  ff_hot  Limit
==========================  ======  =======  ======  ======  ======
ileak_pa                    13.0    11.8     101.7   295.5   1000
iso_db (stretch)            80.3    78.2     79.9    80.6    60
==========================  ======  =======  ======  ======  ======

The worst input at ff_hot is the selected one at 1.2 V, which collects the
leakage of the seven open bus-side switches, the precharge and its own shunt.
