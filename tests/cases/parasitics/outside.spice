* outside: capacitors with no .subckt around them
C1 A VSS 1f
C2 A Y 2f
