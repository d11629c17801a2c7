* Stand-in cells for tests/test_rails.py: 1 Mohm VDD to VINT in hv_fill_1 (4200 nA) and 1 Mohm VINT to VSS in hv_fill_4 (1200 nA) at once; hv_tap and hv_fill_2 open
* Ports as the library's: .subckt CELL VDD VINT VSS
.subckt hv_tap VDD VINT VSS
.ends hv_tap
.subckt hv_fill_1 VDD VINT VSS
R1 VDD VINT 1meg
.ends hv_fill_1
.subckt hv_fill_2 VDD VINT VSS
.ends hv_fill_2
.subckt hv_fill_4 VDD VINT VSS
R1 VINT VSS 1meg
.ends hv_fill_4
