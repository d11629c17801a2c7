* One device named xmn0 and XMN0
.subckt device_twice_lower_first A Y VDD VINT VSS
xmn0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends device_twice_lower_first
