# Case for the weights reader: net g has a delay but no weight
run = "T1"

[net.n1]
weight = 12
rises = false
switches = true

[net.g]
delay_per_fF = 3.2
rises = true
switches = true
