# Edge case with a garbled box
# The pSD box has three numbers
width = 0.96

[boxes]
pSD = [[0.0, 3.02, 0.96]]
