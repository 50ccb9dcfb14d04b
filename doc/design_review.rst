Design review
=============

The plan was reviewed against the specification before the first circuit
went in, and a second review of the plan followed later. Every fault that a
review could show with a concrete case is listed below with the fix that went
into the design and the test or run that covers it. The results are from
``signoff run signoff/dewprobe.toml`` on the schematic netlists with
estimated wire loads (run of 2026-12-25), from ``make sizing`` and from
``make switch-sweep``. No review changed a limit of the specification.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 28 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - Clock gate stops the sequencer when en falls
     - en falls during a read and a latching gate stops the clock with
       bias_en, chan_en and out_en high
     - high
     - Plain AND of clk with the request or busy. busy changes only while
       clk is low. Every flip-flop except the first synchroniser stage
       holds its value in sleep. The shutdown drops out_en, chan_en and
       bias_en one clock cycle apart, in that order, before busy falls.
     - logic bench (en dropped in every phase, short pulses, en back during
       shutdown, back-to-back reads, the one-cycle steps of every
       shutdown), sleep and read benches
     - logic_bench 0 failures, logic_reset 0 unknowns. read_corners and
       sleep_current were met at every corner in the run of 2026-12-25,
       before the shutdown order changed. Since then the read bench has
       run at tt only.
   * - Input pair leaves saturation at the top of the range
     - 1.2 V input at ss, 1.62 V, -40 C with a pfet_01v8 mirror load
     - high
     - pfet_01v8_lvt mirror load and second stage. The sizing script stops
       when the pair's Vds - Vdsat is under 50 mV.
     - ``make sizing`` headroom check, error and read benches at ss
     - pair Vds - Vdsat 121 mV at -40 C and 199 mV at 100 C
   * - Tail leaves saturation at the bottom of the range
     - 0.7 V input at ss, -40 C with a strong-inversion tail
     - high
     - Tail of ten 5/1 um nfet_01v8 in parallel, near weak inversion,
       checked by the sizing script
     - ``make sizing`` headroom check, error bench at 0.7 V at ss
     - tail Vds - Vdsat 85 mV at -40 C and 144 mV at 100 C
   * - Transmission gate dead band
     - 0.95 V input at ss, 1.62 V, -40 C with standard-threshold gates
     - high
     - nfet_01v8_lvt and pfet_01v8_lvt series devices, sized from a Ron
       sweep at ss_cold and an off-leakage run at ff_hot. The PMOS wells
       stay on vdd, because a well on the input would hang its junction on
       the monitored node.
     - ``make switch-sweep``, wake and read benches with a 0.95 V input
     - largest Ron 27.9 kOhm (0.80 V, ss_cold) against 50 kOhm
   * - ibias pin shorted in sleep
     - the generator's 10 uA flows to vss through the sleeping pin
     - high
     - Series nfet_01v8_lvt switch opens the pin, mirror gates grounded.
       The benches hang the generator on vdd as a PMOS source.
     - sleep bench at every corner
     - see sleep_current in the results table of the README
   * - Pad slew short with pad RC counted
     - 20 pF pad at ss_cold gives about 9 V/us
     - high
     - Tail 50 uA and Cc 2.63 pF (19 V/us inside), sink 350 uA, output
       switch with R_s at most 250 Ohm
     - slew bench at every corner, both edges
     - met at the four corners. Falling slew 9.65 V/us at a crossing
       outside the corner set (in signoff/pending).
   * - Mismatch budget short
     - pair offset counted without the factor of sqrt 2, load share left
       out
     - medium
     - Pair 198/0.5 um each, load 29/1.7 um each, gm3/gm1 of 0.33. The
       sizing script prints an expected sigma of 1.06 mV.
     - error row, 30 fixed-seed samples
     - see error in the results table of the README
   * - Sleep budget left out the clock's switching
     - ff, 1.98 V, 100 C with 1 ns clock edges and a latching gate
     - medium
     - AND clock gate, 12 flip-flops, long-channel decoder drivers, and a
       pfet_01v8 header that cuts the low-threshold second stage from vdd
       (its leakage alone was 1.6 uA at ff_hot)
     - sleep bench at every corner, 1 ns clock edges
     - see sleep_current in the results table of the README
   * - Phase margin short at typical
     - 20 pF pad with C1 and the mirror doublet counted
     - medium
     - gm2 of 3.5 mS, C1 counted in the sizing script, nulling resistor
       with its zero at half the unity-gain frequency, R_s at least
       100 Ohm
     - loop bench at 5, 10 and 20 pF at every corner
     - see phase_margin in the results table of the README
   * - ready before the pad has settled
     - short PAD_CYCLES at ss_cold with a 20 pF pad
     - medium
     - PAD_CYCLES of 10 (500 ns)
     - wake bench prints the time from the pad's last exit from the 2 mV
       band to the rise of ready, smallest of its three cases, judged by
       the row wake_ready_after_settle (at least 0 ns)
     - see wake_ready_after_settle in the results table of the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 28 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - Short en pulse leaves the sequencer half-started
     - en high from 0 to 90 ns with clk rising at 10, 60 and 110 ns sets
       the first synchroniser stage and closes the gate, so a later runt
       clocks some flip-flops and not others
     - high
     - An asynchronous request flag, set by en and cleared by the change of
       bias_en, feeds both the clock gate and the synchroniser. A wake once
       asked for always runs to a consistent state.
     - logic bench case "runt after a short request" and the short en
       pulses at 0.6 to 140 ns
     - 0 failures
   * - en dropped and returned during the wake gives the old channel
     - sel 2 at 0 ns, en low from 400 to 600 ns with sel moved to 5
     - high
     - The flag also catches every fall of en after a wake has started,
       gaps shorter than a clock period included. ready drops at once, the
       shutdown completes in its order (out_en, chan_en, bias_en), and a
       returning en starts a new wake that samples sel again.
     - logic bench cases "en dropped and back during the wake" and "short
       gaps in a settled read"
     - 0 failures
   * - Buffer budgets inconsistent at 1.62 V
     - a 10 MHz pair at gm/ID of about 8 leaves the pair no headroom at
       1.2 V and ss
     - high
     - The table is derived from headroom first. The pair runs at gm/ID of
       24.6 (198/0.5 um, 25 uA), Cc is set for slew, then gm2 of 3.5 mS,
       the nulling zero and R_s for the phase margin at 20 pF.
     - ``make sizing`` headroom check, loop bench at 20 pF
     - headroom as above, phase margin at 20 pF met at every corner
   * - sel sampled later than the user is told
     - sel moved 100 ns after en while the synchroniser is still running
     - medium
     - The port table states that sel0 to sel2 must be stable from the
       rise of en until ready rises.
     - logic bench reads move sel right after ready
     - 0 failures

