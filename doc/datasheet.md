# idle-swing: datasheet

Thick-oxide cells for IHP SG13G2 (`sg13_hv_nmos`, `sg13_hv_pmos`), row height 5.88 µm, supplies VDD
(V_ext, 3.3 V), VSS and VINT (V_int, 1.2 V, on its own Metal2 strap). This edition covers the row
template and the first seven cells. Every figure names the run that made it; section 5 lists what was
run and what was not.

Runs cited:

- **R1**: `signoff run signoff/idle_swing.toml` (signoff 1.6c), the whole run that `make test` makes,
  on a clean clone pinned to two cores (`taskset -c 0,1 bash .ci/run`); corners `typ_1p20V_3p30V_25C`
  and `slow_1p08V_3p00V_125C`. Verdict `SIGNOFF OPEN`: every failing item is a part not built yet
  and stands in `signoff/pending`.
- **R0**: the first `signoff run signoff/idle_swing.toml --only drc,abutment,lef,lvs,original` on the
  first drawing, before the change of section 1.3.
- **U**: `make unit` (pytest), the template's clearance tests and the rule table's test against the kit.

## 1. Row template

Coordinates in µm in the cell's own frame: x = 0 at the left edge, y = 0 on the VSS edge, y = 5.88 on
the VDD edge. Rows flip (SITE symmetry Y), so each edge meets a mirrored row. All values are computed
by `idle_swing/template.py` from the rule table `tech/sg13g2_rules.toml`, whose values a unit test
holds to the kit's own DRC tables (run U).

### 1.1 Numbers

| item | value (µm) | rule that sets it | confirmed by |
|---|---|---|---|
| SITE `idle_hv` | 0.48 × 5.88 | 0.48 = Metal2 pitch; 5.88 = 14 × 0.42 (Metal1 pitch) | R1 `lef` (site and size of all 7 cells) |
| DigiBnd (16/0), ThickGateOx (44/0) | whole cell and 0.50 past every edge | layout rules section 8.1; TGO.a 0.27, TGO.c 0.34, TGO.e 0.86 | R1 `drc`, `abutment` |
| VSS rail | Metal1, 0.48 wide, centred on y = 0 | M1.a 0.16 | R1 `drc`, `abutment`, `lef` |
| VDD rail | Metal1, 0.48 wide, centred on y = 5.88 | M1.a 0.16 | R1 `drc`, `abutment`, `lef` |
| VINT strap | Metal2, 0.40 wide, centred on y = 0.84, full width in every cell | M2.a 0.20; M2.b 0.21 to a Via1 pad at the lowest access point (0.495 drawn) | R1 `drc`, `abutment`, `lef`; U |
| VDD well edge, pSD edge | y = 3.02 | 1.22 (island band) + NW.b1 1.80 | U (NW.b1 recomputed) |
| NWell | y 3.02 … 6.19, 0.31 past both sides | NW.c1 inside DigiBnd (NW.c1.dig) 0.31 | R1 `drc`, `abutment` |
| pSD band | y 3.02 … 5.88, full width (not in `hv_tap`) | pSD.i1 0.40, pSD.c 0.18 | R1 `drc`, `abutment` |
| NMOS band | Activ y 0.31 … 2.62 | NW.d1.dig 0.31 to a mirrored VINT island across the VSS edge; pSD.j1 0.40 below the pSD edge | R1 `drc`, `abutment` (0.31 against a mirrored island: not yet, see 1.2) |
| PMOS band | Activ y 3.42 … 5.48 | pSD.i1 0.40 at both ends | R1 `drc`, `abutment` |
| P+ Activ to a side edge | at least 0.18 | pSD.c 0.18 | R1 `drc` (cells alone, row ends) |
| gate length | 0.45 both types | Gat.a3 0.45, Gat.a4 0.40 | R1 `lvs` (sizes within 1 %) |
| contacted gate pitch | 0.96 | Cnt.a 0.16, Cnt.f 0.11, Gat.a3 | not yet: the seven cells have one gate at most |
| signal pins | Metal1 on x = 0.24 + 0.48 k, each over y = 1.535 … 3.17, reaching the access points y = 1.68, 2.10, 2.52, 2.94 | Via1 0.19 with V1.c1 0.05 | R1 `lef` (pins on their own nets) |
| tap spacing | `hv_tap` centres at most 36.48 (76 sites) apart | LU.a, LU.b 20 to a tie | U (distance from any point of a row to the nearest tie Activ); the routed block proves it in place |
| VINT island band | NWell y 0 … 1.22 (converter cells only) | NW.b1, NW.c1.dig, pSD.i1, pSD.j1 | not drawn yet: comes with the converters |

### 1.2 What the runs confirmed, and what they could not

- R1 `drc`: the kit's KLayout decks (main and extra rules, DigiBnd values applied) find nothing in any
  of the seven cells, each placed between taps.
- R1 `abutment`: no violation on 105 side-by-side junctions in 14 rows of 5.88 µm, each cell beside
  itself and the others in every flip, rows sharing rails across both edges.
