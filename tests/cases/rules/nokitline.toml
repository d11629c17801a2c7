# Table naming no kit
grid = 0.005
"Gat.a3" = 0.45

[layers]
Activ = [1, 0]
