* hv_buf_x4 schematic
* Drive X from an output stage of four fingers, each the size of hv_inv_x1
* VINT passes through on its strap
.subckt hv_buf_x4 A X VDD VINT VSS
XMN0 net1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP0 net1 A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN1 X net1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=4 m=1
XMP1 X net1 VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
.ends hv_buf_x4
