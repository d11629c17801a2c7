* An .ends that names another subcircuit (line 4)
.subckt ends_other A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends hv_inv_x1
