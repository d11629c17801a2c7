* narrow_or_short: Y pulled up and x pulled down by C, a PMOS and an NMOS on C between them
* In 2 columns the PMOS share Y and the NMOS x in the middle, and each net runs a column to the other band; in 3 they line up
.subckt narrow_or_short C Y VDD VINT VSS
XP1 Y C VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XP2 Y C x VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XN1 Y C x VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 x C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends narrow_or_short
