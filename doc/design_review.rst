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
     - largest Ron 24.0 kOhm (0.75 V, ss_cold) against 50 kOhm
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
