# idle-swing datasheet

## Design

idle-swing gives you thick-oxide cells for IHP SG13G2, built from `sg13_hv_nmos` and `sg13_hv_pmos`. You
place them in rows on the site `idle_hv`. Each cell has three supplies.

| pin | supply | value | layer | LEF |
|---|---|---|---|---|
| VDD | V_ext | 3.3 V | Metal1 rail | USE POWER, SHAPE ABUTMENT |
| VSS | ground | | Metal1 rail | USE GROUND, SHAPE ABUTMENT |
| VINT | V_int | 1.2 V | Metal2 strap of its own | USE POWER, SHAPE ABUTMENT |

Every cell carries the VINT strap. Only the converters connect devices to it, and each ties its own VINT
island to it. Signal pins are Metal1 with USE SIGNAL.

This edition covers the row template, twelve cells, the order solver that places and wires their
transistors, the timing views of the eight cells with logic, the converters and the rivals among them
as level shifters, and the routed block that uses them all. Every figure names the run that made it,
and the section "Not run yet" lists what no run has covered. The design-review findings, with their
severity, fix and covering test, are in `doc/design_review.rst`.

## Runs

| run | what was run |
|---|---|
| R11 | `bash .ci/run` as in R10, with M9 of `ifsi_x1` gated from n1, its 38-site layout, and the rows at V_int = 0.9 V and V_ext = 3.6 V together at 25 °C |
| G1 | `signoff sim` of `conv_ifsi_x1` and `conv_ifsb_x1` on the extracted netlists of commit `b2a6ecd`, at the two corners and at a third of ff models, each at V_ext = 3.0, 3.3 and 3.6 V, V_int = 0.9, 1.0, 1.08 and 1.2 V and 25 and 125 °C; the ff corner came from a scratch configuration that includes `signoff/idle_swing.toml` and adds it |
| S15 | `signoff sim signoff/idle_swing.toml conv_ifsi_x1 conv_ifsb_x1 --schematic -j 3` on the schematics of commit `350018d`, before the commit |
| I4 | `make study` on four cores, on the tree of commit `350018d`, whose study names its run I4 |
| R10 | `bash .ci/run` as in R9, with M18 in `ifsi_x1`, its M9 at 0.3 µm, and the benches' power-up run |
| S12 | `signoff sim signoff/idle_swing.toml conv_ifsi_x1 conv_ifsb_x1 --schematic -j 2` on the schematics that commit `ae60ce3` holds, before the commit |
| S11 | `signoff run signoff/idle_swing.toml --only drc,abutment,lvs,pex,lef,original,spec,rebuilt` on the tree of commit `ae60ce3`, before the commit |
| S10 | `signoff sim signoff/idle_swing.toml conv_ifsi_x1 conv_ifsb_x1` with the benches of commit `0a932fa` on the layouts of commit `0e6fa76`, built by `make order cells` in a scratch work tree |
| I3 | `make study` on four cores, on the tree of commit `ae60ce3`, whose study names its run I3 |
| R9 | `bash .ci/run` as in R8, with the converters resized, the level-shifter Liberty of the converters and the rivals, and all four in the block |
| S9 | `signoff sim signoff/idle_swing.toml conv_ifsi_x1 conv_ifsb_x1 --schematic -j 2` on the resized schematics that commit `9200058` holds, before the commit |
| R8 | `bash .ci/run` as in R7, with the block of eight rows and three tap columns a row, and the platform's grid scripts |
| R7 | `bash .ci/run` as in R6, with NMOS stacked over the island and the weighted wire length in the order |
| T1 | `doc/reports/t1/timing.py` and `compare_step.py` on a clean clone of commit `796394d`, the transient timings and the arc tables at two steps in `doc/reports/ci_time.md` |
| T2 | `doc/reports/t2/constraint_time.py` on the tree of commit `b49d21d`, the constraint run time in `doc/reports/ci_time.md` |
| D1 | `benches/island_drain_lift.sp` on commit `796394d`, the table in `doc/design_review.rst` |
| S5 | `signoff run signoff/idle_swing.toml --only drc,lvs,pex,abutment,lef,original,spec` on the layouts of commit `ba79282`, built by `make order cells lef` before the commit |
| S6 | the `pex` and `spec` checks of S5 on a scratch copy of commit `ba79282` whose `place.stack_fault` also refuses an island contact under another net's contact |
| I2 | `python -m idle_swing.study` (`make study`) on four cores, which writes `doc/isi_study.md` and its two plots, on the tree of commit `9200058` with the study's run name set to I2 |
| I1 | `make study` as in I2, on commit `778349e`, before the converters' resize |
| S8 | `signoff run signoff/idle_swing.toml --only drc,lvs,pex,abutment,lef,original,logic,spec` on the layouts of the rivals `isi_basic_x1` and `isi_acc_x1`, as commit `85b7c30` holds them, before the commit |
| S7 | `idle_swing.order.place.solve` of `ifsb_x1` alone in one process, with the solver and weights of commit `ba79282`, each stage timed |
| W1 | `python -m idle_swing.net_weights CELL` for both converters, on their layouts of commit `4757170` extracted by `signoff extract` |
| K1 | `make kit-extract`, then `signoff run signoff/kit_levelup.toml --only pex` and `python -m idle_swing.compare --kit-netlist build/extracted/kit/sg13g2_LevelUp.spice`, on commit `ba79282`, whose `compare` still had that option; `make compare` now reads the extracted kit cell itself |
| R6 | `bash .ci/run` as in R5, with the converters drawn, their VINT island and their well ties |
| S4 | `idle_swing.order.wiring.solve` on `build/order/ifsi_x1.json` of commit `043766e`, without and then with Metal2 jumpers, with the settings of the order stage |
| S3 | `signoff run signoff/idle_swing.toml --only spec` on the converters' schematics with M2 in nine fingers of 0.28 µm, before they had a layout (`layout = ""` for both, as in R5) |
| R5 | `bash .ci/run` as in R4, with the order stage, `hv_buf_x4` and the block's buffer |
| R4 | `bash .ci/run` as in R3, with `make -j2 test`, the tap with its VDD-edge pSD strip and VINT bridge, and the rows at V_int = 0.9 V |
| R3 | `bash .ci/run` as in R2, with the K_r table and the converters' benches on their schematics |
| R2 | `bash .ci/run` as in R1, with the routed block built before the unit tests |
| R1 | `bash .ci/run`, which builds the cells, their LEF, Liberty and Verilog views, runs the unit tests and then `signoff run signoff/idle_swing.toml` (signoff 1.6c) whole |
| R0 | `signoff run signoff/idle_swing.toml --only drc,abutment,lef,lvs,original` on the first drawing, before the contact change of 1.4 |

R11 ran on a clean clone of commit `b2a6ecd` as `env -u HOME bash .ci/run`, on all eight cores of its
machine. Its verdict was `SIGNOFF OPEN`.

R10 ran on a clean clone of commit `ae60ce3` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R9 ran on a clean clone of commit `9200058` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R8 ran on a clean clone of commit `b49d21d` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R7 ran on a clean clone of commit `ba79282` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R6 ran on a clean clone of commit `043766e` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R5 ran on a clean clone of commit `5fc0fe0` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R4 ran on a clean clone of commit `b436449` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R3 ran on a clean clone of commit `bc70067` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R2 ran on a clean clone of commit `600c6f9` pinned to two cores, as R1 did. Its verdict was also
`SIGNOFF OPEN`.

R1 ran on a clean clone of commit `6c3305b` pinned to two cores, as `taskset -c 0,1 bash .ci/run` with HOME unset. It covered the corners
`typ_1p20V_3p30V_25C` and `slow_1p08V_3p00V_125C`. Its verdict was `SIGNOFF OPEN`, because every item that
failed is a part not built yet and stands in `signoff/pending`.

## 1. Row template

All coordinates are in µm in the cell's own frame. x = 0 is the left edge, y = 0 is the VSS edge and the
VDD edge lies at the top of the site. Rows flip (SITE symmetry Y), so each edge meets a mirrored row.

