# Table for another kit
kit = "nokit"
grid = 0.005
"Gat.a3" = 0.45

[layers]
Activ = [1, 0]
