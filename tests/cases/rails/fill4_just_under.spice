* Stand-in cells for tests/test_rails.py: 3.6667 Tohm from VDD to VSS inside hv_fill_4 (3.3 V / 3.6667e12 ohm = 0.0009 nA, just inside the 0.001 nA row); the others open
* Ports as the library's: .subckt CELL VDD VINT VSS
.subckt hv_tap VDD VINT VSS
.ends hv_tap
.subckt hv_fill_1 VDD VINT VSS
.ends hv_fill_1
.subckt hv_fill_2 VDD VINT VSS
.ends hv_fill_2
.subckt hv_fill_4 VDD VINT VSS
R1 VDD VSS 3.6667e12
.ends hv_fill_4
