rails: leakage of the cells with no logic
* signoff supplies models, temperature, vdd, vint and the cells (.subckt CELL VDD VINT VSS)

* Give each cell its own VDD and VINT sources so one cell's leak stays out of another's figure
Vtap_vdd    tap_vdd    0 {vdd}
Vtap_vint   tap_vint   0 {vint}
Xtap        tap_vdd    tap_vint    0 hv_tap

Vfill1_vdd  fill1_vdd  0 {vdd}
Vfill1_vint fill1_vint 0 {vint}
Xfill1      fill1_vdd  fill1_vint  0 hv_fill_1

Vfill2_vdd  fill2_vdd  0 {vdd}
Vfill2_vint fill2_vint 0 {vint}
Xfill2      fill2_vdd  fill2_vint  0 hv_fill_2

Vfill4_vdd  fill4_vdd  0 {vdd}
Vfill4_vint fill4_vint 0 {vint}
Xfill4      fill4_vdd  fill4_vint  0 hv_fill_4

.control
* Run on one thread; the kit's OSDI models would take more
set num_threads=1

* Solve one operating point: a cell of wiring and capacitance reads exactly 0
op
* Negate i(V): ngspice reads a supply that delivers current as negative
let tap_ivdd    = 1e9 * (0 - i(vtap_vdd))
let tap_ivint   = 1e9 * (0 - i(vtap_vint))
let fill1_ivdd  = 1e9 * (0 - i(vfill1_vdd))
let fill1_ivint = 1e9 * (0 - i(vfill1_vint))
let fill2_ivdd  = 1e9 * (0 - i(vfill2_vdd))
let fill2_ivint = 1e9 * (0 - i(vfill2_vint))
let fill4_ivdd  = 1e9 * (0 - i(vfill4_vdd))
let fill4_ivint = 1e9 * (0 - i(vfill4_vint))
* Sum magnitudes: a VDD-to-VINT leak shows in both terms and cannot cancel
let tap_ileak   = abs(tap_ivdd)   + abs(tap_ivint)
let fill1_ileak = abs(fill1_ivdd) + abs(fill1_ivint)
let fill2_ileak = abs(fill2_ivdd) + abs(fill2_ivint)
let fill4_ileak = abs(fill4_ivdd) + abs(fill4_ivint)
* Print figures in nA; ivdd and ivint are positive into the cell
echo "hv_tap_ileak = $&tap_ileak"
echo "hv_fill_1_ileak = $&fill1_ileak"
echo "hv_fill_2_ileak = $&fill2_ileak"
echo "hv_fill_4_ileak = $&fill4_ileak"
echo "hv_tap_ivdd = $&tap_ivdd"
echo "hv_tap_ivint = $&tap_ivint"
echo "hv_fill_1_ivdd = $&fill1_ivdd"
echo "hv_fill_1_ivint = $&fill1_ivint"
echo "hv_fill_2_ivdd = $&fill2_ivdd"
echo "hv_fill_2_ivint = $&fill2_ivint"
echo "hv_fill_4_ivdd = $&fill4_ivdd"
echo "hv_fill_4_ivint = $&fill4_ivint"
.endc
.end
