# idle-swing: the design-review findings and what covers them

## 1. Scope

Section 2 is the project's table of the twelve findings of the plan's design review ("idle-swing:
design review of the plan"). For each it names the test or run that covers it today, or the issue that
will. Section 3 holds the cases of the plan's second review (reading only, no simulation behind them
when filed), with the shortest run that showed each where one could be made. "Covered" below means the
named test or run exists and passes in CI; a finding whose part is not built says so.

## 2. Findings of the first review

| # | finding | covered by | state |
|---|---|---|---|
| 1 | V_int-sourced PMOS in the V_ext well | The template reserves the VINT island band (NWell y 0 … 1.22) and puts the VDD well edge NW.b1 = 1.80 µm above it at y = 3.02: `tests/test_template.py` recomputes that clearance and fails a template moved 5 nm past it. The drawn island, the K_r refit by body bias, the `conv_` benches and the power-sequencing runs come with the converter and K_r issues. | partly: template only |
| 2 | Template numbers fail the kit's DRC at the VDD edge | `signoff run` drc and abutment (datasheet, run R1): every one of the seven cells clean alone and in 105 abutted junctions, rows mirrored across both edges; PMOS Activ top at 5.48 (pSD.i1 0.40 to the pSD edge on the VDD edge), NWell to 6.19, the tap's N+ tie inside the PMOS band. `tests/test_template.py` holds pSD.i1 and NW.c1.dig at the VDD edge. | covered |
| 3 | The kit's ORFS platform overrides the block's config | The block issue: its own platform folder and a test of the effective variables. `routed` stands in `signoff/pending`. | not built |
| 4 | Benches do not print the locked figures | `benches/rails.sp` prints `hv_tap_ileak`, `hv_fill_1_ileak`, `hv_fill_2_ileak`, `hv_fill_4_ileak` in nA, which signoff reads for the locked rows (R1: all four met at both corners). The `conv_` benches come with each converter; their rows stand in `signoff/pending`. | covered for the rails rows; converters not built |
| 5 | RESET_B reaches the V_ext flops at 1.2 V | The bank issue (CLK and RESET_B each through an `ifsb_x4`; `levels` on the bank's pins). | not built |
| 6 | Two faults named checks that cannot catch them | The converter issue (`vint_vext_swapped` caught by `spec:ifsb_x1_tp_100f`) and the bank issue (`vint_vext_swapped_bank`, `equal_length_dropped`); each fault stands as a `plan:fault` row in `signoff/pending`. | not built |
| 7 | Summed supply currents hide a VDD-to-VINT path | `benches/rails.sp` sums magnitudes; `tests/test_rails.py` runs it on stand-in cells at the typical corner: 1 MΩ VDD–VINT reads 4200 nA, VINT–VSS 1200 nA, VDD–VSS 3300 nA, each within 1 %, with the other cells below 0.001 nA in the same run. The `conv_` benches' `iq` rows come with the converters. | covered for the rails bench |
| 8 | CI cannot meet 60 minutes on a 2-core machine | `.ci/run` prints each stage's wall and CPU time; `docs/reports/ci_time.md` holds the run pinned to two cores. | covered for this issue's stages; re-measured each issue |
| 9 | Flip-flop constraint characterisation overruns | The characteriser issue (3 × 3 tables, bisection by count, run counts and core-seconds printed) and the flip-flop issue. | not built |
| 10 | Issue order does not fit three-hour steps | The tie and fill cells came with the first cells (this issue); `routed` stands pending until the block issue. | covered by the order of issues so far |
| 11 | The bank's skew runs and proofs overrun | The bank issue (window ≤ 40 ns, stated step, conflict limits with their 2-core time). | not built |
| 12 | K_r hand check too weak | The K_r issue (hand checks at K_r = 1 and K_r = 4). | not built |

## 3. Cases of the second review

Each case below held for the plan. None of the four parts is built yet, so each case stands as a
`review:` row in `signoff/pending`, and the rule it implies is written here for the issue that builds
the part.

### 3.1 Case 1: the bank's data can arrive before its converted clock

Where: the bank's tile (architecture section 12.1) and its skew bench (section 12.3). D passes one
`ifsb_x1` into one flop pin; CLK passes one `ifsb_x4` that drives sixteen clock pins and their
wires. The locked rows bound each converter's delay from above only (1.65 ns at 100 fF, 4.2 ns at
1 pF), so nothing keeps the D path slower than the CLK path plus the flop's hold time: data launched on
a core clock edge can reach the bank's flops before that same edge does, and they capture the new bit.
The skew bench applies one CLK edge and measures only CLK to Q, so it cannot see this. Not simulated:
no converter exists yet.
Rule for the bank: a D-to-CLK hold limit at the bank's pins at both corners, written into the locked
specification with the bank's other limits before any measurement; a bench that changes D just after
CLK; setup and hold published at the bank's pins in its Liberty.

### 3.2 Case 2: the block flow may put V_ext buffers ahead of the converters

Where: the routed block (architecture section 11). The plan names `hv_buf_x4` as the flow's buffer,
and ORFS buffers input ports and repairs nets by default. A V_int port that feeds a converter's A would
then drive an `hv_buf_x4` on V_ext, whose input reads a 1.2 V high as low (design review, finding 5).
DRC is clean and LVS compares with the netlist that already holds the buffer, so `routed` passes.
Not simulated: no block exists yet.
Rule for the block: input-port buffering off, every V_int net marked don't-touch, and a test on the
final netlist that each converter's A connects straight to a V_int port.

### 3.3 Case 3: a lifted drain forward-biases the VINT island

Where: the template's island band (architecture section 3, fact 1) and the device map (section 5.1).
Shortest run that shows it: `benches/island_drain_lift.sp`, one `sg13_hv_pmos` W/L 1/0.45 with
source, gate and well at 1.2 V and its drain swept, ngspice with the kit's tt models at 25 °C. Well
current (µA, magnitude):

| drain (V) | 1.5 | 1.8 | 2.1 | 2.6 | 3.3 |
|---|---|---|---|---|---|
| into the VINT well | 1.2e-8 | 4.6e-4 | 11.9 | 145.9 | 354.3 |
| through the channel | 4.8e-3 | 4.19 | 25.9 | 61.4 | 125.6 |

A hand diode estimate from the model card's junction saturation currents (`idsatrbot`, `idsatrsti`)
with the card's series resistance (`rjundo` + `rwello`, 3250 Ω) gives 146 µA at 2.6 V, so the
junction is in the figure. The PSP model has no vertical PNP, so the share that the substrate collects
(the latch-up path itself) is not simulated. The case holds.
Rule for the converters: every terminal of a VINT-island PMOS stays at or below VINT + 0.3 V in every
state and during edges (0.3 V gives 12 fA into the well at 25 °C in the run above); a node that must
reach V_ext belongs to a device in the VDD well. The converter issue benches the peak drain-to-well
voltage of each island device before layout.

### 3.4 Case 4: the 3.6 V static-current rows can pass on a converter that does not switch

Where: the `iq_lo`, `iq_hi` measurements (architecture section 10) and the locked `*_iq_*_wide` rows.
A converter with a feedback pair can hold its old state when a weak input edge cannot overturn it,
and draw contention current; an operating point solved afresh with A at V_int can land on the switched
state and read a few nA. Not simulated: no converter exists yet.
Rule for the `conv_` benches: `iq_lo` and `iq_hi` are read in a transient after a real input edge
(settle in the opposite state, switch A, hold, then read the currents), and the figure fails unless
the output lies within a stated few millivolts of its correct rail.
