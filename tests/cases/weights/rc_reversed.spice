* Stand-in for net weights: as rc.spice with k and m inverted, so m falls when A rises
* Y = !A as before, and 1 fF more on m adds the same delay
.subckt ifsi_x1 A Y VDD VINT VSS
Bk k VSS V=V(VINT)-V(A)
R1 k m 10k
C1 m VSS 100f
* n1 = m at V_int, for the bench's island probe
Bn1 n1 VSS V=V(m)
By Y VSS V=V(VDD)*V(m)/max(V(VINT),1m)
.ends ifsi_x1
