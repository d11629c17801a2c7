# idle_hv power grid

# Connect the cells' supply pins
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VINT} -pin_pattern {^VINT$} -power
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Lay the Metal1 followpins and the VSS and VDD Metal4 stripes, which become the block's pins
# vint.tcl puts a VINT stripe beside each pair from the same four settings
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {core} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {core} -layer {Metal4} -width $::env(STRIPE_WIDTH) -spacing $::env(STRIPE_SPACING) \
  -pitch $::env(STRIPE_PITCH) -offset $::env(STRIPE_OFFSET)
add_pdn_connect -grid {core} -layers {Metal1 Metal4}
