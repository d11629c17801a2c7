* sg13g2_LevelUp stand-in with a port the wrapper does not know
.subckt sg13g2_LevelUp i iovdd o vdd vss sub
R1 i vss 1
.ends sg13g2_LevelUp
