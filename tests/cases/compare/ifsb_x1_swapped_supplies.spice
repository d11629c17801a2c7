* ifsb_x1 stand-in after extraction with VDD and VINT swapped on its .subckt line
* The bench connects ports by position, so the comparison must refuse it
.subckt ifsb_x1 A X VINT VDD VSS
R1 A VSS 1
.ends ifsb_x1
