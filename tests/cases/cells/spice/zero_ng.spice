* No finger (line 3).
.subckt zero_ng A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=0
.ends zero_ng
