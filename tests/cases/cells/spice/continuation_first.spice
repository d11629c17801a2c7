+ XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.subckt continuation_first A Y VDD VINT VSS
.ends continuation_first
