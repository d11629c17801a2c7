* isi_acc_x1 schematic
* Y = !A, from A at V_int to Y at V_ext; the paper's acc ISI, devices keep its names (doc/topology.md)
.subckt isi_acc_x1 A Y VDD VINT VSS

* Invert A on V_int; M2 sits in the VINT island, nine fingers of 0.28 um
XM1 n1 A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1

* Pull b low when n1 is at V_int, against M4 whose gate waits on g
XM3 b n1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM4 b g VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1

* Pass n1 onto g through M5, gate on VINT; M6 lifts g to V_ext once b is low
* M5 stops conducting as g passes V_int less a threshold, so no current runs from VDD into VINT
XM5 g VINT n1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM6 g b VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1

* Couple n1 onto g beside M5: M9, the MOS capacitor M11 and M10 in series
* M9's gate on VINT keeps g's rise to V_ext off n1, as M5's does
XM9 c9 VINT n1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM11 c9 c10 c9 VSS sg13_hv_nmos w=2.86u l=0.45u ng=2 m=1
XM10 g VSS c10 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1

* Drive the output from b: Y follows g
XM7 Y b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM8 Y b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends isi_acc_x1
