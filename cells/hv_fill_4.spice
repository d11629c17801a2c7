* hv_fill_4: filler, 4 site(s) wide: rails, VINT strap, wells and implants only; no device.
.subckt hv_fill_4 VDD VINT VSS
.ends hv_fill_4
