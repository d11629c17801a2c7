* hv_tiehi: L_HI = 1 on V_ext. MN0, diode-connected, holds net1 near ground; MP0 pulls L_HI to VDD,
* so no gate in the design ties straight to a supply rail. VINT passes through on its strap.
.subckt hv_tiehi L_HI VDD VINT VSS
XMN0 net1 net1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP0 L_HI net1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends hv_tiehi
