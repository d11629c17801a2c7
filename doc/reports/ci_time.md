# CI time on two cores

## Run

The figures come from run R10 of the datasheet, one run of `taskset -c 0,1 bash .ci/run` with HOME
unset, on a clean clone (`git clone . /tmp/ci37a`) of commit `ae60ce3`. That commit holds twelve
cells, the order solver with its weighted wire length, the Liberty views of the eight cells with logic,
the converters and the rivals among them, the K_r tool, the converters' benches with their power-up
run, the comparison page on extracted netlists, and the routed block of eight rows with the four level
shifters, and `.ci/run` calls `make -j2 test`. Each line of the table is what `.ci/stage` printed for
one stage. CPU time is the user plus system time of the stage and all its children.

The budget column splits the project's CI budget of 100 core-minutes by stage.

## Results

| stage | what it runs | wall (s) | CPU (s) | CPU (core-min) | budget (core-min) |
|---|---|---|---|---|---|
| tools | checks that signoff, ngspice, OpenROAD, OpenSTA, Magic, Netgen, KLayout, Yosys, the kit and the flow scripts are present | 0.0 | 0.0 | 0.00 | (install) |
| install | `make venv`, a fresh venv with the pinned packages from PyPI | 20.6 | 19.7 | 0.33 | 3 |
| order | `make -j order`, the order and wiring solves of the 8 cells with logic and the order report | 106.0 | 202.7 | 3.38 | (cells) |
| cells | `make cells lef`, 12 GDS and 13 LEF with one Python process for each file | 10.4 | 19.7 | 0.33 | 4 |
| characterise | `make -j2 lib verilog`, extraction, 16 cell and corner runs, 2 Liberty files and the Verilog models | 449.6 | 877.7 | 14.63 | 27 |
| kr | `make kr figures`, the K_r table with its ngspice runs, its plot and the converters' schematic figures | 5.6 | 6.9 | 0.12 | 1 |
| compare | `make compare`, the kit cell's extraction and 12 bench runs of the converters and the kit's level shifter | 91.5 | 178.2 | 2.97 | 4 |
| block | `make block`, the flow from synthesis to the merged GDS of `hv_block`, its V_int check and its report | 25.7 | 26.7 | 0.45 | 10 |
| unit | `pytest -q tests` (1245 tests) | 285.5 | 309.1 | 5.15 | 4 |
| signoff | `signoff run signoff/idle_swing.toml`, whole, with the converters' benches on their extracted netlists and three planted faults | 295.3 | 569.2 | 9.49 | 30 |
| **total** | | **1290.2** | **2209.9** | **36.83** | 100 |

R9, the same command on commit `9200058` in an earlier session, took 62.83 core-minutes in all. The
characterise stage did nearly the same work in both runs, with one device more in `ifsi_x1`, and took
14.63 core-minutes in R10 against 22.75 in R9, so R10's machine ran faster than R9's. These figures
hold for the machine they ran on, not for every CI host.

The order stage shares the cells stage's budget, and the two take 3.71 core-minutes against it, where
R9 took 4.99. Nearly all of the order stage goes to the two converters, whose width and break stages
run to their limits, and the two solve side by side. In run S7 the order of `ifsb_x1` took 121.2 s of
CPU, of which the width stage took 18.1 s, the wire-length stage 46.2 s, the break stage 49.0 s and the
track stage 7.8 s.

The unit stage takes 5.15 core-minutes, over its budget of 4, which stands in `signoff/pending`. Its
order tests solve `hv_buf_x4` afresh several times, in fresh processes, to hold the solver to the same
bytes, and the tests of the net weights, the stacking and the kit's wrapper run ngspice and the router.
They do not solve the converters afresh; `tests/test_island.py` reads the converters' results from the
build and routes both again from their orders.

The characterise stage runs the four level shifters as well, each from its extracted netlist at both
corners. The compare stage takes 2.97 core-minutes against its 4, where R9 took 6.42. It runs each
cell on its extracted netlist as well as on its schematic or the kit's netlist, and an extracted
converter takes about twice the CPU time of its schematic.

The flow runs one step at a time, because its own make runs with `-j1`.

## Converter benches

Each converter bench runs at each corner three times, at the corner's V_ext, at 3.6 V and at
V_int = 0.9 V. Each run then switches to its power-up cells and runs a second transient of 1.01 ms at
steps of at most 100 ns, which no run has timed apart. A separate run timed the two benches at each
corner on two cores, as
`taskset -c 2,3 signoff sim signoff/idle_swing.toml BENCH --schematic --corner CORNER` at commit `bc70067`,
before the runs at V_int = 0.9 V existed, so its figures cover the first two runs only.

| corner | `conv_ifsi_x1` CPU (s) | `conv_ifsb_x1` CPU (s) | both (core-min) |
|---|---|---|---|
| typ_1p20V_3p30V_25C | 79.1 | 76.5 | 2.59 |
| slow_1p08V_3p00V_125C | 90.2 | 61.8 | 2.53 |

Both corners stayed under the budget of 3 core-minutes a corner for the first two runs of the two
benches. No run has timed the third run apart. The whole signoff stage stays within its budget in the
table above. Each run takes the largest step of 10 ps over its 310 ns window and runs on one thread.

## Characterisation

