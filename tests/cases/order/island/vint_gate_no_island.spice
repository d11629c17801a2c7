* vint_gate: an inverter with its PMOS in the VDD well, passed onto g through an NMOS whose gate is on VINT
.subckt vint_gate A Y VDD VINT VSS
XN n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI n1 A VDD VDD sg13_hv_pmos w=0.56u l=0.45u ng=2 m=1
XM5 g VINT n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM6 g Y VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM7 Y g VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM8 Y g VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends vint_gate
