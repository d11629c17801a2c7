island_drain_lift: sg13_hv_pmos in a VINT island with its drain lifted above VINT (design review, issue 6, case 3)
* A plain ngspice deck, not a signoff bench. One sg13_hv_pmos W=1u L=0.45u (ng=1, the kit's default
* drain area and perimeter: ad = w*z1 = 0.34 um2, pd = 2*(w+z1) = 2.68 um) with source, body (the
* NWell island) and gate at VINT = 1.2 V, so the device is off with its drain at VINT; the drain is
* swept from 1.2 V to 3.3 V (the DC sweep runs 1.1 V .. 3.4 V in 10 mV steps so that ngspice's
* `find ... at=` has points on both sides of 1.2 V and 3.3 V). tt, 25 C.
* Run (the kit's .spiceinit loads the PSP OSDI and sets the model search path):
*   mkdir -p build/island && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/island/ &&
*   cp benches/island_drain_lift.sp build/island/ && cd build/island &&
*   PDK=ihp-sg13g2 ngspice -b island_drain_lift.sp
* Prints, all in uA (magnitudes):
*   ib_dX   |I| out of the well (body) terminal into the VINT source Vb: the P+ drain to NWell
*           junction current, the latch-up trigger the case is about;
*   is_dX   |I| through the source terminal into VINT: the channel current, since with the drain
*           above the gate the drain acts as the source and the device turns on;
* at drain voltages X = 1.2, 1.5, 1.8, 2.1, 2.6 and 3.3 V (forward bias of the drain junction 0,
* 0.3, 0.6, 0.9, 1.4 and 2.1 V).
* The drain-bulk junction in the kit's card (sg13g2_moshv_parm.lib, model sg13g2_hv_pmos_psp, read):
*   swjuncap = 3 (junction on; bottom area AB = ad, STI edge LS = pd - w, gate edge LG = w),
*   swjunasym = 0 (drain uses the source-side set), trj = 21 C, imax = 2.4527 mA,
*   idsatrbot = 3.0606e-8 A/m2 (phigbot 1.0641 V), idsatrsti = 3.6127e-15 A/m (phigsti 1.3946 V),
*   idsatrgat = 0, and the bulk network rjundo = 5000*l/w (2250 ohm here) from the drain
*   junction to BI, rwello = 0.001*ng/w (1000 ohm) from BI to the bulk terminal.
* Hand estimate (ideal diode, JUNCAP2 temperature law from the kit's psp103 Verilog-A source,
* 25 C, phit = 25.69 mV): Is = 5.70e-8*0.34e-12 + 8.02e-15*1.68e-6 = 3.29e-20 A.
*   0.6 V forward: Is*exp(0.6/phit) = 0.456 nA (no series drop).
*   1.4 V forward: with the 3250 ohm in series, Vj = 0.926 V and I = 146 uA; without it the
*   diode alone (exponential to 1.01 V, linear above, by imax) would give 67 mA.
* Not in the model: the vertical PNP (P+ drain, NWell, p-substrate). PSP returns the injected hole
* current at its bulk terminal only; the share a real island loses to the substrate is not simulated.

.lib cornerMOShv.lib mos_tt
.temp 25

.param vint=1.2

Vs  s 0 {vint}
Vb  b 0 {vint}
Vg  g 0 {vint}
Vd  d 0 {vint}
XM2 d g s b sg13_hv_pmos w=1u l=0.45u

.dc Vd 1.1 3.4 0.01

* i(Vx) is ngspice's branch current of source Vx; only magnitudes are printed, in uA.
.meas dc ib_d1p2 find par('abs(i(Vb))*1e6') at=1.2
.meas dc ib_d1p5 find par('abs(i(Vb))*1e6') at=1.5
.meas dc ib_d1p8 find par('abs(i(Vb))*1e6') at=1.8
.meas dc ib_d2p1 find par('abs(i(Vb))*1e6') at=2.1
.meas dc ib_d2p6 find par('abs(i(Vb))*1e6') at=2.6
.meas dc ib_d3p3 find par('abs(i(Vb))*1e6') at=3.3
.meas dc is_d1p2 find par('abs(i(Vs))*1e6') at=1.2
.meas dc is_d1p5 find par('abs(i(Vs))*1e6') at=1.5
.meas dc is_d1p8 find par('abs(i(Vs))*1e6') at=1.8
.meas dc is_d2p1 find par('abs(i(Vs))*1e6') at=2.1
.meas dc is_d2p6 find par('abs(i(Vs))*1e6') at=2.6
.meas dc is_d3p3 find par('abs(i(Vs))*1e6') at=3.3

.end
