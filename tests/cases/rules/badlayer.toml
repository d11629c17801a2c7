# Layer without its datatype
kit = "ihp-sg13g2"
grid = 0.005
"Gat.a3" = 0.45

[layers]
Activ = [1]
