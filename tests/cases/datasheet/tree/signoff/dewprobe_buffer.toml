# datasheet test: the drawn buffer
include = "signoff/dewprobe_buffer.limits.toml"

[library]
cells = ["dewprobe_buffer"]
schematic = "build/{cell}.spice"

[[cell]]
name = "dewprobe_buffer"
layout = "build/layout/dewprobe_buffer.gds"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
