* sg13g2_LevelUp stand-in that lists its i port twice
.subckt sg13g2_LevelUp i iovdd o vdd vss I
R1 i vss 1
.ends sg13g2_LevelUp
