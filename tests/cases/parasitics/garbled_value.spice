* garbled_value: a capacitor whose value is no number
.subckt garbled_value A Y VSS
C1 A VSS 1f
C2 A Y 2.x5f
.ends garbled_value
