# Power grid case

# Lay the platform's grid on the tapped floorplan, as the flow's pdn step does
read_db $::env(GRID_ODB)
source $::env(PDN_TCL)
pdngen
source $::env(POST_PDN_TCL)
puts "grid laid"
