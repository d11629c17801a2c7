* Stand-ins: 1 Mohm VDD to VINT in hv_fill_1 and VINT to VSS in hv_fill_4
.subckt hv_tap VDD VINT VSS
.ends hv_tap
.subckt hv_fill_1 VDD VINT VSS
R1 VDD VINT 1meg
.ends hv_fill_1
.subckt hv_fill_2 VDD VINT VSS
.ends hv_fill_2
.subckt hv_fill_4 VDD VINT VSS
R1 VINT VSS 1meg
.ends hv_fill_4
