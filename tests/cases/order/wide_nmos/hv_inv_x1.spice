* hv_inv_x1 schematic
* VINT passes through on its strap
.subckt hv_inv_x1 A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=2.32u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends hv_inv_x1