`idle_swing/template.py` computes every value below from the rule table `tech/sg13g2_rules.toml`.
`tests/test_rules.py`, in the unit stage of R8, holds that table to the kit's own DRC tables.

### 1.1 Numbers

| item | value (µm) | rule that sets it | confirmed by |
|---|---|---|---|
| SITE `idle_hv` | 0.48 × 5.88 | one Metal2 pitch wide, 14 Metal1 pitches of 0.42 high | R1 `lef`, site and size of every cell |
| DigiBnd (16/0), ThickGateOx (44/0) | whole cell and 0.50 past every edge | the kit's layout rules section 8.1, TGO.a 0.27, TGO.c 0.34, TGO.e 0.86 | R1 `drc`, `abutment` |
| VSS and VDD rails | Metal1, 0.48 wide, centred on the VSS and the VDD edge | M1.a 0.16 | R1 `drc`, `abutment`, `lef` |
| VINT strap | Metal2, 0.40 wide, centred on y = 0.84, full width in every cell | M2.a 0.20, M2.b 0.21 to a Via1 pad at the lowest access point (0.495 drawn) | R1 `drc`, `abutment`, `lef`, and U |
| VDD well edge, pSD edge | y = 3.02 | top of the VINT island band plus NW.b1 1.80 | U, which recomputes NW.b1 |
| NWell | from the well edge to y = 6.19, 0.31 past both sides | NW.c1.dig, the value of NW.c1 inside DigiBnd | R1 `drc`, `abutment` |
| pSD band | from the pSD edge to the VDD edge, full width, and in `hv_tap` a full-width strip from y = 5.57 to the VDD edge above the N+ tie | pSD.i1, pSD.c, and in the tap pSD.a 0.31 with pSD.d1 0.03 to the tie | R1 and R4 `drc`, `abutment` |
| NMOS band | Activ y 0.31 … 2.62 | pSD.j1 0.40 below the pSD edge and from a mirrored island's pSD across the VSS edge | R1 `drc`, `abutment`, except against a mirrored island (see 1.3) |
| PMOS band | Activ y 3.42 … 5.48 | pSD.i1 0.40 at both ends | R1 `drc`, `abutment` |
| P+ Activ to a side edge | at least 0.18 | pSD.c | R1 `drc`, cells alone and at row ends |
| gate length | 0.45 for both types | Gat.a3 (NMOS), Gat.a4 0.40 (PMOS) | R1 `lvs`, sizes within 1 % |
| contacted gate pitch | 0.96, a contact column every 0.96 midway between gates, on the site edges from x = 0.48 | Cnt.a 0.16, Cnt.f 0.11, Gat.a3; pSD.c for the first column's Activ | R5 `drc`, `abutment`, `lvs` on `hv_buf_x4`, five gates on shared diffusion |
| signal pins | Metal1 0.16 wide on x = 0.24 + 0.48 k, each over two neighbouring access points of y = 1.68, 2.10, 2.52, 2.94 and 0.145 past them | Via1 0.19 with V1.c1 0.05 | R5 `lef`, pins on their own nets |
| tap spacing | `hv_tap` centres at most 36.48 (76 sites) apart | LU.a, LU.b 20 to a tie | U, from the distance of any point of a row to the nearest tie Activ |
| VINT island | NWell y 0.31 … 1.22, in converter cells only | half of NW.b 0.62 inside the VSS edge, NW.b1 to the VDD well | U; R6 `drc`, `abutment` |
| island P+ Activ | y 0.62 … 0.91, so a finger is at most 0.29 wide | NW.c1.dig inside the island | U; R6 `drc`, `lvs` |
| island pSD | y 0.22 … 1.31 | pSD.i1 round the island's gates | U; R6 `drc` |
| NMOS in an island column | Activ y 1.71 … 2.62 | pSD.j1 from the island's pSD, NW.d1.dig from its NWell | U; no drawn cell puts an NMOS in an island column yet (see 2.2) |
| island N+ tie | Activ y 0.55 … 0.98, one contact column left of the island's first P+ contact, strapped to the VINT strap by a Via1 | NW.e1.dig 0.24 inside the island, pSD.d1 to its pSD | R6 `drc`, `lvs` |
| VDD well tie in a converter | N+ Activ y 4.90 … 5.54 in a hole of the pSD band, under a full-width pSD strip from y = 5.57 to the VDD edge | pSD.d1 round the tie, pSD.a for the strip, pSD.l 0.25 µm² for the hole | R6 `drc`, `lvs` |
| VINT bridge | in `hv_tap` only, Metal2 0.20 wide at the tap's centre, from the VINT strap to the VSS edge | M2.a; see 1.2 | R4 `drc`, `abutment`, `lvs`, `lef`, `routed` |

### 1.2 Edge rule

Rows stack at any site offset, so whatever reaches a cell's VSS or VDD edge meets whatever the mirrored
row has there. Every cell therefore follows one edge rule.

- A well or implant shape that reaches the VSS or VDD edge spans the cell's whole width.
- Only these layers reach an edge. At the VDD edge they are NWell, pSD, DigiBnd and ThickGateOx, and at
  the VSS edge DigiBnd and ThickGateOx.
- Any other well or implant shape stays at least half its space rule inside the edge. For NWell that is
  0.31 µm (NW.b) and for pSD 0.155 µm (pSD.b).

`hv_tap` meets the rule with its pSD strip along the VDD edge. `tests/test_template.py`, in the unit
stage of R8, holds every drawn cell to the rule. It also runs the check on the tap as first drawn, whose missing pSD at the VDD edge let the pSD of two
stacked rows meet at one corner. Design-review case 1 of the third review gives that arrangement.

Islands in two rows that share a VSS edge face each other 0.62 µm apart. The kit's deck takes an NWell's
net from drawn connections only, so the two islands count as one net only when both rows' VINT straps
meet in metal. The bridge of `hv_tap` joins them wherever taps stack, and the block's tap script puts a
tap at the same x in every row.

### 1.3 What the runs confirmed, and what they could not

- In R1, R4, R5 and R6 `drc`, the kit's KLayout decks find nothing in any drawn cell, each placed between taps.
  The decks ran with the main and the extra rules and with the DigiBnd values applied.
- In R1, R4, R5 and R6 `abutment`, no junction shows a violation. Side by side, the rows place each cell beside
  itself and beside the others in every flip. Above and below, across the shared rails, a cell meets itself and a
  sample of the others, so not every pair of cells has met across a rail.
- `tests/test_template.py` recomputes each clearance of the VINT island from the rule table in R8, and R6 confirmed the island as
  the converters draw it. In R6 `abutment` the rows put 22 pairs of islands face to face across a VSS
  edge, 0.62 µm apart, with a tap at the same x in every row, and the kit's deck found nothing.
- `hv_buf_x4` has five gates on shared diffusion, and R5 confirmed the contacted gate pitch on it.

### 1.4 Changes the runs forced

**Signal-net contacts against the rails** (R0). In the first drawing, the lowest contact of the NMOS
drain sat 0.07 above its Activ edge. Its Metal1, with an endcap of 0.05, came 0.10 µm from the VSS
rail. R0 reported M1.b (0.18) at (1.375, 0.29) in `hv_inv_x1` and at (0.545, 0.29) in `hv_tielo`, and 41
markers in the abutment rows. The drawer now keeps the contacts of a signal net at least
M1.b + M1.c1 = 0.23 µm inside the rail's edge. The first contact in the NMOS band is at y ≥ 0.47, and the
last contact in the PMOS band is at y ≤ 5.41. No template number changed, and R1 is clean.

**Cell width of a one-gate cell.** A gate with a contact on each side needs
0.07 + 0.16 + 0.11 + 0.45 + 0.11 + 0.16 + 0.07 = 1.13 µm of Activ. With the DigiBnd value Cnt.c 0.05 it
would need 1.09 µm. P+ Activ also stays pSD.c inside each side edge, so the cell needs 1.49 µm. Three
sites are too narrow, and the inverter and the tie cells are one site wider. The drawer uses the value of
Cnt.c outside DigiBnd everywhere.

## 2. Cells

### 2.1 Table

