Sequencer through the OpenROAD flow
===================================

The sequencer has 14 flip-flops, all on the falling edge of a gated clock.
clk passes one AND gate (the kit instance clock_gate) whose enable comes from
the event flag, its asynchronous load and the busy state, so the clock stops
while dewprobe sleeps. ``flow/run.sh`` takes this design through the stock
OpenROAD-flow-scripts (ORFS) flow on sky130hd, from floorplan to the final
report with parasitics extracted from the routed layout, and prints the
figures of the specification's six flow rows.

The flow starts from our own gate netlist (``synth/dewprobe_sequencer.tcl``,
82 kit cells on the typical Liberty), which ``run.sh`` writes into the work
folder and ORFS takes as ``SYNTH_NETLIST_FILES``. The stock synthesis can't
be used here, because it leaves the event flag's asynchronous load unmapped
(Design failures, section Stock synthesis of the event flag). The work folder is ``build/flow``, or ``$SIGNOFF_DIR``
when signoff runs the bench, and never a folder under ``$FLOW_HOME``. ORFS's
``make lvs`` fails as installed and is not run.

Settings
--------

=====================  ==================================================
Setting                Value
=====================  ==================================================
Platform               sky130hd (sky130_fd_sc_hd)
Slow corner            kit Liberty ss_100C_1v60
Fast corner            kit Liberty ff_n40C_1v95
HOLD_SLACK_MARGIN      0.1 ns
Floorplan              CORE_UTILIZATION 30 %, PLACE_DENSITY 0.5
Threads                NUM_CORES 2 (``FLOW_CORES=1`` for one)
Per-corner report      ``flow/corner_reports.tcl`` after the final report
=====================  ==================================================

Both corners are loaded in every step, so placement, clock tree and repair see
the slow and the fast Liberty together. The SDC is
``flow/dewprobe_sequencer.sdc``:

=====================  ==================================================
Constraint             Value
=====================  ==================================================
clk                    50 ns (20 MHz)
gated_clk              -combinational generated clock on clock_gate/X
Uncertainty            0.25 ns setup, 0.1 ns hold
Inputs                 0 to 10 ns after the rise of clk, driven by buf_2
Outputs                0 to 10 ns before the rise of clk, 20 fF each
Derate                 0.95 early, 1.05 late, cells and nets
=====================  ==================================================

en and rst_n are asynchronous, but they get the same budget as sel, which
bounds the event flag's load, the reset's recovery and the path from en to
ready. The generated clock makes OpenSTA trace the registers' clock through
the AND gate rather than through the enable's registers. Note that OpenSTA
then infers no clock gating check on clock_gate, so the flow does not time
the enable against clk. Every register that feeds the enable switches on the
falling edge, while clk is low (see the comments in the RTL).

What the flow does to the netlist
---------------------------------

Timing-driven global placement removes the Yosys buffers, clock_buffer among
them, and clock tree synthesis builds its own tree of three clkbuf_8 below
clock_gate over the 14 registers. clock_gate (and2_1), bias_gate (or2_2) and
precharge_gate (and2b_2) stay as they are. Port buffering puts a
clkdlybuf4s15_1 on each of the 5 inputs and 9 outputs, and repair adds three
buf_2. In the clean-clone CI run on commit fd58d2c the final netlist has 104
kit cells on a die of 53.42 by 53.42 um.

Results
-------

Figures from the flow bench of the clean-clone CI run of 2026-12-26 on
commit fd58d2c (PRECHARGE_CYCLES = 5). The worst paths in the table are those
of an earlier run of the same RTL with PRECHARGE_CYCLES = 7; the CI run's
timing reports were not read for them. Slack comes from the flow's own ``report_checks`` at each
corner after the final extraction (OpenRCX on the routed layout), the
violations from the detailed router's count, and the derate from the final
SDC as the flow wrote it.

=======================  ==========  =========  ===================================
Row                      Limit       Figure     Worst path
=======================  ==========  =========  ===================================
flow_routed              0           0          none
flow_setup_slow          >= 0 ns     10.997 ns  count register to ready (output)
flow_hold_slow           >= 0 ns     0.725 ns   event flag to sync_first
flow_setup_fast          >= 0 ns     13.280 ns  count register to ready (output)
flow_hold_fast           >= 0 ns     0.155 ns   chan_sel register to itself
flow_derate              >= 5 %      5 %        none
=======================  ==========  =========  ===================================

The worst setup path at both corners ends at ready. It is launched on the
falling edge at 25 ns and must arrive 10 ns before the next rise of clk, so
15 ns less the uncertainty are left for about 4 ns of clock tree and logic at
the slow corner. With both corners in one session, a generated clock's late latency
at the fast corner takes the slow corner's delay up to the gate. This makes
the fast figures a little pessimistic: an OpenROAD session of our own that
read ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef`` of that earlier run
with one Liberty file at a time gave 13.445 ns setup and 0.160 ns hold at the
fast corner, and the same slow figures as the flow.

The flow itself (synthesis to the final report and the GDS) took 90 and 85 s
on two threads in two runs on this machine, with the same figures, and the
whole ``signoff sim`` of the bench, gate-level runs included, 93 and 90 s. The
design with 12 flip-flops took 77 to 97 s in five timed runs.

Gate-level run
--------------

``make flow-gates`` runs ``6_final.v`` through the logic testbench and the
reset test with the kit's functional cell models and 0.1 ns unit delays, as
``make logic-gates`` does for the Yosys netlist. ``flow/run.sh`` runs it too,
so the bench fails when the final netlist does.

===========================  ===========================  ======
Testbench                    Figure                       Result
===========================  ===========================  ======
dewprobe_sequencer_tb        failed checks                0
dewprobe_sequencer_reset_tb  unknown outputs after reset  0
===========================  ===========================  ======

These runs use unit delays, not the flow's timing (no SDF). The
whole-circuit ngspice benches still simulate the Yosys netlist with
clock_buffer, not the flow's netlist. The flow's GDS is written but not
checked by KLayout's DRC or by LVS.

Running it
----------

::

    make flow          # flow/run.sh in build/flow, prints the figures
    make flow-gates    # gate-level runs on build/flow's final netlist
    signoff sim signoff/dewprobe.toml flow

The reader of the reports is ``scripts/flow_report.tcl``, tested by
``tests/flow.test`` on reports of one run and edited copies of them.
