* Ports upper case, devices lower case
.SUBCKT upper_first A Y VDD VINT VSS
xmn0 y a vss vss SG13_HV_NMOS W=1U L=0.45U
xmn1 net1 a vss vss sg13_hv_nmos w=1u l=0.45u
XMP0 y A vdd VDD Sg13_Hv_Pmos w=2u l=0.45u
xmp1 NET1 a vdd vdd sg13_hv_pmos w=2u l=0.45u
.ENDS UPPER_FIRST
