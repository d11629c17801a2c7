* five_ports schematic
* Give each terminal of one N/P pair on one gate its own port: five pins in four sites
.subckt five_ports G NS ND PS PD VDD VINT VSS
XN1 ND G NS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 PD G PS VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends five_ports