Review of the first circuit
---------------------------

The first circuit was met at every corner on the schematic, but its buffer
had little room left, and the buffer was about to be drawn. Each finding
below was shown by the run named with it. The class-AB sink changed the
buffer's topology, so that change was reviewed again by a reviewer who had
only the specification and the changed part of the plan; its findings are
the last four rows. Figures from the clean-clone CI run of 2026-12-25 on the
extracted buffer, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 28 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - Class-A output stage out of room
     - falling slew 10.5 V/us at ff_hot and 9.65 V/us at ff, 1.62 V,
       100 C, res and cap high; the second stage still carried 65 to
       112 uA of the sink's 350 uA with the first stage at 1.80 V
     - high
     - class-AB sink: its gate coupled to the first-stage output by CB and
       held at nbias by RB
     - slew rows at every corner, slew_fall_ff_low_supply and
       slew_rise_ff_low_supply, ``make crossings``
     - at least 11.5 V/us rising and 11.9 V/us falling at the four
       corners, at least 11.5 V/us at every crossing (extracted buffer)
   * - Loop crossing set by parasitic poles
     - zero at half the GBW: gain margin 7.8 dB at tt and 5.0 dB at
       ss_cold with the output switch open
     - high
     - loop model in the sizing script (bus, mirror, C1, R_s), zero at or
       above the second pole with 20 pF, CZ across RZ, R_s lengthened to
       isolate the pad
     - loop bench at 0.7, 0.95 and 1.2 V, switch open and closed, 5 to
       20 pF; rows loop_gain_margin, loop_unity_crossings,
       phase_margin_ff_cold
     - extracted buffer: phase margin 61.0 deg or more, gain margin
       12.4 dB or more, one crossing in every case
   * - Sizing script did not iterate on the bias or stop on a miss
     - slow table swept at Vsb 0.3 V against 0.13 V simulated; pair VA
       3.23 V against its 3.3 V target, no stop
     - medium
     - slow table swept again at each iteration's bias, every L from a VA
       target, a stop naming every target missed
     - tests/sizing.test cases targets-missed-va, targets-missed-balance,
       targets-missing
     - ``make sizing`` converges in 7 iterations with every target met
   * - Systematic offset used a third of the error budget
     - reads 2.2 mV high at tt, the first-stage output 0.18 V above the
       mirror node at ff_hot
     - medium
     - second stage's Vsg set to the mirror's less the header's drop, so
       the pair's drains balance; offset sigma held at 1.06 mV
     - error row and error_corners (30 samples at ss_cold and ff_hot)
     - tt band -3.64 to 3.26 mV (was -0.6 to 5.4 mV), -4.65 to 3.56 mV
       over ss_cold and ff_hot (extracted buffer); drains within 0.5 mV
       at tt (schematic, sizing script)
   * - Device comments were no reasons
     - "size: sizing/buffer_sizes.txt" beside every device
     - low
     - the generator writes each device's gm/ID, current, VA or figure it
       sets; no board attributes on any capacitor
     - xschem/dewprobe_buffer.sch
     - every device and passive carries its reason
   * - ibias fed through a pad
     - 10 pF on the pin charges to vdd in sleep and discharges into the
       reference at each wake
     - medium
     - none needed: the wake is unchanged; the pin's assumptions stand in
       the README's port table
     - row wake_ibias_pad (10 pF on ibias)
     - 0.833 us at tt and 0.840 us at ss_cold, against 0.847 us at tt
       without (extracted buffer)
   * - Shutdown order and floating bus
     - bias_en and chan_en fell within 0.3 ns; the pin dipped more than
       100 mV; the floating bus drifted with the last channel
     - medium
     - order out_en, chan_en, bias_en one cycle apart; MBUS holds the bus
       at vss in sleep; the read bench prints the pin's excursions and
       the charge of a read
     - logic bench (806 shutdowns checked), read bench
     - the dip (194 mV) came from the T-switch drive, not from the order;
       see the break-before-make row of the design failures
   * - CB costs phase margin at a 1.2 V input
     - ss_cold, 5 pF, 1.2 V: 58.6 deg, with 83.7 deg without CB; the loop
       bench ran 0.95 V only
     - medium
     - loop bench runs 0.7, 0.95 and 1.2 V; coupling ratio at most 0.4;
       CB counted in C1 of the loop model
     - loop bench at every corner
     - 81.0 deg or more at ss_cold on the extracted buffer
   * - MBUS triples the charge a read takes
     - 0.43 pC at 1.2 V against 0.12 pC with a floating bus re-read
     - medium
     - kept: a defined bus makes every read take the same charge, whatever
       the last channel and the time since; the read bench prints the
       charge
     - read bench (read_charge_pc)
     - printed at every corner
   * - Wire estimates dropped before the layout
     - buffer schematic simulated without wire loads
     - low
     - the buffer is drawn and every bench simulates its extracted netlist
     - signoff/dewprobe.toml layout key
     - extracted buffer in every bench
   * - Sink gate capacitance from Cox W L
     - RB (CB + Cg) came out at 37 ns against 80 ns, the coupling 0.31
       against 0.25
     - low
     - Cg taken from the operating point in the sizing script
     - ``make sizing``
     - RB and CB sized from the simulated Cg

