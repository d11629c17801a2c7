* latch_m_line: the latch's ports around one device on an M line
* The kit's sg13_hv_nmos is a subcircuit, so ngspice finds no model for the M line.
.subckt latch D G RESET_B Q VDD VSS
MN0 Q D VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP0 Q D VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends latch
