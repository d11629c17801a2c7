* ifsi_cc study schematics
* Y = !A; the second IFSI reading, the acc ISI less M5, where M11 alone moves g (doc/topology.md)
* No cell uses these circuits; python -m idle_swing.study runs them through the converter bench
* M11 keeps the paper's charge ratio, 64 um2 of gate against 8.96 um2 on M3 and M4, to the gate area on g

* M11 at 2.3 x 8.4 um, 19.3 um2, against the 2.7 um2 of M4's gate on g
.subckt ifsi_cc A Y VDD VINT VSS

* Invert A on V_int; M2 sits in the VINT island, nine fingers of 0.28 um
XM1 n1 A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1

* Pull b low when n1 is at V_int, against M4 whose gate waits on g
* M9 limits M4 at full drive, so M3 wins, yet passes the small current that a coupled g gives
XM3 b n1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XM9 s4 VSS VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM4 b g s4 VDD sg13_hv_pmos w=6u l=0.45u ng=3 m=1

* Hold g at the rail that b calls for: M6 to V_ext, M7 to 0 V
* M6 is long, so it restores g more slowly than M4 lifts b after the coupled edge
XM6 g b VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XM7 g b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* Couple n1's fall onto g; gate on g, so the channel forms while g sits at V_ext
XM11 n1 g n1 VSS sg13_hv_nmos w=2.3u l=8.4u ng=1 m=1

* Drive the output from b with the plain pair: Y follows g
XM16 Y b VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
XM12 Y b VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM17 Y b VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
XM13 Y b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends ifsi_cc

* ifsi_cc less M11
.subckt ifsi_cc_without_m11 A Y VDD VINT VSS

* Invert A on V_int; M2 sits in the VINT island, nine fingers of 0.28 um
XM1 n1 A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1

* Pull b low when n1 is at V_int, against M4 whose gate waits on g
* M9 limits M4 at full drive, so M3 wins, yet passes the small current that a coupled g gives
XM3 b n1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XM9 s4 VSS VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM4 b g s4 VDD sg13_hv_pmos w=6u l=0.45u ng=3 m=1

* Hold g at the rail that b calls for: M6 to V_ext, M7 to 0 V
* M6 is long, so it restores g more slowly than M4 lifts b after the coupled edge
XM6 g b VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XM7 g b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* Drive the output from b with the plain pair: Y follows g
XM16 Y b VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
XM12 Y b VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM17 Y b VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
XM13 Y b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends ifsi_cc_without_m11

* ifsi_cc with the output stage of the paper's section IV
* The pull-down follows b and the pull-up follows g through M14 and M15. On each edge the device that
* turns off follows the node that moves first, so the pull-up and the pull-down never conduct together
* M11 at 2.3 x 10.5 um, 24.2 um2, against the 3.4 um2 of M4, M14 and M15 on g
.subckt ifsi_cc_split A Y VDD VINT VSS

* Invert A on V_int; M2 sits in the VINT island, nine fingers of 0.28 um
XM1 n1 A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1

* Pull b low when n1 is at V_int, against M4 whose gate waits on g
* M9 limits M4 at full drive, so M3 wins, yet passes the small current that a coupled g gives
XM3 b n1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XM9 s4 VSS VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM4 b g s4 VDD sg13_hv_pmos w=6u l=0.45u ng=3 m=1

* Hold g at the rail that b calls for: M6 to V_ext, M7 to 0 V
* M6 is long, so it restores g more slowly than M4 lifts b after the coupled edge
XM6 g b VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XM7 g b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* Couple n1's fall onto g; gate on g, so the channel forms while g sits at V_ext
XM11 n1 g n1 VSS sg13_hv_nmos w=2.3u l=10.5u ng=1 m=1

* Invert g into z for the pull-up
XM14 z g VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM15 z g VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1

* Pull Y up from z and down from b; M12 and M13 complete each swing beside M16 and M17
XM16 Y z VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
XM12 Y z VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM17 Y b VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
XM13 Y b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends ifsi_cc_split
