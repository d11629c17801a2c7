* A device of zero width (line 3).
.subckt zero_w A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0 l=0.45u
.ends zero_w
