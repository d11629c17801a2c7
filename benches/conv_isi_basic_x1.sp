conv_isi_basic_x1: delay, power, static current, island lift and power-up currents of isi_basic_x1
* signoff supplies models, temperature, vdd, vint and the cells (.subckt isi_basic_x1 A Y VDD VINT VSS)
* Y = !A: Y sits at VDD after a hold with A low and at 0 V after a hold with A at V_int

* Drive A with three periods of 25 MHz, 100 ps edges, then hold it low and, after a rising edge, high
* Edges at 10, 30, 50, 70, 90 and 110 ns; the low hold ends at 210 ns, the high hold at 310 ns
Va a 0 PWL(0 0 10n 0 10.1n {vint} 30n {vint} 30.1n 0 50n 0 50.1n {vint} 70n {vint} 70.1n 0
+ 90n 0 90.1n {vint} 110n {vint} 110.1n 0 210n 0 210.1n {vint} 310n {vint})

* Build the delay cells while power_up is 0 and the power-up cells while it is 1
* alterparam and reset switch between them, so that neither run carries the other's cells
.param power_up = 0
.if (power_up == 0)

* Load one cell with 100 fF and one with 1 pF, each on its own supplies
Vdd_100   vdd_100   0 {vdd}
Vint_100  vint_100  0 {vint}
Xdut_100  a y_100 vdd_100 vint_100 0 isi_basic_x1
Cload_100 y_100 0 100f

Vdd_1p    vdd_1p    0 {vdd}
Vint_1p   vint_1p   0 {vint}
Xdut_1p   a y_1p vdd_1p vint_1p 0 isi_basic_x1
Cload_1p  y_1p 0 1p

.else

* Power up each supply alone from 0 V over 10 us, the other held at 0 V
* Start from 0 V, never from a DC solution, which can rest a latch where no power-up leaves it
* Hold each ramp's end to 11 us too, so that a time point falls where the reading starts
Vdd_ramp   vdd_ramp   0 PWL(0 0 10u {vdd} 11u {vdd})
Vint_held  vint_held  0 0
Xdut_vdd_first 0 y_vdd_first vdd_ramp vint_held 0 isi_basic_x1
Cload_vdd_first y_vdd_first 0 100f

Vdd_held_lo  vdd_held_lo  0 0
Vint_ramp_lo vint_ramp_lo 0 PWL(0 0 10u {vint} 11u {vint})
Xdut_vint_first_lo 0 y_vint_first_lo vdd_held_lo vint_ramp_lo 0 isi_basic_x1
Cload_vint_first_lo y_vint_first_lo 0 100f

* Raise A with VINT, as the logic that drives it does
Va_ramp      a_ramp       0 PWL(0 0 10u {vint} 11u {vint})
Vdd_held_hi  vdd_held_hi  0 0
Vint_ramp_hi vint_ramp_hi 0 PWL(0 0 10u {vint} 11u {vint})
Xdut_vint_first_hi a_ramp y_vint_first_hi vdd_held_hi vint_ramp_hi 0 isi_basic_x1
Cload_vint_first_hi y_vint_first_hi 0 100f

.endif

.control
* Run on one thread; the kit's OSDI models would take more
set num_threads=1

* Step at most 10 ps over the whole 310 ns window
tran 2p 310n 0 10p

* Read the rails from the run
let ext = v(vdd_100)[0]
let int = v(vint_100)[0]
let in_half = int / 2
let out_half = ext / 2

* Time the third period: A rises at 90 ns and falls at 110 ns; take the next crossing of V_ext/2
meas tran in_rise when v(a)=$&in_half rise=3
meas tran in_fall when v(a)=$&in_half fall=3
meas tran out_100_after_rise when v(y_100)=$&out_half cross=1 td=$&in_rise
meas tran out_100_after_fall when v(y_100)=$&out_half cross=1 td=$&in_fall
meas tran out_1p_after_rise when v(y_1p)=$&out_half cross=1 td=$&in_rise
meas tran out_1p_after_fall when v(y_1p)=$&out_half cross=1 td=$&in_fall
let tp_100f = 1e9 * ((out_100_after_rise - in_rise) + (out_100_after_fall - in_fall)) / 2
let tp_1p = 1e9 * ((out_1p_after_rise - in_rise) + (out_1p_after_fall - in_fall)) / 2

