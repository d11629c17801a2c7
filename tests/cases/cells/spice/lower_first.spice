* Ports lower case, devices upper case
.subckt LOWER_FIRST a y vdd vint vss
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN1 NET1 A VSS VSS sg13_hv_nmos w=1u l=0.45u
xmp0 Y a VDD vdd SG13_HV_PMOS W=2U L=0.45U
XMP1 net1 A VDD VDD sg13_hv_pmos w=2u l=0.45u
.Ends lower_first
