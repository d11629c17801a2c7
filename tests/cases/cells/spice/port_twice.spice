* The port A listed again as a (line 2)
.subckt port_twice A Y a VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends port_twice
