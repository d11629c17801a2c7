# hv_inv_x1 layout recipe
# Give the column order by hand; a solver comes with the converters
sites = 4
kind = "logic"
lef_class = "CORE"

[[column]]
n = "XMN0"            # device on the NMOS band
p = "XMP0"            # device on the PMOS band; both share the column's poly line
n_left = "s"          # terminal at the column's left: s (source) or d (drain)
p_left = "s"
gate_contact = "left" # side of the poly contact in the N/P gap