Areas are signoff's `CELL.area_um2` figures, from LVS of the drawn layout, of R6 for the cells without
an island and of R11 for the converters. Widths come from the LEF.

| cell | function | sites | width (µm) | area (µm²) | devices (W/L, µm) | LEF class |
|---|---|---|---|---|---|---|
| `hv_inv_x1` | Y = !A | 4 | 1.92 | 11.29 | MN0 1.0/0.45, MP0 2.0/0.45 | CORE |
| `hv_buf_x4` | X = A | 12 | 5.76 | 33.87 | MN0 1.0/0.45, MP0 2.0/0.45, MN1 4 × 1.0/0.45, MP1 4 × 2.0/0.45 | CORE |
| `hv_tiehi` | L_HI = 1 | 4 | 1.92 | 11.29 | MN0 0.5/0.45 (diode), MP0 1.0/0.45 | CORE TIEHIGH |
| `hv_tielo` | L_LO = 0 | 4 | 1.92 | 11.29 | MN0 1.0/0.45, MP0 0.5/0.45 (diode) | CORE TIELOW |
| `hv_tap` | P+ tie on VSS, N+ tie on VDD, VINT bridge | 3 | 1.44 | 8.47 | none (ties are wires) | CORE WELLTAP |
| `hv_fill_1` | filler | 1 | 0.48 | 2.82 | none | CORE SPACER |
| `hv_fill_2` | filler | 2 | 0.96 | 5.64 | none | CORE SPACER |
| `hv_fill_4` | filler | 4 | 1.92 | 11.29 | none | CORE SPACER |
| `ifsi_x1` | Y = !A, A at V_int | 38 | 18.24 | 107.25 | 16 devices, M2 in the VINT island as 9 × 0.28/0.45, all listed in `doc/topology.md` | CORE |
| `ifsb_x1` | X = A, A at V_int | 40 | 19.20 | 112.90 | as `ifsi_x1`, with M14 and M15 on b, M9 of 0.6/0.45 with its gate on VSS, and no M18 | CORE |

### 2.2 Transistor order and wiring

The order solver `idle_swing/order/` places and wires the transistors of every cell with logic. You
give a cell its schematic and a recipe that names only its kind and LEF class. The solver splits each
device into its fingers and gives each finger a gate column and a source/drain flip. Fingers of two
bands share a column, and with it one poly line, only when their gates are one net. Neighbours in a band
share diffusion where their facing terminals are one net, and an empty column breaks the diffusion
where they are not.

The solver minimises four figures one after the other. Each stage holds the value of the last and
starts from its placement.

| stage | figure |
|---|---|
| 1 | the cell's width in gate columns |
| 2 | the weighted wire length |
| 3 | diffusion breaks |
| 4 | horizontal Metal1 tracks, the most signal nets that cross the boundary between two neighbouring slots |

The wire length adds each signal net's span in slots, over every band, times the net's weight. The
weight is the delay in ps that 1 fF on the net adds to the cell's bench delay at the slow corner with
100 fF, measured on the extracted netlist with its wiring capacitors removed, and rounded. A net that
adds less than 1 ps a fF, such as the input pin that the bench drives from a source, weighs 1. Wire
length comes before breaks because extraction charges it. `python -m idle_swing.net_weights CELL`
measures the weights, and `cells/weights/CELL.toml` holds them with the run that made them. A cell with
no weights file, such as every cell without an island, weighs each net 1.

| net | `ifsi_x1` weight (ps/fF) | `ifsb_x1` weight (ps/fF) |
|---|---|---|
| A | 0 | 0 |
| n1 | 25 | 28 |
| b | 25 | 59 |
| g | 47 | 21 |
| z | 24 | 21 |
| output | 5 | 5 |
| s4 | 1 | 0 |
| s6 | 0 | 1 |

The weights come from run W1. W1 also weighed each cell's heaviest net again with 4 fF. g of
`ifsi_x1` gave 45.752 ps/fF against 46.820 at 1 fF, and b of `ifsb_x1` gave 56.325 against 58.630.

A PMOS with its body on VINT goes in the VINT island, a third band under the NMOS band. Its fingers
take one run of columns and share diffusion, and its N+ tie sits one contact column to the left. The
island starts in the third column and ends at least one column before the cell's end, so its NWell stays
half of NW.b inside the side edges. A converter also ties its VDD well, above the island, where no PMOS
may stand. The solver refuses a finger wider than its band before it solves and names the rule that
sets the band, so an island finger of 0.30 µm fails on NW.c1.dig.

An NMOS may stand over the island, in Activ from y = 1.71 to 2.62 µm, which keeps NW.d1.dig from the
island's NWell and pSD.j1 from its pSD. Over an island finger it needs the island finger's gate net,
since one poly line serves both, and beside the island it may stand in the columns that the NMOS band
keeps clear, three on the left and two on the right. A device too wide for that band is also offered
the least finger count that fits it, and the solver picks the count. In both converters M1 became
2 × 0.50 µm and M7 4 × 0.75 µm, all six fingers over the island. An NMOS over the island never stands
next to one in the NMOS band. The solver knows the net of each contact over and under the island. A
VSS contact never stands over an island contact of a signal, since both would need the one Metal1
track between the island's pads and the NMOS pads. A VSS contact over a VINT contact is wired to the
rail down the gate column beside it. An island contact under another signal runs along the track to
the gate column beside it, and the wire length counts that run as two slots of its net.

A second solve wires the cell on a grid of slots 0.48 µm apart and rows 0.42 µm apart. Each net gets
Metal1 on the grid, gate contacts in the N/P gap at y = 2.94, poly bars in the gap between neighbouring
gates of one net, and a pin strip on a routing track over two neighbouring access points. In a cell of
up to 12 gate columns one CP-SAT model wires every net. It tries Metal1 and poly alone first, and only
if that has no solution may it add Metal2 jumpers at y = 1.68 … 5.04, clear of the VINT strap. A
jumper keeps M2.b from the access pads of every pin beside the pin's track. A wider cell is wired net
by net on the same grid, with jumpers from the start. Each net takes its cheapest tree. A step of
Metal1 or Metal2 costs its net's weight times over, and twice that beside a net that switches the other
way, and a node that two nets share costs more each round until no node is shared. In S4 the one-model
wiring of `ifsi_x1`, on the order of R6, ended INFEASIBLE without jumpers after 96 s of CPU and UNKNOWN
with them at the limit of 60 units of deterministic time, after 404 s of CPU. That is why the wider
cells are wired net by net.

The CP-SAT solves run with one worker, seed 1, and at most 20,000 conflicts and 10 units of
deterministic time a stage. A stage cut short keeps the value of the placement it returns. The
net-by-net router breaks every tie by node, so the same inputs give the same bytes. An OPTIMAL result
is drawn. A FEASIBLE one is drawn and needs a `plan:order:CELL` row in `signoff/pending`. INFEASIBLE or
UNKNOWN stops the build and names the cell. `build/order/CELL.json` holds the result, and
`doc/reports/order.md` gives each cell's stages, weighted wire length and bound.

| cell | sites | weighted wire length | breaks | tracks | status | Metal2 jumpers |
|---|---|---|---|---|---|---|
| `hv_inv_x1` | 4 | 0 | 0 | 0 | OPTIMAL | none |
| `hv_tiehi` | 4 | 1 | 0 | 1 | OPTIMAL | none |
| `hv_tielo` | 4 | 1 | 0 | 1 | OPTIMAL | none |
| `hv_buf_x4` | 12 | 13 | 0 | 2 | OPTIMAL | none |
| `ifsi_x1` | 40 | 2345 | 6 | 4 | FEASIBLE | 3 nets |
| `ifsb_x1` | 40 | 2164 | 6 | 4 | FEASIBLE | 3 nets |

