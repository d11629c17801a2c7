* A width that is no length (line 3).
.subckt garbled_length A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1x l=0.45u
.ends garbled_length
