Buffer layout
=============

The buffer core (dewprobe_buffer) is drawn by one Magic Tcl script,
``layout/dewprobe_buffer.tcl``. It reads every device size from the table at
the top of ``sizing/buffer_sizes.txt``, places the kit's own devices through
Magic's sky130 device generator, and wires them with plain rectangles and vias.
``make layout`` runs it and writes ``build/layout/dewprobe_buffer.gds``, which
is never committed. Nothing in the script is a typed-in size, so a new sizing
run is drawn by running ``make layout`` again.

.. figure:: dewprobe_buffer_layout.png

   The buffer as drawn from the sizes of the current table (``make
   layout-png``, which writes this plot with KLayout from the GDS). The
   transistor rows are on the right, the metal3 trunks in the middle, and the
   capacitors and resistors on the left.

Floorplan
---------

The transistors stand in one column of rows, each row in its own tap ring.
Left of the column runs a spine of vertical metal3 trunks, one per net, and
left of the spine sit the MIM capacitors and the two resistors. From the
bottom, the rows are:

=================  ===========================================  ==========================
Row                Devices, left to right                       Ring
=================  ===========================================  ==========================
small nMOS         MSW, MFAST, MOFF, MBUS, MINN, MI1N, MI2N,    p taps on vss
                   MDIS
tail               dummy, MTAIL, MREF, MTAIL, dummy             p taps on vss
input pair         dummy, M1, M2, M2, M1, dummy                 p taps on vss
mirror load        dummy, M3 M4 M4 M3 in one diffusion, dummy   n taps on vdd, in nwell
small pMOS         MUP, MINP, MPRE, MI1P, MI2P                  n taps on vdd, in nwell
second stage       M5                                           n taps on vdd, in nwell
header             MHEAD                                        n taps on vdd, in nwell
sink (2 rows)      dummy, MSINK units, dummy                    p taps on vss
=================  ===========================================  ==========================

CC sits beside the second stage, with RZ on its left, so the Miller loop from
first through RZ and CC to out stays short. CZ, the capacitor across RZ, sits
just above CC, its bottom plate (miller) dropping straight into CC's top
plate. CB and RB sit below CC, then CX, the start-up window's capacitor
(fast to vss), and the bus capacitor CIN (inp to vss) at the bottom of that
column. CZ and CIN are drawn only when the sizing table lists them.

The input pair is a common-centroid ABBA row. Each of M1 and M2 is split into
two halves of nf/2 fingers, the two M1 halves at the ends and the two M2
halves in the middle, so a gradient across the row moves both devices alike.
The right-hand halves are mirror images of the left-hand ones. A one-finger
dummy at each end, with gate, source and drain on vss, gives the outer
halves the same poly surroundings as the inner ones. The script stops when
the pair's finger count is odd.

The mirror load is one diffusion of 2 nf fingers in the order M3 M4 M4 M3,
repeated for larger nf. The shared contacts alternate between vdd and the
drains, so M3's drains (mirror) and M4's drains (first) take turns and both
devices see the same diffusion. A one-finger dummy on vdd closes each end.

The tail row holds the reference in the middle of the tail units, all on one
nbias gate line, so MREF and MTAIL share one unit size and one row (the script
stops if MREF and MTAIL differ in W or L). The sink units are laid out in rows
of at most 18, each row with a dummy at both ends and its own ngate line. The
dummies draw no current and are dropped by LVS.

Wiring
------

Every row is wired the same way. The devices are drawn with their poly
contacts at the bottom only, so each source and drain strip runs up on metal1
to a horizontal metal2 line of its net above the row, and each gate runs down
on metal1 to a metal2 line below the row. The lines run left, over the ring,
to their trunk on the spine, where a via2 joins them. The start-up window's
nets (fast, fastb, fastg), which swing rail to rail, have their trunks at the
far end of the spine with the other logic nets, because the trunk of fastg
beside ngate's put 8.1 fF between them and stepped ngate by 3.4 mV as the
window closed. The capacitors and
resistors reach the spine on metal4 lines, which pass over the other trunks
to their own. Port labels (inp, inn, out, ibias, bias_en, vdd, vss) sit on the
metal3 trunks in the top cell.

