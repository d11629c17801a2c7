* hv_tiehi schematic
* Drive L_HI from MP0 so that no gate ties straight to a rail
* VINT passes through on its strap
.subckt hv_tiehi L_HI VDD VINT VSS
XMN0 net1 net1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP0 L_HI net1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends hv_tiehi
