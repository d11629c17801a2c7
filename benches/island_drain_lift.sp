island_drain_lift: lifted drain of a VINT-island PMOS
* Run beside the kit's .spiceinit, which loads the PSP OSDI and sets the model path:
*   PDK=ihp-sg13g2 ngspice -b island_drain_lift.sp
* Not modelled: the vertical PNP (P+ drain, NWell, p-substrate). PSP returns the injected hole
* current at its bulk terminal only, so the share the substrate collects is not simulated.

.lib cornerMOShv.lib mos_tt
.temp 25

.param vint=1.2

* Hold source, body and gate at VINT; the drain starts there, off
Vs  s 0 {vint}
Vb  b 0 {vint}
Vg  g 0 {vint}
Vd  d 0 {vint}
XM2 d g s b sg13_hv_pmos w=1u l=0.45u

* Sweep past 1.2 V and 3.3 V so that `find ... at=` has points on both sides
.dc Vd 1.1 3.4 0.01

* Print |I| in uA at drain X V: ib_dX into the well (the drain junction current that triggers latch-up),
* is_dX through the source (the channel: with the drain above the gate, the drain acts as source)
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

.control
* Run on one thread; the kit's OSDI models would take more
* Leave out run: batch mode runs the .dc after this block, and a run here would repeat it
set num_threads=1
.endc

.end