Review of the model, the flow and the release
---------------------------------------------

The Verilog-A model, the OpenROAD flow and the last changes to the benches
were reviewed against the specification before the release run. Figures
from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 28 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - Looser tolerance lets the sequencer count falsely
     - reltol 1e-3 with the 0.5 ns step: in the read bench at tt bias_en
       rose alone and ready never rose (``signoff sim`` of 2026-12-26)
     - high
     - every whole-circuit bench holds reltol 1e-4 with a 2 ns step ceiling
     - wake, read, sleep, active and scan benches, model bench
     - read bench at every corner in the sign-off run
   * - A longer step could let the flip-flops take false edges
     - the whole-circuit benches' step ceiling raised from 0.5 ns to 2 ns
       to bring CI within its time
     - high
     - reltol kept at 1e-4; the two ceilings run side by side on the
       read bench (tt, ss_cold) and the wake bench (ss_cold)
     - ``signoff sim`` of 2026-12-26 on commit 128eac3 with each ceiling;
       the sign-off run of commit 11f4d6b at every corner
     - same ready times and pad errors, wake-ups within 0.1 ns; every
       whole-circuit row met (Design failures, CI time over the plan's
       budget)
   * - A short wake run can judge an unsettled pad
     - with the run ending 1.66 us after en, a pad still slewing in the
       last 200 ns would set its own final value and pass
     - high
     - the settle measurement leaves no figure when the last exit from
       the band falls inside the final window
     - tests/measure.test (settle-late)
     - a wake-up beyond about 1.45 us fails the bench
   * - Routed netlist differs from the simulated one
     - the flow removes clock_buffer and builds its own clock tree from
       clock_gate; the ngspice benches simulate the Yosys netlist
     - medium
     - the flow's final netlist runs the logic testbench and reset test
       with the kit's cell models
     - ``make flow-gates``, inside the flow bench
     - 0 failures, 0 unknown outputs (doc/flow.rst)
   * - No clock-gating check on the AND gate
     - OpenSTA infers no gating check behind the generated clock, so a
       late enable at clock_gate would not show as negative slack
     - medium
     - not fixed; every input of clock_enable changes while clk is low,
       except the event flag, whose runt in sleep moves no flip-flop
       (RTL comment); the logic bench runs short and late en pulses
     - logic bench, flow bench
     - open, argued in the RTL and not checked by a tool
   * - Model bias constant longer than the buffer's start
     - tau_bias from the supply current (444 ns at tt) while the buffer
       follows its input about 260 ns after bias_en
     - low
     - kept: out_en comes 600 ns after bias_en, so the model's wake-up
       does not see it
     - model bench at every corner (model_wake, model_wake_corners)
     - superseded: the model now charges nbias along a logistic fitted to a
       sink run and models the start-up window; model_wake_corners -0.3
       to -2.2 % at the five corners (clean-clone CI run on commit 8bd4fea)
   * - Shutdown dip on the watched pin
     - 197 mV (tt) and 239 mV (ff_hot) below the source about 3 ns after
       chan_en falls (read bench, clean-clone CI run on commit 11f4d6b)
     - medium
     - break-before-make drive built and measured (44.8 mV at tt,
       63.4 mV at ff_hot) but not in, because each whole-circuit run took
       1.85 times longer
     - read bench (shutdown_excursion_mv), quiet bench (row
       quiet_pin_shutdown, every corner)
     - closed: the sequencer closes the shunt a clock cycle after the series
       gates open, and the rails return them within 25 ns; the pin moves by
       at most 14.4 mV at shutdown (ff_hot, quiet bench, clean-clone CI run
       on commit fd58d2c)

