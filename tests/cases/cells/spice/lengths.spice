* One width and one length written four ways each: 1 um and 0.45 um.
.subckt lengths A Y VDD VINT VSS
XA Y A VSS VSS sg13_hv_nmos w=1u l=450n
XB Y A VSS VSS sg13_hv_nmos w=1um l=0.45u
XC Y A VSS VSS sg13_hv_nmos w=1e-6 l=4.5e-7
XD Y A VSS VSS sg13_hv_nmos w=1000n l=0.45um
.ends lengths
