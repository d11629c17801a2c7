* sg13g2_LevelUp stand-in without its vdd port
.subckt sg13g2_LevelUp i iovdd o vss
R1 i vss 1
.ends sg13g2_LevelUp