Review of the drawn buffer
--------------------------

The signed-off design (both configurations, four corners) was read again as
a designer would, with short core runs on the schematic buffer and runs held
back from the sign-off on the extracted one. Five findings came out. The
first three break a row or a claim, the last two the product's purpose. The
review changed no limit; it added the corner sf_cold (sf, 1.62 V, -40 C).
Figures in the last column are from the runs named there, on the extracted
buffer.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 28 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - Pair out of room at the skewed corner
     - sf, 1.62 V, -40 C, 1.2 V input: the first stage's output about 40 mV
       above the tail, loop gain 31.7 dB, error over 30 samples down to
       -10.14 mV
     - high
     - sf_cold is a locked corner; mirror at gm/ID 10.5, tail units near
       weak inversion, pair at a larger Vgs, sink at half its current; the
       sizing script checks headroom at every process corner, -40 and 100 C
     - rows buffer_pair_headroom and buffer_tail_headroom (every process
       corner), error and error_corners at sf_cold over 30 samples
     - pair 82 mV at sf, -40 C, tail 79 mV at fs, -40 C; error at sf_cold
       -4.27 to 3.32 mV over 30 samples (clean-clone CI run on commit
       628c787)
   * - Class-A rest current in the class-AB sink
     - 345 of 425 uA in the sink; 0.765 mW against 0.8 mW, so a bias 5 %
       high fails the power row
     - high
     - rest current from the slew equations, the falling edge's current
       over 2, with CB carrying the peaks at a coupling of 0.45 to 0.5
     - rows active_power_corners, active_power_rest (0.6 mW at tt) and
       active_power_bias_high (bias 10 % high)
     - 0.463 mW at tt, 0.517 mW at ff_hot, 0.507 mW at tt with the bias
       10 % high (clean-clone CI run on commit 628c787)
   * - Bias still settling when the pad is connected
     - sink gate charging through RB into CB and its own gate capacitance:
       supply current at out_en 76 to 84 % of final; the 0.7 V wake case
       creeps inside the 2 mV band
     - medium
     - start-up window: MFAST shorts RB from the wake until CX, discharged
       by one bias unit, crosses a low-threshold inverter, 333 to 467 ns
       after bias_en
     - rows active_bias_settled (at least 98 %, every corner),
       wake_pad_20p and wake_ready_after_settle_20p
     - 99.77 to 99.98 % in the whole circuit, 99.31 to 99.61 % on the core
       alone; 20 pF wake 0.862 to 0.887 us (clean-clone CI run on commit
       628c787)
   * - The model's wake comparison cannot fail
     - the 15 % band is about 125 ns of a wake that is mostly shared
       sequencer cycles; after out_en the model was -62 to +41 % off, and
       its sink limit gave 8.4 V/us into 20 pF against 13.5
     - medium
     - compare the analog intervals, bias_en to bufout and out_en to pad;
       fit the sink from a 20 pF fall
     - rows model_bufout_interval and model_pad_interval, every corner, 5,
       10 and 20 pF
     - bufout met at all 15 points (worst -7.3 %, ss_cold); pad met at 6
       of 15, worst +28.2 % (ff_hot, 5 pF) and -21.9 % (ss_cold, 5 pF),
       open in signoff/pending (clean-clone CI run on commit 8bd4fea); the
       20 pF fall within 0.06 % at every corner (model_slew_fall)
   * - Every read kicks the watched pin
     - bus held at vss in sleep: -489 mV (tt) and -519 mV (ff_hot) at wake,
       0.49 pC a read; shunt overlapping the series NMOS at shutdown: -197
       to -239 mV; pad charge coupling back at out_en: +128 mV
     - high
     - bus precharge near mid-range with the buffer awake,
       break-before-make by clock cycles, soft closing of the input and
       output switches
     - core bench at a 0.1 ns step: charge at most 0.1 pC, every excursion
       within 50 mV, at every corner
     - closed by the rows quiet_charge, quiet_pin_wake, quiet_pin_pad,
       quiet_pin_shutdown and quiet_unselected at every corner (benches/quiet.sp,
       doc/quiet_read.rst): at most 0.0969 pC (ss_cold, 1.2 V), pin within
       38.2 mV at wake, 26.6 mV at the pad's connection and 14.4 mV at
       shutdown, unselected pins within 0.027 mV (clean-clone CI run on
       commit fd58d2c). The charge is 3 % inside its limit at ss_cold.

