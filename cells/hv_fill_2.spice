* hv_fill_2: filler, 2 site(s) wide: rails, VINT strap, wells and implants only; no device.
.subckt hv_fill_2 VDD VINT VSS
.ends hv_fill_2
