# hv_inv_x1 layout recipe
# The order solver places and wires the devices and sets the width
kind = "logic"
lef_class = "CORE"
