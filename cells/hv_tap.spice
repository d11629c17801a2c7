* hv_tap schematic
* Ties are wires, so no device
.subckt hv_tap VDD VINT VSS
.ends hv_tap
