* hv_fill_1: filler, 1 site(s) wide: rails, VINT strap, wells and implants only; no device.
.subckt hv_fill_1 VDD VINT VSS
.ends hv_fill_1
