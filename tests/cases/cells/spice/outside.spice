* A device after .ends, outside any .subckt (line 5).
.subckt outside A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends outside
XMP0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
