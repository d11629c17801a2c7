# idle-swing

## Design

idle-swing is a cell library for IHP SG13G2 built from the kit's thick-oxide devices, `sg13_hv_nmos`
and `sg13_hv_pmos`, at a gate length of 0.45 µm. Its cells sit in rows on a site of 0.48 × 5.88 µm. From
these cells the project builds a bank of 16 level-up converters that lift signals from V_int = 1.2 V to
V_ext = 3.3 V.

Python code (klayout.db) generates every cell from a hand-written schematic, a layout recipe and the row
template. An order solver (OR-Tools CP-SAT) places each cell's transistors and wires them, the wider
converters net by net. No layout is drawn by hand and no kit cell is copied.

## Two commands on a fresh machine

    make
    make test

`make` builds the parts of the library and the bank that exist. So far these are the cells. It orders
and wires their transistors into `build/order`, draws them into `build/gds`, and writes their LEF views in `build/lef`, their Liberty files in `build/lib` and their
Verilog models with delays in `build/verilog`. It writes the K_r sizing table of the converters' first
two stages into `build/kr`, and it places and routes the block `hv_block` with OpenROAD into
`build/block`. The first time, it also creates the virtual environment `.venv` with the
pinned packages of `pyproject.toml`.

Both commands take `-j`, which runs the cells and their views in parallel. The block's flow runs one
step at a time whatever you give.

`make test` builds what `make` builds, runs the unit tests and then runs
`signoff run signoff/idle_swing.toml` whole. At the end it prints `signoff/pending` whatever the
verdict. Each stage prints its wall and CPU time. The unit tests need the build, because some of them
read the netlist that `signoff extract` writes and the routed block.

CI runs `bash .ci/run`. The script checks that the machine has the tools below, installs the virtual
environment and calls `make -j2 test`.

## Tools the project needs

You install these on the machine. The project does not install them.

- **`signoff`** is the project's sign-off command. It judges what the project builds and builds nothing
  itself. Its checks cover DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs,
  specification rows and rebuilt views. Its last line is the verdict, and **only a last line
  `SIGNOFF PASS` is signed off**. A last line `SIGNOFF OPEN` means that every failing item stands in
  `signoff/pending` with its reason. The library stays open until that list is empty.
- The IHP SG13G2 kit gives the rule values, the models and the DRC decks. Set `PDK_ROOT` to the folder
  that holds `ihp-sg13g2`. When `PDK_ROOT` is unset, `.ci/run` uses `/opt/pdk`.
- OpenROAD-flow-scripts places and routes the block. Set `FLOW_HOME` to its `flow` folder. When
  `FLOW_HOME` is unset, `.ci/run` uses `/opt/orfs/flow`. The block's platform folder takes the kit
  platform's technology files from there at run time and commits none of them.
- ngspice, KLayout, Magic, Netgen, OpenROAD and Yosys are called by `signoff`, by the flow and by the
  tests.

## What is built

| cell | sites | function |
|---|---|---|
| `hv_inv_x1` | 4 | Y = !A on V_ext |
| `hv_buf_x4` | 12 | X = A on V_ext, four times the output stage of `hv_inv_x1` |
| `hv_tiehi`, `hv_tielo` | 4 | L_HI = 1, L_LO = 0 |
| `hv_tap` | 3 | P+ substrate tie on VSS, N+ well tie on VDD, Metal2 bridge from VINT to the VSS edge |
| `hv_fill_1`, `hv_fill_2`, `hv_fill_4` | 1, 2, 4 | filler |
| `ifsi_x1` | 40 | Y = !A, from A at V_int to Y at V_ext |
| `ifsb_x1` | 40 | X = A, from A at V_int to X at V_ext |
| `isi_basic_x1`, `isi_acc_x1` | 36, 44 | Y = !A, the paper's basic and acc ISI, drawn to compare |

Every cell with logic has Liberty views at both locked corners, made by the characteriser
`python -m idle_swing.char` from its extracted netlist. The converters and the rivals are drawn with
their VINT island, and their Liberty views mark them as level shifters from V_int to V_ext. All of them
are placed and routed in the block `hv_block`, where `signoff` runs DRC and LVS. `doc/kr.md` sizes the
first two stages with the paper's equations and sets each prediction beside ngspice. The flip-flop,
`ifsb_x4` and the bank are not built yet. Each missing part stands in `signoff/pending` with the part
that will build it.

