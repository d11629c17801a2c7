* One device named XMN0 and xmn0
.subckt device_twice_upper_first A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
xmn0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends device_twice_upper_first
