* sg13g2_LevelUp stand-in after extraction, with its ports in the CDL's order, as signoff extract writes them
.subckt sg13g2_LevelUp i iovdd o vdd vss
R1 i vss 1
.ends sg13g2_LevelUp
