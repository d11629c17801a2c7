# Case for the weights reader: three nets, one of weight zero and one that does not switch
run = "T1"
cell = "ifsi_x1"

[net.n1]
weight = 12
delay_per_fF = 11.84
rises = false
switches = true

[net.A]
weight = 0
delay_per_fF = 0.0
rises = true
switches = true

[net.s4]
weight = 1
delay_per_fF = 0.65
rises = false
switches = false
