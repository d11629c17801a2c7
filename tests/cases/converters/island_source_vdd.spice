* island PMOS with its source on VDD
.subckt bad A Y VDD VINT VSS
XM2 Y A VDD VINT sg13_hv_pmos w=0.28u l=0.45u ng=1 m=1
.ends bad
