* transmission_gate schematic, the NMOS the wider
* Pass A to Z while EN is high and EN_B low
.subckt transmission_gate A Z EN EN_B VDD VINT VSS
XN1 Z EN A VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP1 Z EN_B A VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends transmission_gate