The characteriser printed these run counts and core-seconds in the run of commit `6c3305b`, the
first pinned run with the characteriser. The rest of the stage's CPU time went to
`signoff extract` and to starting Python.

| cell | corner | ngspice runs | core-seconds |
|---|---|---|---|
| `hv_inv_x1` | typ | 51 | 17.0 |
| `hv_inv_x1` | slow | 51 | 16.4 |
| `hv_tiehi` | typ, slow | 1 each | 0.2 each |
| `hv_tielo` | typ, slow | 1 each | 0.2 each |

One delay point of `hv_inv_x1` costs about 0.34 s, or about 70 µs for each of some 5,000 time steps
at the largest step of 2 ps.

## The flip-flop and the rest of the library

The estimates below were made before any converter was characterised. In R9 the characterise stage,
with the two converters and the two rivals added, took 22.75 core-minutes, 19.9 more than in R8. Four
level shifters thus cost more than the table's 12.9 core-minutes for five converters. No run has
characterised the flip-flop yet, so the other figures below are still estimates. They rest on run T1 on commit `796394d`, which ran
`PDK=ihp-sg13g2 PYTHONPATH=. .venv/bin/python doc/reports/t1/timing.py` in a clean clone. The script
writes each timing deck and times it as `taskset -c 2 /usr/bin/time ngspice -b`. Each deck holds ten
10 ns transients in one ngspice process at the typical corner, on one thread, with the arc decks'
solver options. One deck drives `tests/cases/char/latch.sp` (22 devices) with D and the clock
toggling, and the other drives the extracted `hv_inv_x1` (2 devices) with A toggling. The inputs are
ramps of 50 ps and each output carries 10 fF. The CPU time of a run is a tenth of the process's user
plus system time, ngspice's start included.

| transient of 10 ns | largest step | CPU a run (s) |
|---|---|---|
| test latch | 2 ps | 3.3 |
| test latch | 5 ps | 1.6 |
| `hv_inv_x1` | 2 ps | 0.4 |

The cost grows a little slower than the device count. The latch has 11 times the inverter's devices
and takes about 8 times its CPU time. The estimates at 2 ps take the straight line through the two
runs at the part's device count, times its run count. The flip-flop's run at 5 ps is the latch's
5 ps run scaled in the same ratio as at 2 ps.

| part | runs at two corners | basis | estimate (core-min) |
|---|---|---|---|
| `hv_dfrbp_x1` delay arcs | 196 | CLK to Q and Q_N in one deck, RESET_B to Q and Q_N in another, 49 points each; about 26 devices, 3.9 s a run at 2 ps | 12.8 |
| `hv_dfrbp_x1` constraints | 1080 | 6 tables of 3 × 3 points and 10 runs a point; 0.44 s a run on the test latch at its 20 ps step in run T2 | 7.9 |
| five converters | 490 | one arc of 49 points each; about 10 devices, 1.6 s a run at 2 ps | 12.9 |
| `hv_inv_x1`, `hv_buf_x4`, ties | | as measured, with `hv_buf_x4` taken as the inverter | 1.2 |
| extraction and Python | | as measured | 0.5 |
| **library** | | | **35.3** |

At a largest step of 2 ps the whole library would take more than the characterise stage's budget of
27 core-minutes, and the flip-flop more than half of it. The flip-flop's delay decks are therefore
planned at 5 ps, which cuts its delay arcs to about 6.0 core-minutes and the library to about 28.5.
That is still over the budget, by about the flip-flop's constraint tables, so those tables need fewer
runs or a coarser step too. The 5 ps plan holds only if signoff's arcs check still finds those tables
within 5 % or 2 ps. The comparison run of T1
bears on it. `doc/reports/t1/compare_step.py` wrote the typical `hv_inv_x1` arc deck with
`idle_swing.char.arcs`, ran it on one
core once at 2 ps and once at 10 ps with nothing else changed, and read both tables with the
characteriser. The 10 ps tables moved the delays by at most 0.5 ps and the transitions by up to
2.4 ps, both at an input slew of 0.12 ns and the smallest load. The 2.4 ps falls on a rise transition
of 36.7 ps, so it is 6.5 % and outside the check's tolerance. No other point of the four tables moved
past it. No run has compared the tables at 5 ps.

Run T2 ran `PDK=ihp-sg13g2 PYTHONPATH=. taskset -c 0 .venv/bin/python constraint_time.py` twice on
the tree of commit `b49d21d`, with the script in a scratch folder. `doc/reports/t2/constraint_time.py`
is that script, writing its runs under `build/t2` instead. It finds the setup and the hold time of the
test latch at one point with the constraint characteriser's own settings, a largest step of 20 ps and
ten runs a table. The second run took 0.44 s a run for setup and 0.30 s for hold, and the table above
takes the larger. The first run took 0.47 s a run for hold.

## Stages not run yet

| stage | budget (core-min) |
|---|---|
| the bank and its solves | 15 |

## Drawing time

Drawing the twelve cells from their orders in one process took 1.71 s of wall time in run T1, which
ran `.venv/bin/python -m pytest -q -s tests/test_cells.py -k budget` for it. `tests/test_cells.py`
prints that time and fails above a budget of 10 s. The `cells` stage takes longer because make starts
Python once for each GDS and each LEF.
