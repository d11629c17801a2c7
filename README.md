# idle-swing

A thick-oxide cell library for IHP SG13G2 (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 µm) on a 0.48 × 5.88 µm
row, and, built from it, a 16-channel level-up converter bank from V_int = 1.2 V to V_ext = 3.3 V. Every
cell is generated from a hand-written schematic, a layout recipe and the row template in Python
(klayout.db); nothing is drawn by hand and no kit cell is copied.

## Two commands on a fresh machine

    make          # draws the cells into build/gds and writes their LEF into build/lef
    make test     # unit tests, the cells, `signoff run signoff/idle_swing.toml` whole, then signoff/pending

`make` creates a virtual environment `.venv` with the pinned packages of `pyproject.toml` the first
time. CI runs `bash .ci/run`, which checks the machine's tools, installs the environment and calls
`make test`; each stage prints its wall and CPU time.

## Tools the project needs

Installed on the machine, not by this project:

- **`signoff`**, the project's sign-off command. It judges what the project builds (DRC, abutment,
  LVS, extraction, LEF, originality, logic, Liberty, arcs, specification rows, rebuilt views) and
  builds nothing. Its last line is the verdict, and **only a last line `SIGNOFF PASS` is signed off**.
  `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its reason; that is the
  state of the library until the pending list is empty.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (rule values, models, DRC decks).
- ngspice, KLayout, Magic, Netgen, OpenROAD and Yosys, which `signoff` and the tests call.

## What is built so far

| cell | sites | what |
|---|---|---|
| `hv_inv_x1` | 4 | Y = !A on V_ext |
| `hv_tiehi`, `hv_tielo` | 4 | L_HI = 1, L_LO = 0 |
| `hv_tap` | 3 | P+ substrate tie on VSS, N+ well tie on VDD |
| `hv_fill_1`, `hv_fill_2`, `hv_fill_4` | 1, 2, 4 | filler |

The converters, the flip-flop, the x4 cells, the rivals, the characteriser, the routed block and the
bank are not built yet; each stands in `signoff/pending` with the part that will build it. The
datasheet is `docs/datasheet.md`; the project's table of the design-review findings is
`docs/review.md`.

## Layout of the repository

    cells/        CELL.spice (schematic), CELL.toml (layout recipe), CELL.v (Verilog model)
    tech/         sg13g2_rules.toml: every rule value the drawer uses, by the kit's rule name
    idle_swing/   template.py (row numbers), draw/ (klayout.db drawer), lef.py, spice.py, rules.py, kit.py, cli.py
    lef/          committed LEF views, held equal to the rebuilt ones by signoff's rebuilt check
    benches/      ngspice decks (rails.sp for the cells with no logic)
    signoff/      idle_swing.toml, the locked idle_swing.limits.toml, pending
    tests/        pytest; inputs written for the tests in tests/cases/
    docs/         datasheet, review table, reports

## For contributors

- A cell is three files in `cells/`: its schematic, its recipe and its Verilog model. `make` draws it;
  `make update-views` copies its rebuilt LEF into `lef/`, which is committed.
- Rule values come only from `tech/sg13g2_rules.toml`, which a test holds to the kit.
- Never commit GDS, extraction output, waveforms or routed results; `.gitignore` keeps them out.
- A figure not met yet stays as a row in `signoff/pending` with a plain reason; a row under which
  nothing fails any more is removed.
