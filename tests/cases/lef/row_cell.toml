# Row cell for the LEF tests
# Three sites (1.44 um) by one row (5.88 um); coordinates in um
# Layers as GDS layer/datatype: 189/4 prBoundary, 8 Metal1, 10 Metal2, 19/0 Via1, 31/0 NWell;
# datatype 0 drawing, 2 pin, 25 text

name = "lef_row_x3"

# pin name, direction, use; the LEF writes the pins in this order
pins = [
  ["A", "INPUT", "SIGNAL"],
  ["Y", "OUTPUT", "SIGNAL"],
  ["VDD", "INOUT", "POWER"],
  ["VINT", "INOUT", "POWER"],
  ["VSS", "INOUT", "GROUND"],
]

# layer, x1, y1, x2, y2
boxes = [
  ["189/4", 0.00, 0.00, 1.44, 5.88],
  # VSS rail centred on y = 0 and a stub touching it
  ["8/0", 0.00, -0.24, 1.44, 0.24],
  ["8/2", 0.00, -0.24, 1.44, 0.24],
  ["8/0", 0.20, 0.24, 0.46, 0.80],
  # VDD rail centred on y = H
  ["8/0", 0.00, 5.64, 1.44, 6.12],
  ["8/2", 0.00, 5.64, 1.44, 6.12],
  # VINT strap, Metal2, centred on y = 0.84
  ["10/0", 0.00, 0.64, 1.44, 1.04],
  ["10/2", 0.00, 0.64, 1.44, 1.04],
  # A: an L drawn as two overlapping boxes
  ["8/0", 0.20, 2.00, 0.46, 3.00],
  ["8/0", 0.20, 2.74, 0.80, 3.00],
  ["8/2", 0.20, 2.00, 0.46, 3.00],
  # Y: one bar drawn as two overlapping boxes
  ["8/0", 1.00, 1.60, 1.26, 3.00],
  ["8/0", 1.00, 2.80, 1.26, 4.00],
  # unlabelled Metal1: internal net, goes to OBS
  ["8/0", 0.20, 4.40, 0.60, 4.70],
  # Via1 on the strap: never written to the LEF
  ["19/0", 0.62, 0.75, 0.81, 0.94],
  # NWell past the outline: SIZE must not follow it
  ["31/0", -0.31, 3.00, 1.75, 6.19],
]

# layer, [x, y] points: an unlabelled Metal2 piece with one 45 degree edge (OBS, POLYGON)
polygons = [
  ["10/0", [[0.30, 3.40], [0.50, 3.60], [0.90, 3.60], [0.90, 3.40]]],
]

# layer, text, x, y
labels = [
  ["8/25", "VSS", 0.72, 0.00],
  ["8/25", "VDD", 0.72, 5.88],
  ["10/25", "VINT", 0.72, 0.84],
  ["8/25", "A", 0.33, 2.50],
  ["8/25", "Y", 1.13, 2.00],
]
