# A rule value given as text, not a number.  load() must raise.
kit = "ihp-sg13g2"
grid = 0.005
"Gat.a3" = "0.45um"

[layers]
Activ = [1, 0]
