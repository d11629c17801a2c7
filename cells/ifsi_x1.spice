* ifsi_x1 schematic
* Y = !A, from A at V_int to Y at V_ext; devices keep the paper's names (doc/topology.md)
.subckt ifsi_x1 A Y VDD VINT VSS

* Invert A on V_int; M2 sits in the VINT island, nine fingers of 0.28 um
XM1 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1

* Pull b low when n1 is at V_int, against the cross-coupled M4
XM3 b n1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1

* Gate M9 from n1: M4's supply gives way while M3 pulls b low, so that b falls below M18's pull
XM9 s4 n1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XM4 b g s4 VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1

* Feed b back onto g: M6 pulls g up through M10, M7 pulls it low when A is at V_int
XM10 s6 VSS VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM6 g b s6 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM7 g A VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=2 m=1

* Hold g low while b is high, so that g cannot float when VDD comes up before VINT
XM18 g b VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1

* Couple n1 onto g through the MOS capacitor M11, gate on n1
XM11 g n1 g VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* Drive the output pair from g: Y follows g
XM14 z g VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM15 z g VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM16 Y z VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XM12 Y z VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XM17 Y z VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
XM13 Y z VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends ifsi_x1
