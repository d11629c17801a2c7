# Liberty contents of a made-up cell whose input A drives two outputs
# Nothing is simulated: the test feeds the leakage and the arc figures

[grid]
slews = [0.05, 0.3]
loads = [0.005, 0.05]

[sim]
max_step = 0.002
settle = 0.01
settle_ns_per_pf = 30.0
settle_margin_ns = 1.5

[cell.fanout_x1]
function = { X = "A & B", Y = "!A" }