Each row's ring is a tap diffusion with a contact run, local interconnect and
a metal1 ring, tied to the vss or vdd trunk. The rings also keep every
diffusion within the 15 um that the latch-up rule allows to the nearest
tap, which Magic's full rules check on this cell alone.

CC is drawn as one cap_mim_m3_1 of its full side (34.5 um in the current
table). The device generator's dialog holds a side to 30 um, a check that the
script does not call when it builds the cell, and both DRC decks pass the
larger plate. Magic's extraction adds about 0.09 fF/um2 between the two plates
of each MIM besides the device itself (a lone 20 x 20 um cap_mim_m3_1,
extracted by Magic on its own, gave 35.8 fF), so the extracted netlist
carries about 107 fF from miller to out and 40 fF from first to ngate on top
of CC and CB.

Results
-------

Figures from ``signoff run signoff/dewprobe_buffer.toml`` (run of 2026-12-26
on commit afc46a2, the buffer re-sized for every process corner) on the
layout drawn from the current sizing table.

======================  ==================================================  ==================
Item                    Result                                              From
======================  ==================================================  ==================
area                    21 282 um2 (bounding box, 111.7 x 189.9 um)         layout
DRC                     no violation in the kit's KLayout deck (one         layout
                        thread)
LVS                     28 devices and 7 ports match (netgen)               extracted layout
wiring                  935.6 fF, capacitance only                          extracted layout
phase_margin            63.9 deg worst (ff_hot, 20 pF), limit 55 deg        extracted layout
planted fault           layout_pair_crossed caught by LVS                   extracted layout
======================  ==================================================  ==================

Density rules are not run on this cell, and neither are antenna rules.

The largest wiring loads are on vss (415 fF), vdd (258 fF), out (218 fF),
ngate (126 fF), miller (120 fF) and first (110 fF), most of them between the
MIM plates and from the long metal2 and metal3 runs.

Phase margin of the loop bench, worst over its inputs and output switch
states, on the extracted buffer from the same run and on the schematic
(``signoff sim signoff/dewprobe_buffer.toml loop --schematic``, same commit).
The switches and the clamp of the bench are schematic in both.

========  ======  =========  ======  =========  ======  =========
Corner    5 pF    5 pF       10 pF   10 pF      20 pF   20 pF
          layout  schematic  layout  schematic  layout  schematic
========  ======  =========  ======  =========  ======  =========
tt        71.9    72.4       72.6    73.5       73.5    74.7
ss_cold   70.7    71.4       76.8    78.0       84.5    85.9
ss_hot    70.9    71.4       75.2    76.5       79.4    80.8
ff_hot    68.2    68.4       64.4    64.9       63.9    64.8
sf_cold   77.3    77.9       78.2    79.3       77.8    78.7
========  ======  =========  ======  =========  ======  =========

At tt with 10 pF the extracted loop has a loop gain of 61.6 dB, a gain margin
of 23.3 dB with the pad connected and one unity crossing (``signoff run
signoff/dewprobe_buffer.toml``, same run). Every bench of the whole circuit's
configuration simulates the extracted buffer.

Planted fault
-------------

``tests/faults/layout_pair_crossed.patch`` crosses the drain lines of the
second half of the ABBA row, so the right-hand M2 half drains into first and
the right-hand M1 half into mirror. Each input device is then split between
the two drain nets. The [[fault]] entry in ``signoff/dewprobe_buffer.toml``
remakes the layout with ``make layout`` and expects LVS to fail. In the run
above LVS found five nfet_01v8_lvt classes in the layout against three in the
schematic, and no match for tail, first or mirror.
