# datasheet test: benches and own rows
include = "signoff/dewprobe.limits.toml"

[library]
cells = ["dewprobe_decoder", "dewprobe_buffer"]
schematic = "build/{cell}.spice"

[[cell]]
name = "dewprobe_buffer"
layout = "build/layout/dewprobe_buffer.gds"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "read"
deck = "benches/read.sp"

[[bench]]
name = "sleep"
deck = "benches/sleep.sp"

[[bench]]
name = "error"
deck = "benches/error.sp"

[[bench]]
name = "decoder"
deck = "benches/decoder.sp"

[[bench]]
name = "logic"
command = "tclsh benches/logic.tcl"
no_corners = "RTL"

[[spec]]
name = "sleep_current"
figure = "sleep.idd_na"
min = 0
max = 1000
unit = "nA"
about = "Sleep current"

[[spec]]
name = "decoder_delay"
figure = "decoder.delay_ns"
max = 50
unit = "ns"
at = {vdd = [1.6, 2.0]}
about = "Decoder delay"

[[spec]]
name = "error"
figure = "error.err_mv"
min = -10
max = 10
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt"]
reason = "mismatch at typical"
about = "Input-to-pad error"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL in Icarus"
about = "Sequencer bench, failed checks"

[[spec]]
name = "decoder_level"
figure = "decoder.level_pct"
min = 90
max = 100
unit = "%"
about = "Decoder output level"

[[spec]]
name = "isolation"
figure = "decoder.iso_db"
min = 60
unit = "dB"
stretch = true
about = "Isolation"

[[bench]]
name = "quiet"
deck = "benches/quiet.sp"

[[spec]]
name = "quiet_charge"
figure = "quiet.charge_pc"
min = -0.1
max = 0.1
unit = "pC"
at = {vin = [0.7, 0.95, 1.2], pad_start = [0, 1]}
about = "Quiet read: charge drawn from the watched node"

[[spec]]
name = "quiet_pin_wake"
figure = "quiet.pin_wake_mv"
min = -50
max = 50
unit = "mV"
at = {vin = [0.7, 0.95, 1.2], pad_start = [0, 1]}
about = "Quiet read: selected pin at wake"

[[spec]]
name = "quiet_pin_pad"
figure = "quiet.pin_pad_mv"
min = -50
max = 50
unit = "mV"
at = {vin = [0.7, 0.95, 1.2], pad_start = [0, 1]}
about = "Quiet read: selected pin while the pad connects"

[[spec]]
name = "quiet_pin_shutdown"
figure = "quiet.pin_shutdown_mv"
min = -50
max = 50
unit = "mV"
at = {vin = [0.7, 0.95, 1.2], pad_start = [0, 1]}
about = "Quiet read: selected pin at shutdown"

[[spec]]
name = "quiet_unselected"
figure = "quiet.unselected_mv"
min = 0
max = 5
unit = "mV"
at = {vin = [0.7, 0.95, 1.2], pad_start = [0, 1]}
about = "Quiet read: unselected pins"
