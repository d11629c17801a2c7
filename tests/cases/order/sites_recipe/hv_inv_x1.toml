# hv_inv_x1 layout recipe
# The order solver places and wires the devices and sets the width
sites = 4
kind = "logic"
lef_class = "CORE"
