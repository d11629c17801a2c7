* island_inverter: an inverter on V_int whose PMOS sits in the VINT island, then a pull-up on V_ext
.subckt island_inverter A Y X VDD VINT VSS
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI Y A VINT VINT sg13_hv_pmos w=0.56u l=0.45u ng=2 m=1
XP X Y VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends island_inverter
