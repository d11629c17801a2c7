* Stand-ins for the conv benches: a leak from VDD and from VINT to VSS that a slow node turns on
* Each leak is 1 uS times a node that follows its supply through 1 Mohm and 1 nF (tau = 1 ms),
* driven by a controlled source that draws no current. Behind a 10 us ramp to V the leak at t is
* V (1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau)) / 1 Mohm, 0.634 V / 1 Mohm at 1.01 ms, the
* window's end: 2092.0 nA from VDD and 760.7 nA from VINT

* A on D, delayed 0.40 ns after A rises and 0.90 ns after A falls: the larger of two
* copies of A through lossless lines, each matched by 50 ohm
.subckt conv_delay A D VSS
T1 A VSS d1 VSS Z0=50 TD=0.4n
R1 d1 VSS 50
T2 A VSS d2 VSS Z0=50 TD=0.9n
R2 d2 VSS 50
Bd D VSS V=max(V(d1),V(d2))
.ends conv_delay

* The cells scale D from 0 to V_int onto 0 to V_ext: V_ext/2 follows A's V_int/2 crossing by
* the delay; V_int is floored at 1 mV for the cell with VINT at 0 V (and A, D at 0 V)

* Y = !A at V_ext
.subckt ifsi_x1 A Y VDD VINT VSS
Xd A d VSS conv_delay
* n1 = !A at V_int, as the island inverter's output
Bn1 n1 VSS V=V(VINT)-V(d)
By Y VSS V=V(VDD)*(1-V(d)/max(V(VINT),1m))
* Follow each supply through 1 Mohm and 1 nF
Edd edd VSS VDD VSS 1
Rdd edd sdd 1meg
Cdd sdd VSS 1n
Eint eint VSS VINT VSS 1
Rint eint sint 1meg
Cint sint VSS 1n
* Draw 1 uS times the slow node from each supply
Gdd VDD VSS sdd VSS 1u
Gint VINT VSS sint VSS 1u
.ends ifsi_x1

* X = A at V_ext
.subckt ifsb_x1 A X VDD VINT VSS
Xd A d VSS conv_delay
* n1 = !A at V_int, as the island inverter's output
Bn1 n1 VSS V=V(VINT)-V(d)
By X VSS V=V(VDD)*V(d)/max(V(VINT),1m)
* Follow each supply through 1 Mohm and 1 nF
Edd edd VSS VDD VSS 1
Rdd edd sdd 1meg
Cdd sdd VSS 1n
Eint eint VSS VINT VSS 1
Rint eint sint 1meg
Cint sint VSS 1n
* Draw 1 uS times the slow node from each supply
Gdd VDD VSS sdd VSS 1u
Gint VINT VSS sint VSS 1u
.ends ifsb_x1
