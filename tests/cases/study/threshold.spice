* ideal_threshold stand-in
* Y = !A with a switching threshold of 0.733 V and a 1 mV tanh edge; full swing within 10 mV from 0.736 V
* Drive Y through 1 kohm, so each edge takes R C and the bench's crossings interpolate
* Tie an n1 to VINT for the bench's island probe
.subckt ideal_threshold A Y VDD VINT VSS
B1 ideal VSS V = V(VDD, VSS) * 0.5 * (1 - tanh((V(A, VSS) - 0.733) / 0.001))
R1 ideal Y 1k
Vn1 n1 VINT 0
.ends ideal_threshold
