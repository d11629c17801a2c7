study_m11: delay of ifsi_x1 with M11 as built, without it, and at the paper's charge ratio
* signoff supplies models, temperature, vdd, vint and the cell ifsi_x1
* The two variants differ from cells/ifsi_x1.spice in M11 alone
* The paper's ratio: M11's gate area over the gate area on g, 64 / 8.96 um2, times 0.81 um2 here, is 5.8 um2

.subckt ifsi_x1_without_m11 A Y VDD VINT VSS
* Invert A on V_int; M2 sits in the VINT island, nine fingers of 0.28 um
XM1 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1

* Pull b low when n1 is at V_int, against the cross-coupled M4
XM3 b n1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM9 s4 VSS VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XM4 b g s4 VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1

* Feed b back onto g: M6 pulls g up through M10, M7 pulls it low when A is at V_int
XM10 s6 VSS VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM6 g b s6 VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
XM7 g A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1

* Drive the output pair from g: Y follows g
XM14 z g VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM15 z g VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM16 Y z VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
XM12 Y z VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM17 Y z VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
XM13 Y z VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends ifsi_x1_without_m11

.subckt ifsi_x1_m11_paper_ratio A Y VDD VINT VSS
* Invert A on V_int; M2 sits in the VINT island, nine fingers of 0.28 um
XM1 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 n1 A VINT VINT sg13_hv_pmos w=2.52u l=0.45u ng=9 m=1

* Pull b low when n1 is at V_int, against the cross-coupled M4
XM3 b n1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XM9 s4 VSS VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XM4 b g s4 VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1

* Feed b back onto g: M6 pulls g up through M10, M7 pulls it low when A is at V_int
XM10 s6 VSS VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM6 g b s6 VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
XM7 g A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1

XM11 g n1 g VSS sg13_hv_nmos w=2.3u l=2.5u ng=1 m=1

* Drive the output pair from g: Y follows g
XM14 z g VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM15 z g VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM16 Y z VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
XM12 Y z VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XM17 Y z VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
XM13 Y z VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends ifsi_x1_m11_paper_ratio

* Drive A with 25 MHz, 100 ps edges; edges at 10, 30, 50, 70, 90 and 110 ns
Va a 0 PULSE(0 {vint} 10n 100p 100p 19.9n 40n)

* Load each cell with 100 fF on its own supplies
Vdd_built vdd_built 0 {vdd}
Vint_built vint_built 0 {vint}
Xbuilt a y_built vdd_built vint_built 0 ifsi_x1
Cbuilt y_built 0 100f
Vdd_without vdd_without 0 {vdd}
Vint_without vint_without 0 {vint}
Xwithout a y_without vdd_without vint_without 0 ifsi_x1_without_m11
Cwithout y_without 0 100f
Vdd_paper vdd_paper 0 {vdd}
Vint_paper vint_paper 0 {vint}
Xpaper a y_paper vdd_paper vint_paper 0 ifsi_x1_m11_paper_ratio
Cpaper y_paper 0 100f

.control
* Run on one thread; the kit's OSDI models would take more
set num_threads=1
tran 2p 115n 0 10p

* Time the third period as the conv bench does: A rises at 90 ns and falls at 110 ns
let in_half = v(vint_built)[0] / 2
let out_half = v(vdd_built)[0] / 2
meas tran in_rise when v(a)=$&in_half rise=3
meas tran in_fall when v(a)=$&in_half fall=3
meas tran built_r when v(y_built)=$&out_half cross=1 td=$&in_rise
meas tran built_f when v(y_built)=$&out_half cross=1 td=$&in_fall
meas tran without_r when v(y_without)=$&out_half cross=1 td=$&in_rise
meas tran without_f when v(y_without)=$&out_half cross=1 td=$&in_fall
meas tran paper_r when v(y_paper)=$&out_half cross=1 td=$&in_rise
meas tran paper_f when v(y_paper)=$&out_half cross=1 td=$&in_fall
let tp_as_built = 1e9 * ((built_r - in_rise) + (built_f - in_fall)) / 2
let tp_without_m11 = 1e9 * ((without_r - in_rise) + (without_f - in_fall)) / 2
let tp_paper_ratio = 1e9 * ((paper_r - in_rise) + (paper_f - in_fall)) / 2

* Find each cell's largest rise of n1 above VINT
let lift_as_built_mv = 1000 * vecmax(v(xbuilt.n1) - v(vint_built))
let lift_without_m11_mv = 1000 * vecmax(v(xwithout.n1) - v(vint_without))
let lift_paper_ratio_mv = 1000 * vecmax(v(xpaper.n1) - v(vint_paper))

* Print the figures in ns and mV
echo "tp_as_built = $&tp_as_built"
echo "tp_without_m11 = $&tp_without_m11"
echo "tp_paper_ratio = $&tp_paper_ratio"
echo "lift_as_built_mv = $&lift_as_built_mv"
echo "lift_without_m11_mv = $&lift_without_m11_mv"
echo "lift_paper_ratio_mv = $&lift_paper_ratio_mv"
echo "idle_swing: deck done"
.endc
.end
