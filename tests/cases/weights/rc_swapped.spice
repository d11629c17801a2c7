* Stand-in for net weights: as rc.spice with k and m swapped, so the delay sits on k and m is ideal
.subckt ifsi_x1 A Y VDD VINT VSS
Bm m VSS V=V(A)
R1 m k 10k
C1 k VSS 100f
* n1 = !k at V_int, for the bench's island probe
Bn1 n1 VSS V=V(VINT)-V(k)
By Y VSS V=V(VDD)*(1-V(k)/max(V(VINT),1m))
.ends ifsi_x1
