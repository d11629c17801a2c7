* eighteen_apart schematic
* Give 18 NMOS no net in common: no two share diffusion, so they need 2 * 18 - 1 = 35 gate columns
.subckt eighteen_apart VDD VINT VSS
XN1 d1 g1 s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 d2 g2 s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN3 d3 g3 s3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN4 d4 g4 s4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN5 d5 g5 s5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN6 d6 g6 s6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN7 d7 g7 s7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN8 d8 g8 s8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN9 d9 g9 s9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN10 d10 g10 s10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN11 d11 g11 s11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN12 d12 g12 s12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN13 d13 g13 s13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN14 d14 g14 s14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN15 d15 g15 s15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN16 d16 g16 s16 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN17 d17 g17 s17 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN18 d18 g18 s18 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends eighteen_apart
