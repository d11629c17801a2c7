rails: static supply current of the cells with no logic (hv_tap, hv_fill_1, hv_fill_2, hv_fill_4)
* Figures (all in nA), per cell CELL:
*   CELL_ileak = |I(VDD)| + |I(VINT)|   the locked rows hv_*_ileak (max 0.001 nA, hard shorts only).
*                A VDD-to-VINT leak appears in both terms, so it counts twice and cannot cancel.
*   CELL_ivdd, CELL_ivint               the same two currents signed, positive when the supply
*                                       delivers current into the cell (for reading a failure).
* Each cell has its own VDD and VINT sources, so one cell's leak never shows in another's figure.
* VSS of every cell is node 0.
* Analysis: one operating point (DC; capacitors open), so a cell holding only wiring and
* capacitance reads exactly 0.
* signoff supplies the models, the temperature, .param vdd and the corner's params
* (here vint) and the cells' netlists; this deck holds no copy of any of them.
* Cells are `.subckt CELL VDD VINT VSS`.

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
op
* ngspice's i(V) is the current into the source's + node; a supply delivering current reads negative.
let tap_ivdd    = 1e9 * (0 - i(vtap_vdd))
let tap_ivint   = 1e9 * (0 - i(vtap_vint))
let fill1_ivdd  = 1e9 * (0 - i(vfill1_vdd))
let fill1_ivint = 1e9 * (0 - i(vfill1_vint))
let fill2_ivdd  = 1e9 * (0 - i(vfill2_vdd))
let fill2_ivint = 1e9 * (0 - i(vfill2_vint))
let fill4_ivdd  = 1e9 * (0 - i(vfill4_vdd))
let fill4_ivint = 1e9 * (0 - i(vfill4_vint))
let tap_ileak   = abs(tap_ivdd)   + abs(tap_ivint)
let fill1_ileak = abs(fill1_ivdd) + abs(fill1_ivint)
let fill2_ileak = abs(fill2_ivdd) + abs(fill2_ivint)
let fill4_ileak = abs(fill4_ivdd) + abs(fill4_ivint)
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
