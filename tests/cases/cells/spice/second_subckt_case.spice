* The same .subckt twice as twice and TWICE (lines 2 and 5)
.subckt twice A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends twice
.SUBCKT TWICE A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u
.ENDS TWICE
