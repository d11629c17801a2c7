* Stand-ins for the conv benches: 1 Mohm and 10 pF in series from VDD and from VINT to VSS
* Behind a 10 us ramp to V, tau = 10 us, the current at t after the ramp's start
* is (C V / T) (1 - exp(-T / tau)) exp(-(t - T) / tau): 1887.5 nA from VDD and 686.4 nA from VINT
* at 11 us, the window's start, at 3.3 V and 1.2 V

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
* Charge 10 pF through 1 Mohm from each supply
Rdd VDD cdd 1meg
Cdd cdd VSS 10p
Rint VINT cint 1meg
Cint cint VSS 10p
.ends ifsi_x1

* X = A at V_ext
.subckt ifsb_x1 A X VDD VINT VSS
Xd A d VSS conv_delay
* n1 = !A at V_int, as the island inverter's output
Bn1 n1 VSS V=V(VINT)-V(d)
By X VSS V=V(VDD)*V(d)/max(V(VINT),1m)
* Charge 10 pF through 1 Mohm from each supply
Rdd VDD cdd 1meg
Cdd cdd VSS 10p
Rint VINT cint 1meg
Cint cint VSS 10p
.ends ifsb_x1
