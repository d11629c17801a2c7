* Half a finger (line 3).
.subckt fractional_ng A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1.5
.ends fractional_ng
