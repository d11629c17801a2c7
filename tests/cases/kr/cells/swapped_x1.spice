* swapped_x1 schematic
* Second stage of a K_r test case: M3 a PMOS and M4 an NMOS
.subckt swapped_x1 A Y VDD VINT VSS
XM3 Y n1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=2 m=1
XM4 Y g VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
.ends swapped_x1
