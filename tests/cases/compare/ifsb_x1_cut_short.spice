* ifsb_x1 stand-in after extraction, cut off before its .subckt line
R1 A VSS 1
