* wide_x1 schematic
* Second stage of a K_r test case: M3 two fingers, M4 two in parallel
.subckt wide_x1 A Y VDD VINT VSS
XM1 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1
XM3 Y n1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM4 Y g VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=2
.ends wide_x1