The figures of the built cells are in `doc/datasheet.md`. The design-review findings, with their
severity, fix and covering test, are in `doc/design_review.rst`.

To place and route your own block with these cells, run `make` once and then follow section 4.1 of
`doc/datasheet.md`. It gives the flow command and every setting that your `config.mk` needs.

## Repository layout

    cells/        CELL.spice (schematic), CELL.toml (layout recipe), CELL.v (Verilog model)
    cells/weights/  each converter's net weights for the order solver, written by idle_swing.net_weights
    tech/         sg13g2_rules.toml, every rule value the drawer uses under the kit's rule name
    idle_swing/   template.py (row numbers), draw/ (klayout.db drawer), lef.py, spice.py, rules.py, kit.py, cli.py,
                  net_weights.py (net weights from an extracted netlist), parasitics.py (per-net wiring tables)
    idle_swing/order/  the transistor order and in-cell wiring solvers (CP-SAT) and the order report
    idle_swing/char/  the characteriser, the Liberty writer and the specify writer
    idle_swing/sizing/  the K_r sizing tool, with its settings in kr.toml
    lef/          committed LEF views, which signoff's rebuilt check holds equal to the rebuilt ones
    lib/          idle_swing.toml (functions, index values, run settings) and the committed Liberty files
    flow/platform/  the ORFS platform config.mk with its tap, track, power-grid and clock-tree scripts
    flow/block/   hv_block.v, constraint.sdc and config.mk for the routed block, and a start for your own
    benches/      ngspice decks, such as rails.sp for the cells with no logic
    signoff/      idle_swing.toml, the locked idle_swing.limits.toml, pending, and kit_levelup.toml,
                  which extracts the kit's sg13g2_LevelUp for comparison (`make kit-extract`)
    tests/        pytest tests, with the inputs written for them in tests/cases/
    doc/          datasheet, design-review table, K_r table, reports
    .ci/          run (the CI script) and stage (the stage timer)

## For contributors

- A cell is three files in `cells/`. They hold its schematic, its layout recipe and its Verilog model.
  A logic cell's recipe gives only its kind and LEF class. `make` runs the order solver, which writes
  `build/order/CELL.json`, and draws the cell from it. `make update-views` copies the rebuilt LEF into
  `lef/` and the order report into `doc/reports/order.md`. Commit both. A cell whose order or wiring ends
  FEASIBLE is drawn, and it needs a `plan:order:CELL` row in `signoff/pending`. INFEASIBLE or UNKNOWN stops
  the build.
- A cell with logic also gets a `[cell.NAME]` entry with its function in `lib/idle_swing.toml`. `make`
  then extracts and characterises it, and `make update-views` copies the Liberty files into `lib/` and
  the models with their specify block into `cells/`. Commit both. You write the functional body of
  `cells/CELL.v` and the specify writer keeps it as it is.
- `make study` runs the converters' readings, the rivals and the kit's level shifter through one bench,
  about 5 minutes on four cores in run I4, and writes `build/study/isi_study.md` with its plots. It is not part of
  `make`. Copy the page and its two plots into `doc/` and commit them when a schematic of the study changes.
- `make update-views` also copies into `doc/` the K_r table and its plot, the converters' schematic
  figures and the comparison with the kit's level shifter. `signoff`'s
  rebuilt check holds `doc/kr.md` and `doc/compare.md` equal to the ones that `make` writes.
- Every row cell goes into the routed block. When you add one, instantiate it in
  `flow/block/hv_block.v`. `signoff`'s `routed` check fails for a drawn row cell that the block
  does not use. Taps and fillers need no instance, because the flow places them.
- Rule values come only from `tech/sg13g2_rules.toml`. A unit test holds that file to the kit.
- Do not commit GDS, extraction output, waveforms or routed results. `.gitignore` keeps them out.
- A figure that is not met yet stays as a row in `signoff/pending` with a plain reason. Remove a row
  once nothing under it fails.
