* short_or_abutted: an inverter A to Y beside a pull-down of B by A that drives a pull-up of C
* In 3 columns the shortest wires part a band once; abutting every band costs wire length
.subckt short_or_abutted A Y C VDD VINT VSS
XN1 B A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 C B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XP2 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XN2 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends short_or_abutted
