* largest_ab: a-b is the larger coupling, written first
.subckt largest_ab a b c VSS
C1 a b 2f
C2 a c 1f
C3 b c 0.5f
.ends largest_ab
