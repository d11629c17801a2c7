# ifsi_x1 layout recipe
# Keys as in hv_inv_x1.toml
kind = "logic"
lef_class = "CORE"
