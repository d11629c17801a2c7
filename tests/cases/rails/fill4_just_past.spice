* Stand-ins: 3e12 ohm VDD to VSS in hv_fill_4, just past the row
.subckt hv_tap VDD VINT VSS
.ends hv_tap
.subckt hv_fill_1 VDD VINT VSS
.ends hv_fill_1
.subckt hv_fill_2 VDD VINT VSS
.ends hv_fill_2
.subckt hv_fill_4 VDD VINT VSS
R1 VDD VSS 3e12
.ends hv_fill_4
