dewprobe datasheet
==================

dewprobe is a duty-cycled, buffered 8-to-1 analog monitor multiplexer for the
test pad of an optical-link transceiver on SKY130. It puts one of eight bias
nodes of the chip on the test pad through a unity-gain buffer, so the pad's
capacitance and ESD leakage never load the node being watched. Between reads
it sleeps with every input isolated and the buffer unpowered. A read request
on en wakes the bias while the bus is precharged near mid-range, opens the
selected input's shunt, closes its series gates one clock cycle later, waits
for the buffer to settle and only then connects the buffer to the pad. The
series gates of the input and of the output switch close slowly, so a read
moves the watched node by a few tens of millivolts at most. The pad is within
2 mV of its final value at most 2 us after en rises, over 1.62 to 1.98 V and
-40 to 100 C, and ready tells the tester when the reading is settled.

.. code-block:: text

   in0 --10k-- T-switch 0 --+
    ...                     +-- bus --+--(+) buffer --+-- bufout -- output switch -- node --R_s-- pad
   in7 --10k-- T-switch 7 --+         |  +-(-)--------+                               |    (5 to 20 pF)
                                  precharge                                         clamp
    on, on_b, shunt [7:0]          pre_en        bias_en, ibias         out_en
          decoder  <-- chan_en, shunt_off, chan_sel[2:0] --  sequencer  <-- clk, rst_n, en, sel[2:0]
                                                                  +--> ready

The inputs are series-shunt-series transmission gates driven by the
decoder. shunt_off opens the selected channel's shunt, and chan_en then ramps
its series gates closed over 90 to 160 ns from two slow rails in the
decoder. While the bias starts, pre_en switches a divider onto the bus, which
holds it near 0.5 vdd, so an input has at most about 0.35 V of bus to move
when it closes. The output switch's gates ramp over 30 to 100 ns. The buffer is
a two-stage Miller amplifier with a class-AB sink,
biased from the ibias pin. Its feedback is taken ahead of the output switch,
so the switch and R_s (330 Ohm) carry only the pad's leakage at DC, and a
secondary clamp of gate-grounded devices sits behind R_s. The sequencer is
synthesised onto sky130_fd_sc_hd and clocks on the falling edge of a gated
clk.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in0 to in7
     - analog input
     - watched nodes, 0.7 to 1.2 V, each through its own 10 kOhm source
       impedance
   * - pad
     - analog output
     - test pad, 10 pF nominal, 5 to 20 pF
   * - ibias
     - analog input
     - 10 uA sourced into the pin from vdd. The pin sits at one NMOS
       gate-source voltage while awake and is opened in sleep.
   * - clk
     - input
     - 20 MHz, keeps running in sleep
   * - rst_n
     - input
     - asynchronous reset, active low. It must be held low once after
       power-up, before the first read. Until then the supply current and
       the inputs' isolation are not defined.
   * - en
     - input
     - read request, asynchronous. High wakes dewprobe and holds the read.
   * - sel0 to sel2
     - input
     - channel number
   * - ready
     - output
     - high while the pad carries a settled reading

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - Temperature
     - -40 to 100 C
     -
   * - Input voltage
     - 0.7 to 1.2 V
     - on the selected and on every unselected input
   * - Source impedance of an input
     - 10 kOhm
     - the watched node as the benches model it
   * - Pad load
     - 5 to 20 pF
     - 10 pF unless a row says otherwise
   * - Clock
     - 20 MHz, edges up to 1 ns (10 to 90 %)
     - keeps running in sleep. The cycle counts below scale with its period.
   * - Bias current into ibias
     - 10 uA within 10 %
     - from a PMOS source on vdd that complies up to vdd, because the pin
       rises to vdd in sleep. The rows hold at 10 uA, active power also at
       11 uA and the slew at 9 uA (20 to 80 % of the step; between 10 and
       90 % the rise at ss_hot falls below 10 V/us). Up to 10 pF on the pin
       keeps the wake-up time within its limit (row ``wake_ibias_pad``), but
       its surge at wake ends the start-up window early, so the sink's gate
       is still settling when the pad is connected (open in the pending
       list).
   * - sel0 to sel2
     - stable from the rise of en until ready rises
     - sampled when bias_en rises and once more one cycle later

The rows are simulated at the five corners of the specification, listed with
the electrical table, unless the table names fewer. The fifth, sf_cold (fast
nMOS, slow pMOS, 1.62 V, -40 C), is where the buffer's input pair has least
room at the top of the input range. The crossings of these
ranges that the corners miss are run outside CI and kept in the document
Crossings of the specification's ranges.

Read timing
-----------

A rising en sets an asynchronous request flag, which opens the clock gate and
passes through a two-stage synchroniser. Every step after that happens on a
falling edge of clk, so the times below vary by up to one clock period with
the phase of en against clk. The counts come from the sequencer's RTL
(``rtl/dewprobe_sequencer.sv``, SETTLE_CYCLES = 12, PAD_CYCLES = 10 and
PRECHARGE_CYCLES = 5). The wake edge w0 is the one at which bias_en rises.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Event
     - When
     - At 20 MHz
   * - bias_en and pre_en rise (buffer starts, bus precharged)
     - w0, the third falling edge of clk after en rises; chan_sel takes sel
     - 100 to 150 ns after en
   * - pre_en falls and shunt_off rises (selected shunt opens)
     - PRECHARGE_CYCLES = 5 falling edges after w0
     - 250 ns after bias_en
   * - chan_en rises (series gates ramp closed)
     - one edge after shunt_off
     - 300 ns after bias_en
   * - out_en rises (pad connected)
     - SETTLE_CYCLES + 1 = 13 falling edges after w0
     - 650 ns after bias_en
   * - ready rises
     - PAD_CYCLES = 10 falling edges after out_en
     - 1.25 to 1.30 us after en
   * - ready falls
     - at once when en falls
     -
   * - out_en falls (pad released)
     - the third falling edge after en falls
     - 100 to 150 ns after en falls
   * - chan_en falls (series gates open)
     - one edge after out_en
     - 50 ns after out_en
   * - shunt_off falls (shunt closes)
     - one edge after chan_en
     - 50 ns after chan_en
   * - bias_en falls (buffer off)
     - one edge after shunt_off
     - 50 ns after shunt_off
   * - clock gate closes
     - three edges after bias_en, when the count is back at zero
     -

