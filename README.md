# dewprobe

dewprobe is a duty-cycled, buffered 8-to-1 analog monitor multiplexer for the
test pad of an optical-link transceiver on SKY130. It watches eight bias nodes
of the chip and puts one of them on the test pad through a unity-gain buffer,
so the pad's capacitance and ESD leakage never load the node being watched.
Between reads it sleeps with every input isolated and the buffer unpowered. A
read request wakes the bias, closes the selected input, waits for the buffer
to settle and only then connects it to the pad. The headline figure is the
wake-up time, at most 2 us from the rise of en to a pad within 2 mV of its
final value, over 1.62 to 1.98 V and -40 to 100 C.

```
in0 --10k-- T-switch 0 --+
 ...                     +-- bus --(+) buffer --+-- bufout -- output switch -- node --R_s-- pad
in7 --10k-- T-switch 7 --+   |  +-(-)------------+                               |    (5 to 20 pF)
                          precharge                                            clamp
  on[7:0], on_b[7:0],        |  pre_en   bias_en, ibias       out_en
  shunt[7:0]  decoder <-- shunt_off, chan_en, chan_sel[2:0] -- sequencer <-- clk, rst_n, en, sel[2:0]
                                                                   +--> ready
```

The input switches are series-shunt-series transmission gates of low-threshold
devices, selected by a static CMOS decoder. A read is quiet: while the bias
starts, a switched divider holds the bus near half the supply, the selected
channel's shunt opens a clock cycle before its series gates start to close,
and the decoder ramps those gates closed over 90 to 160 ns, so the watched
node supplies only the bus's remaining step, as a current of a few hundred
nanoamperes (doc/quiet_read.rst). The output switch's gates ramp closed over
30 to 100 ns, so the pad's charge reaches the buffer as a current it holds.
The buffer is a two-stage Miller amplifier (nfet_01v8_lvt pair,
pfet_01v8_lvt mirror and second stage, NMOS sink) sized by gm/ID with Early-voltage length selection in
`sizing/gmid.tcl`, which iterates on the simulated operating point and
chooses the compensation from a loop model of the buffer with its bus and
pad. Its headroom is checked at every process corner (tt, ss, ff, sf and fs)
at 1.62 V, -40 and 100 C; the pair has least room at sf with a 1.2 V input,
so the mirror runs at a gm/ID of 10.5 and the tail's units near weak
inversion. The sink is class AB: its gate is coupled to the first-stage
output by a capacitor and held at the bias line by a resistor, so it rests at
half the current that a falling edge into 20 pF needs (175 uA) and the
capacitor carries the peaks. A start-up window shorts that resistor at each
wake, until a capacitor discharged by one bias unit crosses an inverter's
threshold (about 330 to 470 ns after bias_en at the nominal bias with a bare
ibias pin), so the sink has settled when the pad is connected. A loaded pin
cuts that window short (see the pending list below). The second stage's Vsg
matches the mirror's, which balances the pair's drains and cancels the
systematic offset.
In sleep a standard-threshold header cuts the low-threshold second stage from
vdd, because its leakage alone would exceed the sleep budget at ff_hot. Feedback
is taken at the buffer output, ahead of the output switch, so the switch and
R_s carry only the pad's leakage at DC. R_s (330 Ohm, res_generic_po) also
isolates the pad's capacitance from the buffer above the loop's crossing. A
secondary clamp of gate-grounded NMOS and PMOS sits behind it. The sequencer (`rtl/dewprobe_sequencer.sv`) is synthesised onto
sky130_fd_sc_hd and simulated as the kit's transistor netlists in every
whole-circuit bench.

## Results

