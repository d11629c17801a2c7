* fanout_x1 ports, without devices
.subckt fanout_x1 A B X Y VDD VINT VSS
.ends
