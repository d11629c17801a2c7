* negative: a capacitor below zero
.subckt negative A Y VSS
C1 A Y -1f
.ends negative
