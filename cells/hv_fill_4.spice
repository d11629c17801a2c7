* hv_fill_4 schematic
.subckt hv_fill_4 VDD VINT VSS
.ends hv_fill_4
