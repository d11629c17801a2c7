* hand: sums checked by hand in tests/test_parasitics.py
.subckt hand A Y VDD VSS
X0 n A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y n VDD VDD sg13_hv_pmos w=1u l=0.45u
C1 A VSS 1f
C2 A VDD 0.5fF $ unit written out
C3 A n 2e-15
C4 n Y 0.25f
C5 n VSS 1.5f
C6 VDD VSS 3f
C7 Y vss 0.75e-15
* a second capacitor between A and n, in the c= form
C8 A n c=1f
C9 Y
+ VDD 250a
.ends hand