The figures come from S5. Both converters take 19 gate columns, against 22 in R6. The width stage
stopped at its conflict limit with a bound of 18 columns, the break stage with a bound of 0, and their
wiring proves no bound, so both stand as FEASIBLE in `signoff/pending`. The wire-length stage proved
its value least for the width found. Of the 19 columns, 9 hold the island with six NMOS fingers over
it, and M11 stands in the band over the island in the clear column left of it. Three PMOS share no
gate with an NMOS and need columns of their own. The four cells without an island are solved again with every net weighing 1.
`hv_tiehi` and `hv_tielo` now take the mirror of their R6 order, at the same cost, and their Liberty
figures in 3.2 did not change. `hv_inv_x1` and `hv_buf_x4` are drawn as in R6.

### 2.3 Checks of R11 on the twelve cells

| check | result |
|---|---|
| drc | clean, 12 of 12 |
| abutment | clean, 300 side-by-side junctions in 22 rows |
| lvs | 12 of 12 match in ports, devices and sizes, with the port order as configured; `ifsi_x1` matches 16 devices and `ifsb_x1` 15, their split fingers merged |
| pex | 12 of 12 extracted, C only, wiring 0.24 … 1.87 fF in the one-gate cells and the fillers, 0.60 fF in `hv_tap`, 6.41 fF in `hv_buf_x4`, 20.87 fF in `ifsi_x1`, 20.52 fF in `ifsb_x1`, 18.23 fF in `isi_basic_x1` and 22.14 fF in `isi_acc_x1` |
| lef | size, site, pins and cover pass for 12 of 12 |
| original | 8 of 8 cells with devices differ from all 168 kit cells (cells with no device are not compared) |
| logic | the eight cells with logic agree with their Verilog and Liberty at both corners, and the rails bench stands in for the tap and the fillers |
| liberty, arcs | every item of the eight cells at both corners passes, the four level shifters included (5.8) |
| rebuilt | the committed LEF, Liberty and Verilog views, the order report, the K_r table and the comparison page equal the rebuilt ones |
| faults | all three planted faults are caught: `m11_open` and `ifsb_inner_cut` by `lvs` of `ifsb_x1`, and `vint_vext_swapped` by the output-error row of `ifsb_x1` after extraction |
| spec | `hv_tap_ileak`, `hv_fill_1_ileak`, `hv_fill_2_ileak` and `hv_fill_4_ileak` read 0 nA at both corners, against a limit of 0.001 nA; every row of the converters holds (5.2) |

The two faults of the drawer each patch a copy of `idle_swing/draw/devices.py`, and `make cells` draws
the library again from the committed orders. `m11_open` leaves the gate of M11 with no contact and no
poly bar, and `ifsb_inner_cut` leaves out one sideways Metal1 step of net b.

`vint_vext_swapped` swaps VINT and VDD on the `.subckt` line of `ifsb_x1`. The first stage then never
turns off, and the output stays at 0 V through both holds. The bench's delay measures find no crossing
of V_ext/2, so `signoff` voids the run and the output-error row fails for want of a value.
`tests/test_faults.py` runs the bench on the faulty schematic at the typical corner and holds
`vout_err_mv` to 1000 × V_ext within 3 mV, the full distance of the stuck output from V_ext. It runs
the clean schematic the same way and holds the figure under the row's limit.

### 2.4 Rails bench

`benches/rails.sp` checks the cells with no logic. It puts each cell on its own supplies and, from one
operating point, prints the magnitude of its VDD current plus the magnitude of its VINT current in nA.
It catches hard shorts only, because a cell with no device draws nothing by construction.

`tests/test_rails.py`, in the unit stage of R8, tests its arithmetic with stand-in cells at the typical corner. Each stand-in holds 1 MΩ between
two supplies, and its reading must lie within 1 % of the hand value below. The other cells must read
below the spec limit.

| 1 MΩ from | to | hand value (nA) |
|---|---|---|
| VDD | VINT | 4200 |
| VINT | VSS | 1200 |
| VDD | VSS | 3300 |

## 3. Timing and power

### 3.1 How the views are made

You get one Liberty file for each locked corner, `lib/idle_swing_CORNER.lib`, and Verilog models with a
`specify` block in `cells/CELL.v`. The characteriser `python -m idle_swing.char` makes them from the
netlist that `signoff extract` writes for each cell, with the kit's models at the corner. That is the
netlist that signoff's own checks simulate.

| corner | process | V_ext | V_int | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| `typ_1p20V_3p30V_25C` | tt | 3.3 V | 1.2 V | 25 °C | typical |
| `slow_1p08V_3p00V_125C` | ss | 3.0 V | 1.08 V | 125 °C | worst case |

Each table has seven input transitions and seven loads. You find them in `lib/idle_swing.toml`, and
the Liberty file states them in its templates.

| index | values |
|---|---|
| input transition (ns) | 0.02, 0.05, 0.12, 0.3, 0.6, 1.2, 2.4 |
| load (pF) | 0.001, 0.005, 0.015, 0.035, 0.07, 0.13, 0.25 |

The characteriser drives an input with a straight ramp whose 20 % to 80 % time is the table's input
transition. Each point is one transient in which the input rises and then falls, so one run gives both
edges. All 49 points of an arc run in one ngspice process on one thread, with a largest time step of
2 ps.

| figure | how it is measured |
|---|---|
| delay | from the input at 50 % of its rail to the output at 50 % of its rail |
| transition | the output between 20 % and 80 % of its rail |
| internal energy | the energy from all supplies over the edge, less leakage, and less the load's C·V² where the output rises |
| input capacitance | the charge from the input's source over one edge, divided by the swing, at 0.3 ns and 0.035 pF |
| leakage | the power from all supplies at the operating point of each input state, given to 1 fW |

Each pin's thresholds refer to its own rail, which is VDD for every cell built so far.

### 3.2 Figures

These figures are read from the committed Liberty files. Run R6 rebuilt them and found them equal.
The order solver rewired the inverter in commit `370fcff`. Against the Liberty files committed just
before, in `b6ed302`, its delay and transition tables moved by at most 0.0032 ns at the typical corner
and 0.0046 ns at the slow one, and the input capacitance of A fell by 0.17 fF at both.

| `hv_inv_x1` | typ | slow |
|---|---|---|
| rising delay at 0.3 ns and 0.035 pF (ns) | 0.266 | 0.351 |
| falling delay at 0.3 ns and 0.035 pF (ns) | 0.205 | 0.275 |
| rising delay at 0.02 ns and 0.25 pF (ns) | 1.042 | 1.620 |
| falling delay at 0.02 ns and 0.25 pF (ns) | 0.820 | 1.166 |
| rising transition at 0.02 ns and 0.25 pF (ns) | 1.459 | 2.292 |
| input capacitance of A (fF) | 5.92 | 5.67 |
| leakage with A low (pW) | 0.39 | 26.2 |
| leakage with A high (pW) | 0.71 | 107.0 |

| `hv_buf_x4` | typ | slow |
|---|---|---|
| rising delay at 0.3 ns and 0.035 pF (ns) | 0.245 | 0.334 |
| falling delay at 0.3 ns and 0.035 pF (ns) | 0.288 | 0.382 |
| rising delay at 0.02 ns and 0.25 pF (ns) | 0.400 | 0.601 |
| falling delay at 0.02 ns and 0.25 pF (ns) | 0.380 | 0.564 |
| rising transition at 0.02 ns and 0.25 pF (ns) | 0.376 | 0.590 |
| input capacitance of A (fF) | 6.25 | 6.00 |
| leakage with A low (pW) | 3.25 | 450.8 |
| leakage with A high (pW) | 2.26 | 211.2 |

At 0.25 pF the buffer's rising delay is 2.6 times shorter than the inverter's at the typical corner.

### 3.3 `hv_buf_x4` beside ChipDesign-BV's `sg13g2_hv_buf_4`

ChipDesign-BV's thick-oxide library `sg13g2_stdcell_hv` has a buffer of the same width. Its figures
come from its typical Liberty file `lib/sg13g2_stdcell_hv_typ_3p30V_25C.lib` and its LEF at commit
`34de2ce` of that repository, read by bilinear interpolation at the points below. Ours come from R6.
Both files are at 3.3 V and 25 °C, with delays at 50 % and transitions at 20 % to 80 % of the rail.

