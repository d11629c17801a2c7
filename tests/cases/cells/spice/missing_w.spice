* A device without a width (line 3).
.subckt missing_w A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos l=0.45u
.ends missing_w
