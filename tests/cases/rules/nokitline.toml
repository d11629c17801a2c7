# A rule table that does not name its kit.  load() must raise.
grid = 0.005
"Gat.a3" = 0.45

[layers]
Activ = [1, 0]