| at an input transition of 0.3 ns | `hv_buf_x4` | `sg13g2_hv_buf_4` |
|---|---|---|
| width × height (µm) | 5.76 × 5.88 | 5.76 × 7.14 |
| input capacitance of A (fF) | 6.25 | 9.17 |
| rising delay at 0.035 pF (ns) | 0.245 | 0.291 |
| rising delay at 0.13 pF (ns) | 0.345 | 0.385 |
| falling delay at 0.035 pF (ns) | 0.288 | 0.237 |
| falling delay at 0.13 pF (ns) | 0.377 | 0.349 |

Our cell rises faster and falls slower. Its output stage has PMOS of 8 µm and NMOS of 4 µm, and the
other cell has 10.76 µm and 2.96 µm, read from its netlist. The comparison favours the other cell a
little, because our tables come from the extracted layout and theirs from a netlist without wiring.
Their load axis has no point between 0.0022 pF and 0.206 pF, so their two delays are good to a few
picoseconds.

`hv_tiehi` and `hv_tielo` have no path between their supplies, and their leakage reads 0 at 1 fW.

The Verilog models take their delays from the typical file, at the middle point of the table (0.3 ns
and 0.035 pF). For `hv_inv_x1` this gives `(A => Y) = (0.266, 0.205)`.

### 3.4 Checks of the views

| check | what it found |
|---|---|
| R6 `liberty` | OpenSTA and Yosys read both files without a complaint. Corners, pins, areas and senses agree with the other views, and no arc is missing. |
| R6 `arcs` | signoff simulates the extracted netlist again. Its delays and transitions lie within 1 % of the tables, and its energy, input capacitance and leakage within 0.3 %. |
| R6 `logic` | the four cells agree with their Liberty functions and their Verilog models at both corners. |
| R6 `rebuilt` | the committed Liberty files and Verilog models equal the rebuilt ones. |
| U hand estimate | at 0.02 ns and 0.25 pF the hand estimate gives 0.799 ns falling and 1.017 ns rising, against 0.820 ns and 1.042 ns in the typical table |

The hand estimate takes the current of the output device from a DC sweep of the extracted netlist. It
then integrates C / I from V_ext to V_ext / 2, with C the load plus the 0.68 fF of extracted wiring on
Y. `tests/test_hand_estimate.py` fails when either edge misses its table by 10 % or more. The two
edges differ by about 25 %, so a swapped edge fails it too.

### 3.5 Setup, hold, recovery and removal

`idle_swing/char/constraint.py` finds these constraints by bisection. Each table is 3 × 3, the
bisection stops after a fixed count of steps, and all points of a table run in one ngspice process.
A run passes when the output lies within 10 % of its rail of the stored level at a fixed time after
the clock edge. The table takes the passing end of the last interval. `tests/test_constraint.py`, in the unit stage of R8,
tests it on a small latch
in `tests/cases/char/`. No cell of the library uses it yet, because the flip-flop is not built.

## 4. Routed block

### 4.1 Your own block

You place and route with OpenROAD-flow-scripts on the platform `idle_hv`. Run `make` once in the
checkout. It builds the platform folder `build/platform/idle_hv` from the kit platform's technology
LEF, RC and KLayout files and from `flow/platform/`, and it draws the cells whose GDS the flow merges.

Then follow these steps.

1. Make a folder for your block and copy `flow/block/config.mk` and `flow/block/constraint.sdc` into it.
2. In your `config.mk`, set the variables of the first table below.
3. Run the flow from your folder.

       make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk WORK_HOME=$PWD/work -j1 finish

`FLOW_HOME` is the `flow` folder of OpenROAD-flow-scripts, `/opt/orfs/flow` on the CI machine. Keep
`-j1`, because the flow's Makefile has no rule for two of the `.sdc` files that its steps write, and a
parallel make stops on them. The routed GDS is
`work/results/idle_hv/DESIGN_NAME/base/6_final.gds`.

These are the settings that your `config.mk` gives.

| setting | what you give | `hv_block` |
|---|---|---|
| `PROJECT_ROOT` | the idle-swing checkout | found from the file's place |
| `PLATFORM`, `PLATFORM_DIR` | `idle_hv` and `$(PROJECT_ROOT)/build/platform/idle_hv` | as copied |
| `DESIGN_NAME`, `VERILOG_FILES`, `SDC_FILE` | your top module, its Verilog and its constraints | `hv_block` |
| `DIE_AREA`, `CORE_AREA` | the core's corner on a row height of 5.88 µm and a site width of 0.48 µm | core of eight rows of 160 sites |
| `STRIPE_PITCH`, `STRIPE_OFFSET` | where the supply stripes stand, as in 4.2 | 24.96 and 5.00 µm |
| `OR_SEED` | a fixed seed | 1 |

A copy of `config.mk` outside the checkout cannot find the checkout from its own place. Set
`PROJECT_ROOT` in the file or in your shell. If it names a folder with no built platform, the flow
stops at once and prints the path it tried.

The platform sets everything else with `?=`, so your design can override any of it.

| setting | value |
|---|---|
| `PLACE_SITE` | `idle_hv` |
| `TAPCELL_TCL` | `hv_tap` at each row's start and every 76 sites |
| `FILL_CELLS` | `hv_fill_4`, `hv_fill_2`, `hv_fill_1` |
| `TIEHI_CELL_AND_PORT`, `TIELO_CELL_AND_PORT` | `hv_tiehi L_HI`, `hv_tielo L_LO` |
| `SYNTH_INSBUF` | 0, so that each constant output gets a tie cell of its own (4.3) |
| `MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL` | `hv_buf_x4 A X`, `hv_buf_x4` |
| `DONT_BUFFER_PORTS` | 1, no buffer on any port (4.3) |
| `DONT_USE_CELLS` | the four converters, which the flow may place only where your netlist does (4.3) |
| `VINT_INPUTS`, `PRE_FLOORPLAN_TCL` | each converter's V_int input, and `vint_nets.tcl`, which marks those nets don't-touch (4.3) |
| `GPL_TIMING_DRIVEN` | 0, no timing-driven placement (4.3) |
| `PDN_TCL`, `POST_PDN_TCL` | `pdn.tcl` for VDD and VSS, then `vint.tcl` for VINT (4.2) |
| `STRIPE_WIDTH`, `STRIPE_SPACING` | 1.00 and 0.60 µm |
| `STRIPE_PITCH`, `STRIPE_OFFSET` | 23.04 and 5.00 µm |
| `PRE_CTS_TCL` | `no_clock_tree.tcl`, no clock tree while the library has no flip-flop |
| `MAKE_TRACKS` | Metal1 to Metal5 at x pitch 0.48 µm from 0.24 µm and y pitch 0.42 µm |
| routing layers | Metal2 to Metal5 |
| `LIB_FILES` | the slow corner's Liberty file |
| `GDS_LAYER_MAP` | the kit's `sg13g2.map` in the platform folder |

The tap script keeps every cell's centre within 18.24 µm of a tap's centre, below the 20 µm of LU.b.

Use the platform `idle_hv`, not the kit's `ihp-sg13g2`. The kit's own platform assigns the site, the
tie cells and the buffers with `=` after your design's settings, so it cannot place these cells.
`tests/test_block_flow.py` shows that and checks that the flow takes every value that our two
`config.mk` files set.

### 4.2 Supplies

Your block has three supplies, and the platform's two grid scripts lay all three.

| net | how it reaches the cells |
|---|---|
| VDD, VSS | Metal1 followpins over the rails and Metal4 stripes, from pdngen in `pdn.tcl` |
| VINT | a Metal2 rail over each row's VINT strap, and Metal4 stripes with Via2 and Via3 stacks down to every rail, from `vint.tcl` |

The Metal4 stripes stand in groups of three, VSS, VDD and VINT from left to right, each
`STRIPE_WIDTH` wide and `STRIPE_SPACING` apart. The first VSS stripe is centred `STRIPE_OFFSET` from
the core's left edge, and the group repeats every `STRIPE_PITCH`. A VINT stripe that would run past the
core's right edge is left out. The stripes are the block's supply pins. Change the stripes only
through these four settings, since both scripts read them.

