* hv_fill_2 schematic
.subckt hv_fill_2 VDD VINT VSS
.ends hv_fill_2