- The island band (y 0 … 1.22) is reserved and its clearance NW.b1 to the VDD well is recomputed by U,
  but no cell draws it yet, so the 0.31 µm from NMOS Activ to a mirrored island across the VSS edge
  (NW.d1.dig) is not yet confirmed by a run. It stays *(confirm)* until the converter issue.
- The contacted gate pitch of 0.96 µm is not exercised by a one-gate cell; the order solver's cells
  confirm it.

### 1.3 Changes the runs forced

- **Signal-net contacts against the rails** (R0). The first drawing put the NMOS drain's lowest contact
  0.07 above its Activ edge, so its Metal1 (endcap 0.05) came 0.10 µm from the VSS rail: R0 reported
  M1.b (0.18) at (1.375, 0.29) in `hv_inv_x1` and at (0.545, 0.29) in `hv_tielo`, and 41 markers
  in the abutment rows. The drawer now keeps the contacts of a signal net at least M1.b + M1.c1 =
  0.23 µm inside the rail's edge (first contact at y ≥ 0.47 in the NMOS band, last at y ≤ 5.41 in
  the PMOS band). No template number changed; R1 is clean.
- **Cell width of a one-gate cell.** A gate with a contact on each side needs 0.07 + 0.16 + 0.11 +
  0.45 + 0.11 + 0.16 + 0.07 = 1.13 µm of Activ (1.09 with the DigiBnd value Cnt.c 0.05), and P+ Activ
  stays 0.18 inside each side edge, so 1.49 µm is needed and 3 sites (1.44) are too narrow. The
  inverter and the tie cells are 4 sites wide. The drawer uses Cnt.c 0.07 (the value outside DigiBnd)
  everywhere.

## 2. Cells

### 2.1 Table

Areas are signoff's `CELL.area_um2` figures of R1 (LVS of the drawn layout); widths from the LEF.

| cell | function | sites | width (µm) | area (µm²) | devices (W/L, µm) | LEF class |
|---|---|---|---|---|---|---|
| `hv_inv_x1` | Y = !A | 4 | 1.92 | 11.29 | MN0 1.0/0.45, MP0 2.0/0.45 | CORE |
| `hv_tiehi` | L_HI = 1 | 4 | 1.92 | 11.29 | MN0 0.5/0.45 (diode), MP0 1.0/0.45 | CORE TIEHIGH |
| `hv_tielo` | L_LO = 0 | 4 | 1.92 | 11.29 | MN0 1.0/0.45, MP0 0.5/0.45 (diode) | CORE TIELOW |
| `hv_tap` | P+ tie on VSS, N+ tie on VDD | 3 | 1.44 | 8.47 | none (ties are wires) | CORE WELLTAP |
| `hv_fill_1` | filler | 1 | 0.48 | 2.82 | none | CORE SPACER |
| `hv_fill_2` | filler | 2 | 0.96 | 5.64 | none | CORE SPACER |
| `hv_fill_4` | filler | 4 | 1.92 | 11.29 | none | CORE SPACER |

Every cell carries the VINT strap; no cell connects a device to it yet. Pins: VDD, VSS (Metal1) and
VINT (Metal2) are LEF power pins with SHAPE ABUTMENT; signal pins are labelled Metal1.

### 2.2 Checks of R1 on the seven cells

| check | result |
|---|---|
| drc | clean, 7 of 7 |
| abutment | clean, 105 junctions |
| lvs | 7 of 7 match (ports, devices, sizes; port order as configured) |
| pex | 7 of 7 extracted (wiring 0.24 … 2.01 fF, C only) |
| lef | size, site, pins and cover pass for 7 of 7 |
| original | 3 of 3 cells with devices differ from all 168 kit cells (cells with no device are not compared) |
| logic | `hv_inv_x1`, `hv_tiehi`, `hv_tielo` agree with their Verilog at both corners; the rails bench stands in for the tap and fills |
| rebuilt | the committed LEF (7 cells and the site) equal the rebuilt ones |
| spec | `hv_tap_ileak`, `hv_fill_1_ileak`, `hv_fill_2_ileak`, `hv_fill_4_ileak`: 0 nA at both corners (limit 0.001 nA) |

### 2.3 Rails bench

`benches/rails.sp` prints, for each cell with no logic, the magnitude of its VDD current plus the
magnitude of its VINT current (nA), each cell on its own supplies, from one operating point. It catches
hard shorts only: a cell with no device draws nothing by construction. Its arithmetic is tested with
stand-in cells at the typical corner (run U): 1 MΩ from VDD to VINT reads 4200 nA, VINT to VSS 1200 nA,
VDD to VSS 3300 nA, each within 1 % of the hand value, while the other cells read below 0.001 nA.

## 3. Not run yet

Liberty, arcs, timing and power figures (the characteriser issue); the routed block and the taps in
place (the block issue); the converters, the flip-flop, the x4 cells and the rivals with their
specification rows; the bank. Each stands in `signoff/pending`.
