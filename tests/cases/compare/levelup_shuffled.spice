* sg13g2_LevelUp stand-in with its ports shuffled, in capitals, over a + line and before a parameter
.SUBCKT SG13G2_LEVELUP VSS O I
+ vdd IOVDD PARAMS: w=1
R1 I VSS 1
.ENDS SG13G2_LEVELUP
