# rows for the limit reader of the crossings script
kind = "models"

[[corner]]
name = "tt"
min = 99

[[spec]]
name = "lower"
figure = "bench.lower"
min = 10
unit = "V/us"

[[spec]]
name = "upper"
figure = "bench.upper"
max = 1000
at = {cpad = ["5p", "10p", "20p"], vdd = 1.62}

[[spec]]
name = "window"
min = 0.49
max = 0.51

[[spec]]
name = "none"
figure = "bench.none"

[[spec]]
name = "garbled"
max = "10 mV"

[[fault]]
name = "lower"
