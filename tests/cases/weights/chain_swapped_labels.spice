* Extracted case for the net map: the labels p and q sit on each other's nets
.subckt chain A Y VDD VINT VSS
X0 q A VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u
X1 q A VDD VDD sg13_hv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.45u
X3 p q VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.45u
X4 p q VDD VDD sg13_hv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u
X5 Y p VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.7u l=0.45u
X6 Y p VDD VDD sg13_hv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.45u
.ends chain