Figures from the clean-clone `.ci/run` of 2026-12-27 on commit 8bd4fea
(`signoff run` on both configurations). Every bench of
`signoff/dewprobe.toml` simulates the buffer's extracted layout (capacitance
only) with the other cells as schematic netlists with estimated wire loads;
`signoff/dewprobe_buffer.toml` holds the phase margin on the extracted buffer
alone, with DRC, LVS and extraction (see doc/layout.rst). Corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss,
1.62 V, 100 C, res and cap high), ff_hot (ff, 1.98 V, 100 C, res and cap
low) and sf_cold (sf, 1.62 V, -40 C, res and cap typical). The buffer's
configuration ended in SIGNOFF PASS and the whole circuit's in SIGNOFF OPEN,
because one row of our own, model_pad_interval, stands in the pending list
(58 of 59 spec items). The run on commit 9da3aa7 gave the same figures for
every row but the model's. Before 8bd4fea the model's block runs took
chan_en's step in the sink current for the start-up window's end, and the
fit at ff_hot stopped unconverged, so model_slew_fall at ff_hot came out -3.75 % in that run and
-18.85 % in the runs of 2026-12-27 on commits 8029055 and d481972 (Design
failures, Model fit at ff_hot decided by rounding).

| Row | Limit | Typical | Worst corner | Status | From |
| --- | --- | --- | --- | --- | --- |
| wake_up | at most 2 us | 0.871 us | 0.911 us (ss_hot) | met | extracted buffer |
| slew_rise | at least 10 V/us | 12.9 V/us | 11.3 V/us (ss_hot) | met | extracted buffer |
| slew_fall | at least 10 V/us | 13.2 V/us | 11.9 V/us (ss_hot) | met | extracted buffer |
| phase_margin | at least 55 deg, 5 to 20 pF | 74.4 deg (20 pF) | 65.2 deg (ff_hot, 20 pF) | met | extracted buffer |
| error | mean and 3 sigma within 10 mV | -2.72 to 2.43 mV | typical only (30 samples) | met | extracted buffer |
| sleep_current | at most 1000 nA | 4.9 nA | 39.9 nA (ff_hot) | met | extracted buffer |
| input_leakage | at most 1000 pA | 13.0 pA | 294 pA (ff_hot) | met | extracted buffer |
| active_power | at most 0.8 mW | 0.465 mW | typical only | met | extracted buffer |
| scan_typical | at most 10 mV | 0.135 mV | typical only | met | extracted buffer |
| read_corners | at most 10 mV | 0.135 mV | 0.660 mV (sf_cold) | met | extracted buffer |
| model_wake | within 15 % | -1.86 % | typical only | met | model against extracted buffer |
| logic_bench | 0 failed checks | 0 | no corner | met | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | no corner | met | RTL in Icarus |
| flow_routed, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_derate | no violation, no negative slack, derate at least 5 % | slow and fast only | 0 violations, setup 10.997 ns (slow), hold 0.155 ns (fast), derate 5 % | met | OpenROAD, routed layout |
| isolation (stretch) | at least 60 dB | 80.3 dB | 76.6 dB (sf_cold) | met | extracted buffer |

Slew rates are the pad's average slope between 20 and 80 % of its settled step.

The project's own rows, from the same run:

| Row | Limit | Figure | Status | From |
| --- | --- | --- | --- | --- |
| buffer_pair_headroom (tt, ss, ff, sf, fs; 1.62 V, -40 and 100 C) | at least 50 mV | 81.9 mV (sf, -40 C) | met | schematic, sizing script |
| buffer_tail_headroom (same) | at least 50 mV | 79.0 mV (fs, -40 C) | met | schematic, sizing script |
| wake_ready_after_settle | at least 0 ns | 376 ns (ss_hot) | met | extracted buffer |
| wake_ibias_pad (10 pF on ibias, tt and ss_cold) | at most 2 us | 0.896 us (ss_cold) | met | extracted buffer |
| wake_pad_20p, wake_ready_after_settle_20p (20 pF pad) | at most 2 us, at least 0 ns | 0.942 us, 345 ns (ss_hot) | met | extracted buffer |
| active_power_corners | at most 0.8 mW | 0.518 mW (ff_hot) | met | extracted buffer |
| active_power_rest (tt) | at most 0.6 mW | 0.465 mW | met | extracted buffer |
| active_power_bias_high (tt, bias 10 % high) | at most 0.8 mW | 0.509 mW | met | extracted buffer |
| slew_rise_bias_low, slew_fall_bias_low (bias 10 % low, every corner) | at least 10 V/us | 10.29 V/us rising (ss_hot), 10.90 V/us falling (ss_hot) | met, the rise 2.9 % from its limit | extracted buffer |
| active_bias_settled (supply current before out_en over settled) | at least 98 % | 101.8 % (ff_hot) | met | extracted buffer |
| startup_bias_settled (the same on the core alone, controls in the sequencer's order) | at least 98 % | 98.20 % (ff_hot) | met, 0.2 points from its limit | extracted buffer |
| slew_pad_step | 0.49 to 0.51 V | 0.499 V (sf_cold) | met | extracted buffer |
| slew_fall_ff_low_supply, slew_rise_ff_low_supply (ff, 1.62 V, 100 C) | at least 10 V/us | 13.3 and 13.0 V/us | met | extracted buffer |
| loop_gain_margin (inputs 0.7 to 1.2 V, output switch open and closed) | at least 10 dB | 12.6 dB (ss_cold) | met | extracted buffer |
| loop_unity_crossings | exactly 1 | 1 | met | extracted buffer |
| phase_margin_ff_cold (ff, 1.98 V, -40 C, res and cap low) | at least 55 deg | 68.8 deg (20 pF) | met | extracted buffer |
| error_corners (30 samples at ss_cold, ff_hot and sf_cold) | mean and 3 sigma within 10 mV | -3.53 mV (sf_cold) to 2.70 mV (ff_hot) | met | extracted buffer |
| leak_bus_follows | at most 5 mV | 0.004 mV (ff_hot) | met | extracted buffer |
| leak_buffer_follows | at most 50 mV | 0.66 mV (sf_cold) | met | extracted buffer |
| crossing_input_leakage (ss_cold and ff_hot at -40 and 100 C, 1.62 and 1.98 V) | at most 1000 pA | 329 pA (ff, 1.62 V, 100 C) | met | extracted buffer |
| crossing_leak_bus_follows (same crossings) | at most 5 mV | 0.005 mV (ff, 1.62 V, 100 C) | met | extracted buffer |
| crossing_decoder_level, crossing_decoder_delay (opening and shunt edges) | at least 90 %, at most 50 ns | 100 %, 17.5 ns (ss, 1.62 V, -40 C) | met | schematic |
| crossing_decoder_ramp (soft closing, 10 to 90 %) | at least 50 ns | 62.2 ns (ff, 1.62 V, 100 C) | met | schematic |
| quiet_charge (one read of the core, inputs 0.7, 0.95 and 1.2 V, pad from vss and vdd, every corner) | within 0.1 pC | +0.0969 pC (ss_cold, 1.2 V), +0.071 pC at tt | met, 3 % from its limit | extracted buffer |
| quiet_pin_wake, quiet_pin_pad, quiet_pin_shutdown (the same cases) | within 50 mV | -38.2 mV (sf_cold, 1.2 V), 26.6 mV (sf_cold, 1.2 V, pad from vss), 14.4 mV (ff_hot, 0.7 V) | met | extracted buffer |
| quiet_unselected (the same cases) | at most 5 mV | 0.027 mV (ff_hot) | met | extracted buffer |
| wake_up_1us | at most 1.0 us | 0.911 us (ss_hot) | met, 9 % from its limit | extracted buffer |
| crossing_clamp_rs, crossing_clamp_leakage | at least 250 Ohm, at most 150 nA | 271 Ohm, 6.0 nA | met | schematic |
| model_wake_corners | within 15 % | -2.16 % (ss_cold) | met | model against extracted buffer |
| model_slew_rise (model bench's block runs, every corner) | at least 10 V/us | 14.4 V/us (ss_hot), 15.7 V/us at tt | met | extracted buffer |
| model_slew_fall (model's 20 pF fall against the transistors', every corner) | within 15 % | -0.05 % (ff_hot), +0.02 % at tt | met | model against extracted buffer |
| model_bufout_interval (bias_en to bufout, every corner, 5 to 20 pF) | within 15 % | -7.3 % (ss_cold) | met | model against extracted buffer |
| model_pad_interval (out_en to pad, every corner, 5 to 20 pF) | within 15 % | +28.2 % (ff_hot, 5 pF), -21.9 % (ss_cold, 5 pF); met at 6 of 15 points | unmet, pending | model against extracted buffer |

The pending list, `signoff/pending`, which `make test` prints, holds the
locked rows of the drawn T-switch, output switch and clamp, whose layouts
and configurations are not built yet (each row is held today by the whole
circuit's row with that cell as its schematic), and the three cells
themselves. It holds one row of our own, the model's pad interval (out of
reach after three recorded attempts, see Design failures, Model of the
re-sized buffer), whose bench starts the model and the transistors from
different pad voltages, and four items: a loaded ibias pin that ends the
start-up window early (167.5 % of the settled supply current before out_en
at tt with 10 pF on the pin), settled-bias rows that bound the supply
current from below only, the buffer's DC gain against the 70 dB of the plan
(53.9 to 60.7 dB, a budget and not a row, out of reach after three recorded
attempts), and CI's time: 52.9 minutes and 395 CPU minutes in the run above (38.9 and 283 on commit a16ac52 with the same benches, 42.7 and 319 on commit 9da3aa7),
against the 30 minutes that CI aims at and the plan's 150 CPU minutes, after
the quiet read added its bench and a larger decoder to every deck. Four rows
are met with little room: the quiet read's charge by 3 % at ss_cold with a
1.2 V input, the core's settled bias at out_en by 0.2 points at ff_hot, the
rising slew with the bias 10 % low by 2.9 % at ss_hot, and the wake-up time
against its own 1.0 us by 9 % at ss_hot. The crossings of the specification's
ranges that the five corners miss are in doc/crossings.rst, every figure met;
its decoder block was rerun on commit fd58d2c, and its whole-circuit read on
commit 1a2ab02, before the last changes to the decoder and the precharge.
The datasheet, doc/datasheet.rst, gives every row at every corner from the
same run, with the charge, energy and average current of a read and the quiet
read's charge and pin excursions.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| in0 to in7 | analog input | monitored nodes, 0.7 to 1.2 V, 10 kOhm source |
| pad | analog output | test pad, 10 pF nominal, 5 to 20 pF |
| ibias | analog input | 10 uA within 10 %, sourced into the pin by a PMOS source on vdd. The pin sits at one NMOS Vgs while awake and is opened in sleep, so the source must comply up to vdd. The rows hold at 10 uA; active power is also held at 11 uA (active_power_bias_high) and the slew at 9 uA (20 to 80 % of the step; between 10 and 90 % the rise at ss_hot falls below 10 V/us) in slew_rise_bias_low and slew_fall_bias_low. Up to 10 pF on the pin, a bench source reached through a pad, charges to vdd in sleep and keeps the wake-up time within its limit (row wake_ibias_pad, 0.848 us at tt against 0.833 us with a bare pin), but its surge at wake ends the start-up window early, so the sink's gate is still settling when the pad is connected (startup_window_loaded_pin in the pending list). |
| clk | input | 20 MHz, keeps running in sleep |
| rst_n | input | asynchronous reset, active low. It must be held low once after power-up, before the first read. Until then the supply current and the inputs' isolation are not defined. |
| en | input | read request, asynchronous. High wakes dewprobe and holds the read. |
| sel0 to sel2 | input | channel number. It must be stable from the rise of en until ready rises. |
| ready | output | high while the pad carries a settled reading |

## Operation

A rising en sets an asynchronous request flag, which opens the clock gate and
passes through a two-stage synchroniser. At the third falling edge of clk the
sequencer raises bias_en and pre_en together and takes the channel from sel,
so the buffer's bias starts while the bus is precharged near mid-range.
PRECHARGE_CYCLES (5) cycles later pre_en falls and shunt_off opens the shunt
of the selected T-switch, and one cycle after that chan_en closes its series
gates. The shunt and the series gates never move on the same edge, so that a
read does not disturb the node it watches. SETTLE_CYCLES + 1 (13) cycles after
bias_en the sequencer closes the output switch with out_en, and PAD_CYCLES
(10) cycles after that it raises ready. At 20 MHz, ready rises 1.25 to 1.30 us
after en.

A fall of en ends the read, however short the gap. ready drops at once,
out_en drops at the third falling edge of clk, and chan_en, shunt_off and
bias_en follow one cycle apart, so the series gates are open before the shunt
closes and the buffer powers down last. The clock gate closes once the
sequencer is idle. When en falls before out_en has risen, the same steps start
at the edge that would have dropped out_en or one cycle later: chan_en falls
there, or pre_en if the precharge is still on, and shunt_off and bias_en
follow one cycle apart. An en that returns, during the wake or during the
shutdown, starts a new wake once the shutdown has finished, and that wake
samples sel again. The next read on another channel is therefore made by
dropping en after ready, changing sel and raising en again.

## Running it

The project needs these tools on the path: `signoff` (the project's sign-off,
see below), ngspice 45 with its Icarus Verilog co-simulation libraries,
OpenVAF, xschem, Yosys with the slang front end, Icarus Verilog, Magic,
netgen, KLayout, OpenROAD, tclsh with tcltest, and python3 (3.11 or later)
for the datasheet's table script and its tests. `make plots` also needs the
distribution's python3-matplotlib, which it calls as /usr/bin/python3. The
SKY130 PDK (sky130A) must be under `PDK_ROOT` (default `/opt/pdk`), and the
stock OpenROAD-flow-scripts flow under `FLOW_HOME` (default `/opt/orfs/flow`).

The datasheet is doc/datasheet.rst: pins, operating conditions, the read's
timing, the electrical table of every row at every corner, the charge, energy
and average current of a read, and the main curves.

A whole-circuit read at typical, which prints the pad's value in each of the
three wake-up cases (`pad_caseN_v`) and the wake-up time (`t_wake_us`):

    make all && signoff sim signoff/dewprobe.toml wake --corner tt

The tests, the pending list and the whole sign-off:

    make test

`.ci/run` installs what is missing, builds from source and calls `make test`.
The clean-clone run that made the figures above took 28.2 minutes on 8
cores with an empty HOME, within the 30 minutes that CI aims at, and 199 CPU
minutes (`/usr/bin/time` of the run), over the plan's 150. The next
clean-clone run, on commit f8b77e9 with the same benches, took 30.5 minutes
and 221 CPU minutes, so CI sits at its aim with no margin. Most of the
machine's time goes to the whole-circuit benches, which simulate the
sequencer as the kit's transistor netlists at a 2 ns step ceiling, now at
five corners, and solve with KLU. The longest single run is the eight-read
scan bench, 801 s, over the plan's 10 minutes for one run
(see Design failures, CI time over the plan's budget).

| Target | What it does |
| --- | --- |
| `make all` | netlists of the five leaf cells into build/, the sequencer's gate netlist and its SPICE subcircuit, the buffer's layout, the core's Verilog-A model |
| `make model` | the core's Verilog-A model compiled by OpenVAF into build/dewprobe_core.osdi |
| `make model-scan` | 64 reads on the model at tt with the sequencer in Icarus, outside CI (about a minute), result in doc/model.rst |
| `make test` | prints signoff/pending, then runs the own tests (tests/all.tcl) and `signoff run` of the buffer's configuration beside `signoff run` of the whole circuit's, and prints their logs |
| `make layout` | the buffer's GDS in build/layout/ from layout/dewprobe_buffer.tcl and the sizing table |
| `make layout-png` | the layout plot doc/dewprobe_buffer_layout.png (KLayout) |
| `make datasheet-table RUN=CLONE/build/signoff` | the datasheet's electrical table and figures beyond the rows (doc/datasheet_table.rst, doc/datasheet_figures.rst) from a sign-off run; `FIGURES=build/datasheet/figures` adds a `make datasheet-figures` run for figures that the sign-off run predates |
| `make datasheet-figures` | read, sleep and quiet benches at every corner on a committed tree, stamped with its commit (about 50 min on 2 cores) |
| `make plots` | fresh runs at tt of the wake, read, slew, loop and error benches, then the datasheet's PNG plots and doc/datasheet_timing.rst, doc/datasheet_plots.rst, and the layout plot (about 20 min on 2 cores, needs python3-matplotlib) |
| `make sizing` | reruns the gm/ID sizing, writes sizing/buffer_sizes.txt and xschem/dewprobe_buffer.sch |
| `make switch-sweep` | Ron and off-leakage sweeps of the switches, results in doc/switch_sizing.rst |
| `make logic-gates` | the logic testbench and reset test on the gate netlist |
| `make flow` | the sequencer through the stock OpenROAD flow in build/flow (about 1.5 min on 2 threads), prints the flow figures |
| `make flow-gates` | the logic testbench and reset test on the flow's final netlist |
| `make crossings` | each block's shortest testbench at the crossings of the specification's ranges that the five corners miss, outside CI (about 25 min on 3 cores for the buffer and the whole-circuit read), results in doc/crossings.rst; `BLOCKS=buffer` reruns one block |

## Sign-off

`signoff` is a tool that this project needs and does not contain. It runs
every bench of `signoff/dewprobe.toml` at every corner of the locked
specification (`signoff/dewprobe.limits.toml`), holds each figure to its
limit, and applies each planted fault listed there as a [[fault]] entry to a
copy to see that it is caught. The other patches in `tests/faults/` are
applied by the project's own tests. `signoff/dewprobe_buffer.toml` signs off
the drawn buffer alone: DRC, LVS, its extracted netlist, the phase margin on
that netlist, and the layout fault. Only a last line of `SIGNOFF PASS` is
signed off. A failure listed in `signoff/pending` ends in `SIGNOFF OPEN`,
and any other failure in `SIGNOFF FAIL`. The clean-clone run above ended in
`SIGNOFF PASS` on the buffer's configuration and in `SIGNOFF OPEN` on the
whole circuit's, whose only failure is the pending row model_pad_interval,
so the whole circuit is not signed off at this commit. No release run was
made.

## Files

| Folder | Contents |
| --- | --- |
| xschem/ | leaf cells: dewprobe_tswitch, dewprobe_decoder, dewprobe_buffer (written by `make sizing`), dewprobe_outswitch, dewprobe_clamp |
| spice/ | dewprobe_core (hand-written, eight switches written out) and dewprobe (core and sequencer) |
| rtl/ | the sequencer |
| layout/ | Magic script of the buffer's layout |
| model/ | Verilog-A model of dewprobe_core |
| synth/, scripts/ | Yosys script, the gate-netlist to SPICE converter, the layout plot script, the flow report reader, the datasheet's table and plot scripts |
| flow/ | the sequencer's ORFS configuration, SDC, per-corner report and run script |
| sizing/ | gm/ID sizing script and its generated result table |
| sweeps/ | switch sizing sweeps |
| benches/ | ngspice benches, the logic bench and the model bench |
| tests/ | own tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet with its generated tables and plots, design review, design failures, switch sizing, crossings, buffer layout and its plot, the OpenROAD flow, the model |