Review of the re-sized buffer
-----------------------------

The buffer re-sized for five corners was read again as a designer would,
with core runs of the start-up deck on the extracted buffer at four corners
and a reading of the model's benches. Three findings came out, each breaking
a claim that a row was meant to hold. None is closed yet; each stands in
signoff/pending. The review changed no limit.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 28 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - A loaded bias pin cuts the start-up window short
     - 10 pF on ibias, at vdd in sleep: the surge at bias_en empties CX
       through MDIS within 31 to 81 ns and MFAST lets go of ngate; supply
       current before out_en 144 to 168 % of settled, ngate 19 to 28 mV
       high at tt, ss_cold, ff_hot and sf_cold. The window also moves with
       the bias current (514 ns at ss_cold, bias 10 % low) and the sleep
       before (528 ns after 200 ns)
     - high
     - a window timed from the sequencer's clock and released a margin
       ahead of out_en, or a scheme that holds the same cases
     - start-up rows at every corner with 20 fF and 10 pF on ibias, the
       bias 10 % low and high, and after the shortest sleep; a late-release
       fault
     - open (startup_window_loaded_pin). Reproduced at tt: 167.5 % (start-up
       deck with 10 pF on ibias, ``signoff sim`` of 2026-12-26 on commit
       2efecdf, extracted buffer)
   * - The settled-bias rows cannot fail high or on a late release
     - the total supply current against a lower bound only: the 10 pF case
       reads 167 % and passes; a window still open 124 ns after out_en (CX
       tripled) reads 101 % and passes, since at DC ngate equals nbias
       either way
     - high
     - judge the sink's own current, or its gate in millivolts, from both
       sides, and the window's release time
     - the same start-up rows
     - open (startup_rows_one_sided)
   * - The model's pad interval compares two different steps
     - the intervals bench releases the pad's preset at 50 ns, so the
       transistors' pad leaks through the clamp before out_en (about 0.2 V
       off 5 pF at ff_hot) and the model's does not; the last exit from the
       2 mV band jumps with any ring near 2 mV (+61.3 % at tt, 5 pF)
     - medium
     - one start for both sides, checked within 1 mV; the largest waveform
       difference and the time-weighted settling as rows beside the 2 mV
       row
     - model rows at every corner and load
     - open (model_pad_interval stays pending with its figures from the
       bench as it is)
