* short_or_unbroken: pull-downs of x by A and of Y by C, joined by a PMOS on B
* The PMOS over the gap between the pull-downs meets x and Y each in one slot; abutting them on VSS costs 6 slots
.subckt short_or_unbroken A B C Y VDD VINT VSS
XN1 x A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 Y C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 Y B x VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends short_or_unbroken