* Average the power of both supplies over the two whole periods from 50 ns to 130 ns
* Negate i(V): ngspice reads a supply that delivers current as negative
meas tran q_vdd_100 integ i(vdd_100) from=50n to=130n
meas tran q_vint_100 integ i(vint_100) from=50n to=130n
meas tran q_vdd_1p integ i(vdd_1p) from=50n to=130n
meas tran q_vint_1p integ i(vint_1p) from=50n to=130n
let p_100f = 1e6 * (0 - ext * q_vdd_100 - int * q_vint_100) / 80e-9
let p_1p = 1e6 * (0 - ext * q_vdd_1p - int * q_vint_1p) / 80e-9
let dpp_100f = tp_100f * p_100f
let dpp_1p = tp_1p * p_1p

* Read the static currents at the end of each hold, positive into the cell, in nA
meas tran i_vdd_lo find i(vdd_100) at=209.9n
meas tran i_vint_lo find i(vint_100) at=209.9n
meas tran i_vdd_hi find i(vdd_100) at=309.9n
meas tran i_vint_hi find i(vint_100) at=309.9n
let ivdd_lo = -1e9 * i_vdd_lo
let ivint_lo = -1e9 * i_vint_lo
let ivdd_hi = -1e9 * i_vdd_hi
let ivint_hi = -1e9 * i_vint_hi
* Sum magnitudes: a VDD-to-VINT leak shows in both terms and cannot cancel
let iq_lo = abs(ivdd_lo) + abs(ivint_lo)
let iq_hi = abs(ivdd_hi) + abs(ivint_hi)

* Measure each output's distance from its correct rail at the end of each hold
* Take the larger of two values a and b as (a + b + |a - b|) / 2
meas tran y_100_lo find v(y_100) at=209.9n
meas tran y_100_hi find v(y_100) at=309.9n
meas tran y_1p_lo find v(y_1p) at=209.9n
meas tran y_1p_hi find v(y_1p) at=309.9n
let e1 = abs(ext - y_100_lo)
let e2 = abs(ext - y_1p_lo)
let e3 = abs(y_100_hi)
let e4 = abs(y_1p_hi)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let vout_err_mv = 1000 * (e12 + e34 + abs(e12 - e34)) / 2

* Find the island PMOS's highest terminal above VINT: its drain n1 and its gate A
* Its source and body sit on VINT, so the lift is never below 0
let l1 = vecmax(v(xdut_100.n1) - v(vint_100))
let l2 = vecmax(v(xdut_1p.n1) - v(vint_1p))
let l3 = vecmax(v(a) - v(vint_100))
let l12 = (l1 + l2 + abs(l1 - l2)) / 2
let l30 = (l3 + abs(l3)) / 2
let island_lift_mv = 1000 * (l12 + l30 + abs(l12 - l30)) / 2

* Print the first run's figures: ns, uW, fJ, nA and mV
echo "tp_100f = $&tp_100f"
echo "tp_1p = $&tp_1p"
echo "p_100f = $&p_100f"
echo "p_1p = $&p_1p"
echo "dpp_100f = $&dpp_100f"
echo "dpp_1p = $&dpp_1p"
echo "iq_lo = $&iq_lo"
echo "iq_hi = $&iq_hi"
echo "ivdd_lo = $&ivdd_lo"
echo "ivint_lo = $&ivint_lo"
echo "ivdd_hi = $&ivdd_hi"
echo "ivint_hi = $&ivint_hi"
echo "vout_err_mv = $&vout_err_mv"
echo "island_lift_mv = $&island_lift_mv"

* Switch to the power-up cells
alterparam power_up = 1
reset

* Run 1 ms past the ramps at steps of at most 100 ns
* Keep the step fine through the ramps, where the latch settles by a race of its pull-ups
tran 100n 1.01m

* Take the largest sum of magnitudes from 1 us to 1 ms after the ramps, in nA
* Take the larger of A low and A high for the cells with VDD at 0 V
let up_vint_off = abs(i(vdd_ramp)) + abs(i(vint_held))
let up_vdd_off_lo = abs(i(vdd_held_lo)) + abs(i(vint_ramp_lo))
let up_vdd_off_hi = abs(i(vdd_held_hi)) + abs(i(vint_ramp_hi))
meas tran ramp_vint_off max up_vint_off from=11u to=1.01m
meas tran ramp_vdd_off_lo max up_vdd_off_lo from=11u to=1.01m
meas tran ramp_vdd_off_hi max up_vdd_off_hi from=11u to=1.01m
let i_vint_off = 1e9 * ramp_vint_off
let i_vdd_off = 1e9 * (ramp_vdd_off_lo + ramp_vdd_off_hi + abs(ramp_vdd_off_lo - ramp_vdd_off_hi)) / 2

* Print the power-sequencing figures in nA
echo "i_vdd_off = $&i_vdd_off"
echo "i_vint_off = $&i_vint_off"
echo "idle_swing: deck done"
.endc
.end
