# hv_tap before its VDD-edge pSD strip
# The well, implant and marker boxes of the tap as drawn at a1bc0f1, in µm from its lower-left corner
width = 1.44

[boxes]
NWell = [[-0.31, 3.02, 1.75, 6.19]]
pSD = [[0.40, 0.28, 1.04, 2.65]]
DigiBnd = [[-0.50, -0.50, 1.94, 6.38]]
ThickGateOx = [[-0.50, -0.50, 1.94, 6.38]]
