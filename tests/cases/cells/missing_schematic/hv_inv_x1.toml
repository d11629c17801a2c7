# Layout recipe of hv_inv_x1: width, LEF class and the transistor order, written in the cell's source
# for this one-gate cell (the order solver of architecture section 7 takes over from the converters on).
sites = 4
kind = "logic"
lef_class = "CORE"

[[column]]
n = "XMN0"            # device on the NMOS band
p = "XMP0"            # device on the PMOS band; both share the column's poly line
n_left = "s"          # terminal at the column's left: s (source) or d (drain)
p_left = "s"
gate_contact = "left" # side of the poly contact in the N/P gap