`vint.tcl` draws VINT after pdngen, because pdngen removes a stripe that it cannot connect and does not
see the cells' Metal2 straps. The Metal2 rail runs the full row, so the router never crosses the gaps
that the fillers fill after routing.

The flow stops in the grid step in two cases, and it prints each place.

| message | cause | what you change |
|---|---|---|
| `PDN-9007` | Metal4 stripes of two supplies overlap or stand closer than the technology LEF's Metal4 spacing for their width and length, 0.24 µm for these stripes | `STRIPE_SPACING` or `STRIPE_WIDTH` |
| `PDN-9005` | a VSS via stack comes within Metal2 spacing of a tap's VINT bridge | `STRIPE_PITCH` or `STRIPE_OFFSET` |

The second case needs a choice on a wide core. pdngen drops a via stack from each VSS stripe to every
VSS rail, and the taps stand at the row's start and every 76 sites (36.48 µm), each with its VINT
bridge 0.62 to 0.82 µm from its left edge. Place the VSS stripes so that none lands on a tap column.
At the platform's pitch of 48 sites, the fourth VSS stripe of a core wider than 73 µm stands on the
third tap column. `hv_block` is 76.8 µm wide and sets a pitch of 52 sites (24.96 µm).

### 4.3 Ports, converters, buffers and constant outputs

