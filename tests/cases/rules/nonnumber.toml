# Rule value given as text
kit = "ihp-sg13g2"
grid = 0.005
"Gat.a3" = "0.45um"

[layers]
Activ = [1, 0]
