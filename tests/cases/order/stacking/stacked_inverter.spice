* stacked_inverter: an inverter on V_int whose NMOS fits the band over the VINT island, then two pull-ups on V_ext
.subckt stacked_inverter A Y X VDD VINT VSS
XN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XI Y A VINT VINT sg13_hv_pmos w=0.28u l=0.45u ng=1 m=1
XP1 X Y VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XP2 X Y VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends stacked_inverter
