rails with a garbled hv_fill_2_ileak
Vtap_vdd    tap_vdd    0 {vdd}
Vtap_vint   tap_vint   0 {vint}
Xtap        tap_vdd    tap_vint    0 hv_tap
.control
set num_threads=1
op
let tap_ileak = 1e9 * (abs(i(vtap_vdd)) + abs(i(vtap_vint)))
echo "hv_tap_ileak = $&tap_ileak"
echo "hv_fill_1_ileak = 0"
echo "hv_fill_2_ileak = 0.0.1"
echo "hv_fill_4_ileak = 0"
.endc
.end
