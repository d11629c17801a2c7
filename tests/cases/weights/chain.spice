* Schematic case for the net map: three inverters, A to p to q to Y
.subckt chain A Y VDD VINT VSS
XM1 p A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 p A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=2 m=1
XM3 q p VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM4 q p VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM5 Y q VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
XM6 Y q VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
.ends chain
