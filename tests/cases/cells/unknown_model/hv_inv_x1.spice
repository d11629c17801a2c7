* hv_inv_x1: Y = !A on V_ext (VDD, 3.3 V); VINT passes through on its strap (architecture section 4).
* Schematic of the cell, the reference for LVS, logic and characterisation. Units: metres.
.subckt hv_inv_x1 A Y VDD VINT VSS
XMN0 Y A VSS VSS nokit_nmos w=1u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends hv_inv_x1
