# datasheet test: corners and two locked rows
kind = "models"
kit = "sky130"

[models]
no_liberty = "test configuration"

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
name = "wake_up"
figure = "wake.t_wake_us"
max = 2.0
unit = "us"
about = "Wake-up, 10 pF pad"

[[spec]]
name = "model_wake"
figure = "model.wake_error_pct"
min = -15
max = 15
unit = "%"
corners = ["tt"]
reason = "the model is compared at typical"
about = "Model wake-up against the transistors"
