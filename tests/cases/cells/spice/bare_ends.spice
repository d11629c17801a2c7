* A bare .ends closes the open subcircuit
.subckt bare_ends A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
