* hv_tielo schematic
* Drive L_LO from MN0 so that no gate ties straight to a rail
* VINT passes through on its strap
.subckt hv_tielo L_LO VDD VINT VSS
XMN0 L_LO net1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP0 net1 net1 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
.ends hv_tielo
