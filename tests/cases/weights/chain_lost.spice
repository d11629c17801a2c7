* Extracted case for the net map: p lost its label, and a_12_34# carries an extra gate, so no net matches p
.subckt chain A Y VDD VINT VSS
X0 a_12_34# A VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u
X1 a_12_34# A VDD VDD sg13_hv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.45u
X3 q a_12_34# VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.45u
X4 q a_12_34# VDD VDD sg13_hv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u
X5 Y q VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.7u l=0.45u
X6 Y q VDD VDD sg13_hv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.45u
X7 VSS a_12_34# VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.45u
.ends chain
