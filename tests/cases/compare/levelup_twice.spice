* Netlist that defines sg13g2_LevelUp twice, in two port orders
.subckt sg13g2_LevelUp i iovdd o vdd vss
R1 i vss 1
.ends sg13g2_LevelUp
.subckt sg13g2_LevelUp vdd iovdd vss i o
R1 i vss 1
.ends sg13g2_LevelUp
