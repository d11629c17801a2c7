* largest_ac: a-c is the larger coupling, written last
.subckt largest_ac a b c VSS
C1 a b 1f
C3 b c 0.5f
C2 a c 2f
.ends largest_ac
