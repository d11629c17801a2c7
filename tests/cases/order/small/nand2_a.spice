* nand2 schematic, the NMOS on Y the narrower
* Y = !(A & B): series NMOS through x, parallel PMOS
.subckt nand2 A B Y VDD VINT VSS
XN1 Y A x VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 x B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP1 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XP2 Y B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends nand2
