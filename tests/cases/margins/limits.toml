# Rows for the margin tests (hand-written)
[[spec]]
name   = "upper"
figure = "bench.upper"
max    = 10.0
unit   = "ps"

[[spec]]
name   = "lower"
figure = "bench.lower"
min    = 3.0
unit   = "GHz"

[[spec]]
name   = "window"
figure = "bench.window"
min    = 2.5
max    = 25.0
unit   = "MHz"

[[spec]]
name    = "soft"
figure  = "bench.soft"
max     = 3.5
stretch = true
