* A .subckt that is never closed.
.subckt no_ends A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
