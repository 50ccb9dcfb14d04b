# datasheet test: the drawn buffer's corners and row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.6
temp = -40

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
cell = "dewprobe_buffer"
at = {cpad = ["5p", "20p"]}
about = "Phase margin of the extracted buffer"
