# A well-formed rule table for a kit other than ihp-sg13g2.  load() must raise.
kit = "nokit"
grid = 0.005
"Gat.a3" = 0.45

[layers]
Activ = [1, 0]
