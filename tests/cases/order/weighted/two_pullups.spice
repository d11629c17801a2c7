* two_pullups: a pass NMOS between two nets x and y, each pulled up by a PMOS on the same gate
* Only one PMOS can stand over the NMOS, so only one of x and y gets a span of 0 slots
.subckt two_pullups B VDD VINT VSS
XN x B y VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPX x B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XPY y B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends two_pullups
