* hv_fill_1 schematic
.subckt hv_fill_1 VDD VINT VSS
.ends hv_fill_1
