* no_capacitor: a parsed cell with devices and no capacitor
.subckt no_capacitor A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
.ends no_capacitor
