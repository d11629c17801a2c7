* wide_nmos_island: an inverter on V_int whose NMOS finger of 2.32 um is past the NMOS band's 2.31 um
* A split over the VINT island would fit, but the schematic's finger is refused before any split
.subckt wide_nmos_island A Y VDD VINT VSS
XN Y A VSS VSS sg13_hv_nmos w=2.32u l=0.45u ng=1 m=1
XI Y A VINT VINT sg13_hv_pmos w=0.56u l=0.45u ng=2 m=1
.ends wide_nmos_island