The platform keeps every port unbuffered (`DONT_BUFFER_PORTS`), because a V_ext buffer reads a 1.2 V
high as low. It also turns timing-driven placement off. That step first removes every buffer from the
netlist (`remove_buffers` in the flow's `global_place.tcl`), and with the ports unbuffered nothing puts
a netlist's `hv_buf_x4` back on an output.

Yosys maps every constant of your design to one `hv_tiehi` or one `hv_tielo`. With `SYNTH_INSBUF` at
its flow default of 1, it would then put an `hv_buf_x4` between that tie cell and each constant output.
The platform sets it to 0, and the floorplan's `repair_tie_fanout` gives each constant output a tie
cell of its own. `hv_block` drives its 8-bit code this way, and `tests/test_block_flow.py` checks that
each bit has its own tie cell and that the tie cells spell the code.

You place a converter by instantiating it in your Verilog, with its A on an input port that carries
V_int and nothing else on that net but other converters' A. Right after synthesis, `vint_nets.tcl`
marks each such net don't-touch, so that no resizer step buffers it. `DONT_USE_CELLS` keeps synthesis and
the resizer from taking a converter as an inverter or a buffer. When the flow has finished, check the
final netlist against the Liberty file, from the checkout.

    cd $PROJECT_ROOT
    .venv/bin/python -m idle_swing.vint_ports YOUR_FOLDER/work/results/idle_hv/DESIGN_NAME/base/6_final.v lib/idle_swing_slow_1p08V_3p00V_125C.lib

It prints each converter's input and the port that drives it. It exits 1 when a cell stands between a
port and a converter, when another cell shares the net, or when a converter's A is open, and it exits
2 when it cannot read a file or the netlist places no level shifter. `make block` runs it on `hv_block`.

The platform names `hv_buf_x4` as the flow's buffer (`MIN_BUF_CELL_AND_PORTS`) and as the cell that
drives the inputs when Yosys maps the logic (`ABC_DRIVER_CELL`). With a buffer in the library, the
resizer's steps run as on any ORFS platform. These are `repair_design` after placement, and
`repair_timing` after the floorplan, after clock-tree synthesis and after global routing.

`flow/platform/no_clock_tree.tcl` still stands in for `clock_tree_synthesis`, because the library has no
flip-flop yet. It builds nothing in a block without registers and stops the flow in a block with
registers. The library has no antenna diode either, and no step repairs antennas.

### 4.4 The block `hv_block`

`flow/block/hv_block.v` lifts four signals from V_int to V_ext, one through each converter and rival,
inverts a 16-bit bus, delays a strobe by 32 inverters and drives it out through `hv_buf_x4`, and it
drives a fixed 8-bit code. Its ports are not buffered. `make block` runs the flow, checks the final
netlist with `python -m idle_swing.vint_ports` (4.3), and `flow/block/report.py` reads the figures from
the routed database. The figures come from R11.

| figure | value |
|---|---|
| die | 86.40 × 58.80 µm |
| core | 3612.7 µm², eight rows of 160 sites |
| `ifsi_x1`, `ifsb_x1`, `isi_basic_x1`, `isi_acc_x1` | 1 each |
| `hv_inv_x1`, `hv_buf_x4`, `hv_tiehi`, `hv_tielo` | 48, 1, 4, 4 |
| `hv_tap` | 24, three in each row |
| `hv_fill_4`, `hv_fill_2`, `hv_fill_1` | 189, 14, 30 |
| Metal4 stripes of VSS, VDD and VINT | 3 each |
| area of the cells with logic | 1112.0 µm² |
| utilisation, taps included | 36.4 % |
| signal wire length | 643.3 µm |

`tests/test_block_flow.py` checks the utilisation against a sum of the LEF sizes, the wire length
against the detailed router's own total, and the cell counts against the final netlist and a count by
hand of `hv_block.v`. It runs the stripe check on the routed block with one more VINT stripe at the
spacing and one grid step inside it, and it lays the grid again on the tapped floorplan with the
stripes at the spacing and one step inside it, where the flow must stop.

In R11, `signoff`'s `routed` check found no DRC violation in the block's GDS, and its LVS matched all
166 devices with one VINT net. `signoff`'s `lvs` check leaves a tap's ties to the wells to this check,
which compares each transistor's body. It found every drawn row cell used as now drawn, the converters
and the rivals included. The items of the two cells not drawn yet stand in `signoff/pending`. The check
does not cover the block's timing, antennas or metal density. The flow's static IR analysis in R2 found every
shape of VDD, VSS and VINT connected, on the block of four rows that R2 built.

## 5. Converters

### 5.1 Cells

| cell | function | ports, in order | input | output |
|---|---|---|---|---|
| `ifsi_x1` | Y = !A | A Y VDD VINT VSS | A, from 0 to V_int | Y, from 0 to V_ext |
| `ifsb_x1` | X = A | A X VDD VINT VSS | A, from 0 to V_int | X, from 0 to V_ext |

You feed VINT from the same supply as the logic that drives A. Both cells draw no static current from
either supply once an edge has settled, and no current runs from VDD to VINT. `doc/topology.md`
describes the circuit, every device and its size, and where it departs from the paper. Both cells are
drawn, with their LEF views, and their Liberty views and Verilog delays come from their extracted
netlists (5.6).

Each converter ties its own wells. The VINT island holds M2 and its N+ tie, and a second N+ tie in a
hole of the pSD band ties the VDD well to VDD. The cell needs a tap for its substrate only, as every
other cell does.

| | `ifsi_x1` | `ifsb_x1` | `sg13g2_LevelUp` |
|---|---|---|---|
| width × height (µm) | 18.24 × 5.88 | 19.20 × 5.88 | 4.75 × 20.04 |
| area (µm²) | 107.25 | 112.90 | 95.2 |
| transistors in the schematic | 16 | 15 | 8 |
| transistors drawn, one a finger | 30 | 29 | 8 |
| wiring capacitance in the extracted netlist (fF) | 20.87 | 20.52 | 9.84 |

Our figures come from R11: the width from the LEF, the area from `signoff`'s `CELL.area_um2`, and the
wiring from its `pex` check. M7 of 4.5 µm stands over the island as five fingers of 0.9 µm. In S5,
before the resize, the wiring was 20.78 and 20.46 fF, and in R6 both converters were 22.08 µm wide,
with 30.69 and 26.53 fF of wiring. The kit cell's size is the bounding box of `sg13g2_LevelUp` in the kit's `sg13g2_io.gds`, and
its transistors are those of `sg13g2_io.cdl`, two of them thin-oxide. Its wiring comes from K1, where
`make kit-extract` extracts it from the kit's GDS with `signoff extract` and `signoff`'s `pex` check
reads it. The kit cell is a pad-ring cell with its own tie and is not drawn to a row, so its area is
not a row cell's footprint. Ours sit in one row of the `idle_hv` site. `ifsi_x1` is 13 % larger and
`ifsb_x1` 19 %.

The layout's targets for this edition were at most 40 sites and at most 15 fF of wiring, on the way to
33 sites and the kit cell's 9.8 fF. Both converters meet the width and miss the wiring. In S5 about
4.1 fF of each lay between the supplies' rails and straps, where the kit cell has 0.19 fF.

`doc/reports/wiring.md` gives the wiring of each signal net of both converters and of the kit cell, from
the netlists of S5 and K1. The largest in our cells is n1, 4.64 fF in `ifsb_x1` and 4.78 fF in
`ifsi_x1`, and next is A, about 4.2 fF in each, whose poly runs over the nine island columns.

### 5.2 Figures on the schematic and after extraction

`benches/conv_ifsi_x1.sp` and `benches/conv_ifsb_x1.sp` drive A with a 25 MHz square wave with 100 ps
edges. Each bench then holds A low for 100 ns and, after a rising edge, high for 100 ns. It takes the
largest step of 10 ps over its 310 ns window. The delay runs from A at V_int/2 to the output at V_ext/2,
as the mean of both edges. The static currents are the sum of the magnitudes of the VDD and VINT
currents at the end of each hold. `signoff` runs each bench at both corners and again at V_ext = 3.6 V.
The rows at V_int = 0.9 V run the same bench with V_int at 0.9 V, where the kit's level shifter does
not switch at the slow corner. The rows of `signoff/idle_swing.toml` run it with V_int at 0.9 V and
V_ext at 3.6 V together, at 25 °C, at both corners, so the slow models meet the widest ratio cold.

The power-sequencing rows come from a second run of each bench, on cells of their own. In one cell VDD
comes up from 0 V over 10 µs while VINT and A stay at 0 V. In two more VINT comes up the same way while
VDD stays at 0 V, with A at 0 V in one and A rising with VINT in the other. Each figure is the largest
sum of the magnitudes of the VDD and VINT currents from 1 µs to 1 ms after the ramp, and for VDD at 0 V
the larger of the two cells. No cell starts from ngspice's DC solution, which can rest the latch in a
state that no power-up reaches.

The table gives each locked row's worst value over those runs and the corner where it fell. The
schematic figures come from S15. The extracted figures come from R11, on the netlist that
`signoff extract` writes from the layout. The kit cell's come from `doc/compare.md` as R11 wrote it,
through the same bench, from the kit's netlist and from its netlist extracted from the kit's GDS.

| row | limit | `ifsi_x1` schematic | `ifsi_x1` extracted | `ifsb_x1` schematic | `ifsb_x1` extracted | `sg13g2_LevelUp` kit netlist | `sg13g2_LevelUp` extracted | corner |
|---|---|---|---|---|---|---|---|---|
| delay at 100 fF (ns) | 1.65 | 1.231 | 1.625 | 1.308 | 1.578 | 1.652 | 1.672 | slow |
| delay-power product at 100 fF (fJ) | 60 | 39.89 | 58.00 | 42.32 | 54.55 | | | slow |
| static current, A low (nA) | 20 | 0.091 | 0.096 | 0.128 | 0.132 | 0.805 | 0.800 | slow |
| static current, A low, V_ext = 3.6 V (nA) | 20 | 0.112 | 0.118 | 0.150 | 0.153 | | | slow |
| static current, A high (nA) | 20 | 0.168 | 0.167 | 0.125 | 0.125 | 1.80 | 1.80 | slow |
| static current, A high, V_ext = 3.6 V (nA) | 20 | 0.186 | 0.183 | 0.140 | 0.140 | | | slow |
| island lift (mV) | 300 | 173 | 111 | 185 | 120 | | | slow |
| output error at the end of a hold (mV) | 10 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | | | slow |
| current with VDD at 0 V (nA) | 1000 | 0.054 | 0.056 | 0.056 | 0.091 | | | slow |
| current with VINT at 0 V (nA) | 1000 | 0.30 | 0.40 | 0.54 | 0.96 | | | slow, and typ for `ifsb_x1` after extraction |
| delay at 100 fF, V_int = 0.9 V (ns) | 4.2 | 2.049 | 2.939 | 2.083 | 2.761 | | | slow |
| output error at the end of a hold, V_int = 0.9 V (mV) | 10 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | | | slow |
| output error at the end of a hold, V_int = 0.9 V, V_ext = 3.6 V, 25 °C (mV) | 10 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | | | typ |
| static current, A low, V_int = 0.9 V, V_ext = 3.6 V, 25 °C (nA) | 20 | 0.0016 | 0.0014 | 0.0026 | 0.0016 | | | typ |
| static current, A high, V_int = 0.9 V, V_ext = 3.6 V, 25 °C (nA) | 20 | 0.0027 | 0.0016 | 0.0016 | 0.0013 | | | typ |

At the typical corner the delay at 100 fF after extraction is 0.925 ns for `ifsi_x1` and 0.904 ns for
`ifsb_x1`, and 0.800 ns for the kit cell. The delay-power product there is 39.48 fJ and 37.47 fJ. With
the slow models at 25 °C, V_int = 0.9 V and V_ext = 3.6 V, the delay at 100 fF after extraction is
4.841 ns for `ifsi_x1` and 4.006 ns for `ifsb_x1`, and no row limits it.

G1 runs both benches on the extracted netlists at every crossing of V_int = 0.9, 1.0, 1.08 and 1.2 V
with V_ext = 3.0, 3.3 and 3.6 V, with tt, ss and ff models at 25 and 125 °C. Both converters switch at
all 72 crossings. The output error stays below 0.001 mV, and the static current is at most 2.3 nA, with
ff models at 125 °C. The largest current after a power-up is 1.5 nA in `ifsi_x1` and 5.2 nA in
`ifsb_x1`. The longest delay at 100 fF is the one with slow models at 25 °C above.

Every binding row holds at both corners, on the schematic and after extraction. The slow delay at
100 fF keeps 25 ps of margin in `ifsi_x1` and 72 ps in `ifsb_x1` after extraction, and the delay-power
product of `ifsi_x1` keeps 2.0 fJ. The stretch goals of 0.8 ns and 30 fJ are missed on the extracted
netlists.

You can bring VDD and VINT up in either order. While VINT is at 0 V, M18 holds node g of `ifsi_x1` low,
so that its predriver and output pair cannot both conduct, and `doc/topology.md` shows how.

Part of the extracted delay is the extraction's own. `signoff extract` gives M11, whose source and
drain are both on g, a source junction of 2.57 µm² and 32.54 µm in `ifsb_x1` and 3.61 µm² and 45.80 µm
in `ifsi_x1`, where its drawn diffusion is 0.20 µm² and 1.81 µm a side. Magic with the kit's extract
style makes the two sides of such a device one terminal and gives it the area and perimeter of the
net's Metal1, since the kit's `*hvndiff` type has no resistance class of its own. A scratch layout of
one NMOS with its source and drain joined showed the same, and the kit's KLayout deck gave the drawn
diffusion on the same layouts. No row fails on it now. It still adds to the extracted delay, and to
the converters' Liberty tables, which come from the same netlists.

S6 checked the stacking rule against a stricter one. With no island contact allowed under another
net's contact, so that M7 cannot stand over the island, both converters take 44 sites, with 23.57 fF
(`ifsi_x1`) and 24.91 fF (`ifsb_x1`) of wiring and 1.961 and 1.988 ns at 100 fF at the slow corner.
The stacked layout is narrower, has less wiring and is faster, so the library keeps it.

The island lift is the largest rise of any terminal of the VINT-island PMOS M2 above VINT, over the
whole run, edges included. Its worst case is the kick that the rising edge of A gives n1 through the
gate of M2 before M1 pulls it down.

### 5.3 K_r of the input stages

`doc/kr.md` gives the K_r tool's tables for both stages. Its table "Second stage as built" holds the
final M3 and M4, with the equations' prediction beside the simulated transfer curve.

### 5.4 Output stage headroom

The paper drives its output with an NPN totem pole. With the output low, the upper NPN holds off about
V_ext between collector and emitter, and with the output high the lower one does. The kit's *SG13G2
Process Specification*, Rev. 1.2, section 3.1, gives NPN13G2_BVCEO, the
collector-emitter breakdown with the base open, as 1.4 V minimum and 1.6 V target.

| V_ext (V) | largest V_CE of either NPN (V) | V_CE over the 1.4 V minimum |
|---|---|---|
| 3.0 | 3.0 | 2.1 times |
| 3.3 | 3.3 | 2.4 times |
| 3.6 | 3.6 | 2.6 times |

A pull-up that stops one V_BE short of V_ext still leaves the lower NPN above the 1.6 V target. The
kit's high-voltage HBT npn13G2V (section 3.3, BVCEO 2.2 V minimum) is still short of 3.0 V. The output
stage is therefore the CMOS pair M16 and M17, with M12 and M13 beside them.

Each of the four output devices sees a largest |V_DS| and |V_GS| of V_ext. The kit states these limits
for the thick-oxide devices.

| figure | value | source |
|---|---|---|
| nominal supply of the thick oxide | 3.3 V | process specification, section 1 |
| largest V_DS | 3.3 V | header of the models `sg13g2_moshv_parm.lib` and `cornerMOShv.lib` |
| largest V_GS | 3.3 V at 27 °C, for L of at least 0.6 µm (NMOS) and 0.5 µm (PMOS) | process specification, sections 2.4 and 2.5 |
| drain breakdown | at least 5.3 V | process specification, sections 2.4 and 2.5 |

At V_ext = 3.0 V the pair keeps 0.3 V below the stated maximum, and at 3.3 V it sits on it. At 3.6 V, the
V_ext of the locked rows with the widest ratio, V_DS and V_GS exceed the stated maximum by 0.3 V, though
they stay well below the drain breakdown. The kit states no maximum above 3.3 V, no V_GS maximum at
L = 0.45 µm, which every device of this library uses, and none at 125 °C. The layout rules allow 0.45 µm
for the thick-oxide NMOS (Gat.a3). You should treat 3.6 V as a corner that the locked rows simulate, not
as a rating of the cells.

### 5.5 Beside the kit's level shifter

`doc/compare.md` sets both converters beside the kit's `sg13g2_LevelUp` at both corners, with the delay
at 100 fF and 1 pF, the power and the static current. `python -m idle_swing.compare` runs all three
cells on their extracted netlists, and again on the converters' schematics and the kit's netlist,
through the same bench. `signoff`'s rebuilt check holds the committed page equal to the one that `make`
writes. After extraction the converters are faster than the kit cell at the slow corner and slower at
the typical one, at 100 fF and at 1 pF alike. Their static current after extraction is at least 6
times below the kit cell's at the slow corner and over 100 times below it at the typical one.

### 5.6 The rivals

`isi_basic_x1` and `isi_acc_x1` are the paper's basic and acc ISI, rebuilt as `doc/topology.md`
describes. Both give Y = !A, with the ports of `ifsi_x1`, and you use them as the library's converters
only to compare. The order solver places and wires them as it does the converters. M5, and M9 in
`isi_acc_x1`, have their gates on VINT, and the router takes VINT from a strap of the island to those
gates. A cell without an island refuses a gate on VINT, since no VINT strap is there to reach.

| | `isi_basic_x1` | `isi_acc_x1` |
|---|---|---|
| width (sites) | 36 | 44 |
| area (µm²) | 101.61 | 124.19 |
| transistors in the schematic | 8 | 11 |
| transistors drawn, one a finger | 23 | 27 |
| wiring capacitance in the extracted netlist (fF) | 18.23 | 22.14 |
| delay at 100 fF after extraction, slow (ns) | 2.328 | 2.767 |
| delay at 100 fF after extraction, typ (ns) | 1.198 | 1.381 |
| static current, A high, after extraction, slow (nA) | 0.124 | 0.551 |

The figures come from S8. Both rivals are clean in drc, abutment, lvs, pex, lef and original, and their
extracted netlists agree with their Verilog models at both corners. Their stretch rows of 1.65 ns at
100 fF miss at the slow corner, and their static-current rows hold. The benches stay as they are. They
have level-shifter Liberty views as the converters do (5.8), and the routed block places both.

### 5.7 Both readings and the rivals on one bench

`doc/isi_study.md` sets the basic ISI, the acc ISI, both readings of the IFSI and `sg13g2_LevelUp` side
by side at both corners, each on its schematic or the kit's netlist, with M11's effect in each reading,
the lowest V_int at which each converts, and plots of delay against V_int and against load. Its figures
come from run I4. `doc/topology.md` explains why the library keeps its first reading. At V_ext = 3.3 V,
25 MHz and 100 fF, `ifsi_x1` converts down to V_int = 0.82 V and the kit cell down to 0.93 V.

### 5.8 Timing views

The characteriser makes the Liberty views of both converters and both rivals from their extracted
netlists at both corners, as it does for every cell with logic (3.1). A swings on its own rail, so its
delay starts at V_int/2, its transitions run from 20 to 80 % of V_int and its capacitance is its charge
over V_int. The output's delay ends at V_ext/2. The internal energy comes from both supplies, and the
leakage from both input states. Each cell gives the settling margin of 3.0 ns in `lib/idle_swing.toml`
in place of the library's 1.5 ns, because its output still moves about 2 ns after A at the slow corner,
even at 1 fF.

Each of the four cells carries these attributes.

| where | attribute | value |
|---|---|---|
| cell | `is_level_shifter` | true |
| cell | `level_shifter_type` | LH |
| A | `related_power_pin` | VINT |
| A | `level_shifter_data_pin` | true |
| A | `input_voltage_range` | 0.9 to 1.2 V |
| output | `related_power_pin` | VDD |
| output | `output_voltage_range` | 3.0 to 3.6 V |
| cell | `pg_pin` | VDD and VINT as primary power, VSS as primary ground |

The ranges are those that the locked rows cover, V_int from the rows at 0.9 V up to the typical 1.2 V,
and V_ext from the slow corner's 3.0 V to the wide rows' 3.6 V. Both converters switch at every
crossing of the two ranges that G1 runs (5.2). OpenSTA reads both files with no warning.
`tests/test_level_shifter.py` checks the attributes of both converters in the committed files and fails
on a file without them.

The table gives the figures of the committed Liberty files at an input transition of 0.12 ns and 35 fF,
as R11 rebuilt them. The rising and falling delay are those of the output.

| cell | corner | rising delay (ns) | falling delay (ns) | capacitance of A (fF) | leakage (nW) |
|---|---|---|---|---|---|
| `ifsi_x1` | typ | 1.199 | 0.457 | 19.20 | 0.0035 |
| `ifsb_x1` | typ | 0.798 | 0.813 | 18.97 | 0.0034 |
| `isi_basic_x1` | typ | 1.121 | 0.845 | 14.73 | 0.0017 |
| `isi_acc_x1` | typ | 1.300 | 1.034 | 14.87 | 0.0017 |
| `ifsi_x1` | slow | 2.084 | 0.842 | 18.39 | 0.338 |
| `ifsb_x1` | slow | 1.345 | 1.480 | 18.16 | 0.328 |
| `isi_basic_x1` | slow | 2.135 | 1.840 | 14.09 | 0.176 |
| `isi_acc_x1` | slow | 2.399 | 2.445 | 14.23 | 0.198 |

In R11, `signoff`'s liberty, arcs and logic checks passed every item of the four cells at both corners.
The arcs check drives A from 0 to V_int as the cells' `levels` in `signoff/idle_swing.toml` say. The
Verilog models `cells/CELL.v` take their specify delays from the typical file.

## 6. Not run yet

The flip-flop and `ifsb_x4` are not drawn, so they have no Liberty views and their specification rows
have not run. The bank is not built. Each of these stands in `signoff/pending`. The converters' benches
power each supply up from 0 V, and none takes a supply away from a cell that is running.
`doc/reports/wiring.md` still gives the nets of the layouts of S5, before the resize and before M18.