The shunt and the series gates never move on the same edge, and at shutdown
the series gates are open before the shunt closes. A fall of en ends the read
however short the gap. When en falls before out_en has risen, the same steps
start at the edge that would have dropped out_en or one cycle later, with
pre_en falling in place of chan_en if the precharge is still on. An en that
returns during the wake or the shutdown starts a new wake once the shutdown
is done. The next read on another channel is made by dropping en after ready,
changing sel and raising en again.

.. include:: datasheet_timing.rst

Electrical characteristics
--------------------------

The table is generated from a sign-off run by ``scripts/datasheet_table.py``
(``make datasheet-table``). Every row of both sign-off configurations is
listed, each with its condition, its smallest and largest figure over the
corners and the corner that gave it, and its figure at tt. A row's condition
may replace the corner's temperature or supply (``temp=-40``). Slew rates
are the pad's average slope between 20 and 80 % of its settled step. The
Netlist column says what the bench simulated, read from the cells that
signoff gave its runs:

- extracted buffer: the buffer from its extracted layout (Magic, capacitance
  only), every other analog cell from its schematic with estimated wire
  loads, and the sequencer as the kit's transistor netlists of its cells.
  The values file of ``signoff/dewprobe.toml`` labels these figures
  "schematic", while the cells of their runs show the extracted buffer.
- schematic: every cell from its schematic.
- RTL: the sequencer's SystemVerilog in Icarus.
- model: the model bench, which takes the Verilog-A model's parameters from
  the extracted buffer at the same corner and compares the model's wake-up
  with the transistors' (see the Verilog-A model document).
- OpenROAD layout: the sequencer's routed layout from the stock flow, with
  slack and violations read from the flow's own reports (see the flow
  document).

.. include:: datasheet_table.rst

Figures beyond the rows
-----------------------

These figures tell a user how much a read disturbs the watched node and what
a read costs. They are printed by benches that CI runs at every corner, and
the generator takes them from the same sign-off run as the table where that
run holds them. Where the sign-off run predates a bench's figure, the figure
comes from a later ``make datasheet-figures`` run, named B in the runs
table.

The read bench runs three reads of the whole circuit at a 2 ns step ceiling.
The charge of each is drawn through the selected input's 10 kOhm from the rise
of en to 1 us after its fall. The energy of a read is drawn from vdd from the
rise of en to 350 ns after its fall, less the sleep power of the same run over
the time. The window takes in the fall of bias_en (250 to 300 ns after the
fall of en by the counts above) but not the last clock edges before the clock
gate closes. The bias generator's output device hangs on vdd, so the bias
current is counted. The reads of the read bench hold en for 1.8 us (ready
rises after about 1.29 us), and each further microsecond of en adds about the
active power (row ``active_power``) times 1 us. The average supply current at
n reads per millisecond follows from the sleep current and the energy of a
read at the same corner:

.. code-block:: text

   I_avg = I_sleep + n * E_read / (V_DD * 1 ms)

Quiet read
~~~~~~~~~~

The quiet bench runs one read of the core alone at a 0.1 ns step ceiling,
fine enough for the pin's sub-nanosecond kicks, with the controls driven in
the sequencer's order and timing. It runs at every corner for inputs of 0.7,
0.95 and 1.2 V, each with the pad starting at vss and at vdd. Its charge is
drawn through the selected input's 10 kOhm over the whole read. A positive
charge is drawn from the watched node and a negative one flows into it. An
input above the bus's precharge level charges the bus and one below it takes
charge from the bus, which mostly sets the sign. The pin figures are the
selected pin against its source from bias_en to out_en (wake), while out_en
connects the pad, given for each start of the pad, and from the fall of
out_en through the shutdown. The unselected figure is the largest excursion
of the seven other pins. The current that the reads draw from the watched
node on average is the charge times the read rate:

.. code-block:: text

   I_node = n * Q_read / 1 ms

For example, 0.05 pC at 100 reads per millisecond is 5 nA. The design note
Quiet read explains the precharge, the order of the switches and the slow
gates, and splits the charge of a read into its terms.

.. include:: datasheet_figures.rst

Curves
------

The curves come from fresh runs of the benches at tt (``make plots``), which
simulate the extracted buffer like the sign-off.

.. include:: datasheet_plots.rst

.. figure:: dewprobe_buffer_layout.png

   The buffer's layout, drawn from the current sizing table (``make
   layout-png``, KLayout from the GDS of ``make layout``). The buffer layout
   document describes its floorplan.

Making the datasheet
--------------------

The generated files say which command wrote them. After a clean-clone CI run
in a folder CLONE, the table and the figures beyond the rows are remade with

.. code-block:: text

   make datasheet-table RUN=CLONE/build/signoff

and, for a run that predates a bench's figure, after ``make
datasheet-figures`` on a committed tree (read, sleep and quiet at every
corner, about 50 minutes on 2 cores), with ``FIGURES=build/datasheet/figures``
added.
``make plots`` (about 20 minutes on 2 cores, python3-matplotlib) remakes the
curves and the timing table, and ``make layout-png`` the layout plot. None of
these runs in CI, and the tests of the generator (``tests/datasheet.test``)
do.
