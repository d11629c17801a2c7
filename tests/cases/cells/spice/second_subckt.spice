* The same .subckt twice (lines 2 and 5); the reader must not keep one of them silently.
.subckt twice A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends twice
.subckt twice A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends twice
