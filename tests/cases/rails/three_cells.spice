* Stand-ins without hv_fill_4
.subckt hv_tap VDD VINT VSS
.ends hv_tap
.subckt hv_fill_1 VDD VINT VSS
.ends hv_fill_1
.subckt hv_fill_2 VDD VINT VSS
.ends hv_fill_2
