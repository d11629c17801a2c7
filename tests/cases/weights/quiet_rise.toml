# Case for the weights reader: s4 does not switch, yet reads as rising
run = "T1"

[net.s4]
weight = 1
rises = true
switches = false
