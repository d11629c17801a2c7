* latch schematic
* Hold a and b opposite with two cross-coupled inverters of full band width
.subckt latch a b VDD VINT VSS
XN1 b a VSS VSS sg13_hv_nmos w=2.31u l=0.45u ng=1 m=1
XP1 b a VDD VDD sg13_hv_pmos w=2.06u l=0.45u ng=1 m=1
XN2 a b VSS VSS sg13_hv_nmos w=2.31u l=0.45u ng=1 m=1
XP2 a b VDD VDD sg13_hv_pmos w=2.06u l=0.45u ng=1 m=1
.ends latch
