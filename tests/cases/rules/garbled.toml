# Table cut off mid-line
kit = "ihp-sg13g2"
grid = 0.005
"Gat.a3" = 0.45
"Gat.a4" = 0.
[layers
Activ = [1, 0]
