* hv_tap: well and substrate ties (architecture section 3): a P+ tie in the NMOS band on VSS and an
* N+ tie in the PMOS band on VDD. The ties are wires, so the schematic holds no device.
.subckt hv_tap VDD VINT VSS
.ends hv_tap
