# Case for the weights reader: a weight of -1, just below the least allowed
run = "T1"

[net.n1]
weight = 12
rises = false
switches = true

[net.g]
weight = -1
rises = true
switches = true
