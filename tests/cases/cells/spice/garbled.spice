* A device line with its body node dropped (line 4).
.subckt garbled A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP0 Y A VDD sg13_hv_pmos w=2u l=0.45u
.ends garbled
