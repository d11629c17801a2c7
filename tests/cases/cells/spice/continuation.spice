* Devices continued over '+' lines, with a comment line and a '$' comment between.
.subckt continuation A Y
+ VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos
+ w=1u l=0.45u
XMP0 Y A VDD VDD
* a comment between a line and its continuation
+ sg13_hv_pmos w=2u $ width of one finger
+ l=0.45u ng=2
.ends continuation
