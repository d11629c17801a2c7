* Stand-in cells for tests/test_rails.py: 1 Mohm from VDD to VINT inside hv_fill_2; the others open
* Ports as the library's: .subckt CELL VDD VINT VSS
.subckt hv_tap VDD VINT VSS
.ends hv_tap
.subckt hv_fill_1 VDD VINT VSS
.ends hv_fill_1
.subckt hv_fill_2 VDD VINT VSS
R1 VDD VINT 1meg
.ends hv_fill_2
.subckt hv_fill_4 VDD VINT VSS
.ends hv_fill_4
