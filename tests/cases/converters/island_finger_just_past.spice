* island PMOS fingers of 0.30 um, just past 0.29
.subckt bad A Y VDD VINT VSS
XM2 n1 A VINT VINT sg13_hv_pmos w=2.7u l=0.45u ng=9 m=1
.ends bad
