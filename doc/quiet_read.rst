Quiet read
==========

A monitor mux is bought for not disturbing the node it watches, so a read of
dewprobe draws as little charge from the selected input as the circuit allows
and moves its pin by no more than a few tens of millivolts. Three things do
that: the bus is precharged near mid-range while the bias starts, the
selected channel's shunt and series gates move a clock cycle apart, and the
series gates of the input switch and of the output switch close slowly.

Order of a read
---------------

The sequencer runs the read at the falling edges of its 20 MHz clock, counted
from the edge w0 at which the bias starts.

=========  ===================================================================
Edge       Step
=========  ===================================================================
w0         bias_en and pre_en rise: the buffer starts, the divider holds the bus
           near 0.5 vdd, and the buffer follows it once it is awake
w0 + 5     pre_en falls and shunt_off rises: the selected channel's shunt opens
w0 + 6     chan_en rises: the decoder's rails ramp the series gates closed over
           90 to 160 ns, and the input takes the bus from the precharge level
w0 + 13    out_en rises: the output switch's gates ramp closed over 30 to 100 ns
d0         out_en falls (the synchronised fall of en); its gates ramp open
d0 + 1     chan_en falls: the rails return within 10 to 25 ns
d0 + 2     shunt_off falls: the shunt closes on a channel that is already open
d0 + 3     bias_en falls
=========  ===================================================================

The precharge level, R2/(R1 + R2) of vdd with R2/(R1 + R2) = 0.505, is 0.82 V
at 1.62 V and 1.0 V at 1.98 V, reached through a transmission gate that
opens with the divider, so the charge left on the divider's switched ends
stays off the bus, so the largest step left for an input of 0.7
to 1.2 V is about 0.35 V at either end of the supply. The divider draws about
8 uA for the 250 ns of the precharge and nothing otherwise. The ramps come
from two rails in the decoder, charged and discharged by currents of about
0.4 uA each, mirrored from the ibias pin, so they follow the bias current
and move only with the supply (90 to 160 ns to the end of both ramps
over the decoder bench's crossings). Each channel hands
its series gates to the rails through transmission gates, so the gates follow
the rails from one supply to the other.

Charge of a read
----------------

The input supplies the bus's step from the precharge level to its own level,
charges the switch's middle node from vss, and draws the channel charge of
its series devices when they close. At shutdown the channel charge comes back,
the middle node's charge goes to vss through the shunt, and the bus keeps its
charge. A core run of the quiet bench at tt with a 1.2 V input and extra
probes (the deck and cells of the commit that added this paragraph, 2026-12-26)
gives these terms.

=========================================  ============  ==========  =========
Term                                       Capacitance   Step        Charge
=========================================  ============  ==========  =========
bus (wire, eight switches, precharge,      197 fF        0.271 V     53 fC
buffer input; AC run with the buffer
following)
middle node of the selected switch         about 10 fF   1.2 V       12 fC
channel of the series PMOS, less the       about 27 fF   0.75 V      about
NMOS's (closing)                           and 17 fF     and 0.15 V  17 fC
channel charge back at shutdown                                      about
                                                                     -9 fC
Sum of the terms                                                     73 fC
Bench, from the rise of chan_en to out_en                            71.5 fC
Bench, after the fall of out_en                                      -7.4 fC
Bench, whole read                                                    64.2 fC
=========================================  ============  ==========  =========

The divider left the bus at 0.893 V when pre_en fell, and the buffer's input
pair, still settling, pulled the floating bus to 0.929 V by the time chan_en
rose. The terms agree with the bench within about 15 %; the channel charge is
the loosest of them. Of the bus's 197 fF, 108 fF is the buffer's input, which
the follower does not bootstrap (its drain and gate-to-substrate capacitance
and the extracted wiring), so the bus term is the one to work on if the
charge must come down further. The largest charge over the corners is at
ss_cold with a 1.2 V input, where the step is largest.

Bench and step
--------------

benches/quiet.sp runs one read of the core (dewprobe_core) with its controls
driven in the sequencer's order and timing, which the logic bench checks, for
inputs of 0.7, 0.95 and 1.2 V and with the pad starting at vss and at vdd. It
prints the selected pin against its source from bias_en to out_en
(pin_wake_mv), while out_en connects the pad (pin_pad_mv) and from the fall
of out_en through the shutdown (pin_shutdown_mv), the charge drawn through
the source's 10 kOhm over the whole run (charge_pc) and the largest
excursion of the seven other pins (unselected_mv). Its step ceiling is
0.1 ns. Three cases rerun at 0.05 ns (ff_hot with 0.7 V and sf_cold and tt
with 1.2 V, pad from vss, 2026-12-26, on the deck's first version, which ran
to 1.6 us) gave the pin and charge figures within 0.4 % of the 0.1 ns runs
and the unselected pins' few microvolts within 5 %. Shortening the run to
1.35 us moved no figure by more than 0.2 %.
