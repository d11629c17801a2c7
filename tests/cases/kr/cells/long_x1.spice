* long_x1 schematic
* Second stage of a K_r test case: M3 longer than the fitted 0.45 um
.subckt long_x1 A Y VDD VINT VSS
XM3 Y n1 VSS VSS sg13_hv_nmos w=3u l=0.46u ng=2 m=1
XM4 Y g VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
.ends long_x1
