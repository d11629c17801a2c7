* Stand-in for net weights: an ideal copy k of A drives 10 kohm into m, which holds 100 fF
* m crosses V_int/2 one R C delay behind A, and Y = !m turns at that moment on either edge
* 1 fF more on m adds about R ln2 1 fF = 6.9 ps; k, Y and n1 are driven ideally and add nothing
.subckt ifsi_x1 A Y VDD VINT VSS
Bk k VSS V=V(A)
R1 k m 10k
C1 m VSS 100f
* n1 = !m at V_int, for the bench's island probe
Bn1 n1 VSS V=V(VINT)-V(m)
By Y VSS V=V(VDD)*(1-V(m)/max(V(VINT),1m))
.ends ifsi_x1
