* inverter_pair schematic, first inverter's devices the narrower
* Drive Y from A through two inverters in a chain
.subckt inverter_pair A Y VDD VINT VSS
XN1 mid A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 mid A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XN2 Y mid VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP2 Y mid VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends inverter_pair
