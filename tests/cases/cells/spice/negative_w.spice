* A device of negative width (line 3).
.subckt negative_w A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=-1u l=0.45u
.ends negative_w
