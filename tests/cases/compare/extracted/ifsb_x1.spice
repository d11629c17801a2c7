* ifsb_x1 stand-in after extraction, with its ports in the schematic's order
.subckt ifsb_x1 A X VDD VINT VSS
R1 A VSS 1
.ends ifsb_x1
