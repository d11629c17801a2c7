* no_m4_x1 schematic
* Second stage of a K_r test case: M4 left out
.subckt no_m4_x1 A Y VDD VINT VSS
XM3 Y n1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM5 Y g VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
.ends no_m4_x1
