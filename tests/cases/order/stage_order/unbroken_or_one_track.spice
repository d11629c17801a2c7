* unbroken_or_one_track: a NAND2's pull-down stack with the pull-up of Y by A, and a second pull-up of Z by A
* Abutting the PMOS on VDD runs Y and A across one slot boundary; parting them leaves A alone on a track
.subckt unbroken_or_one_track A B Y Z VDD VINT VSS
XN1 Y A x VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 x B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XP2 Z A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends unbroken_or_one_track
