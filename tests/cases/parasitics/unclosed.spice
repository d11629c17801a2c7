* unclosed: a .subckt with no .ends
.subckt unclosed A Y VSS
C1 A Y 1f
