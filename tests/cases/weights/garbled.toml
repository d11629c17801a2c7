# Case for the weights reader: a table that never closes
run = "T1"

[net.n1
weight = 12
rises = false
