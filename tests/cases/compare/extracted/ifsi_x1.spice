* ifsi_x1 stand-in after extraction, with its ports in the schematic's order
.subckt ifsi_x1 A Y VDD VINT VSS
R1 A VSS 1
.ends ifsi_x1
