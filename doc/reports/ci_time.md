# CI time on two cores

## Run

The figures come from one run of `taskset -c 0,1 bash .ci/run` on 2026-12-20, with HOME unset. It ran on a
clean clone (`git clone . /tmp/ci2`) of the commit that added the row template and the first seven cells.
Each line of the table is what `.ci/stage` printed for one stage. CPU time is the user plus system time of
the stage and all its children.

The budget column splits the project's CI budget of 100 core-minutes by stage.

## Results

| stage | what it runs | wall (s) | CPU (s) | CPU (core-min) | budget (core-min) |
|---|---|---|---|---|---|
| tools | checks that signoff, ngspice, OpenROAD, Magic, Netgen, KLayout, Yosys and the kit are present | 0.0 | 0.0 | 0.00 | (install) |
| install | `make venv`, a fresh venv with the pinned packages from PyPI | 41.6 | 40.7 | 0.68 | 3 |
| unit | `pytest -q tests` (274 tests) | 9.5 | 9.3 | 0.16 | 4 |
| cells | `make cells lef`, 7 GDS and 8 LEF with one Python process for each file | 4.3 | 4.2 | 0.07 | 4 |
| signoff | `signoff run signoff/idle_swing.toml`, whole | 28.3 | 54.7 | 0.91 | 30 |
| **total** | | **83.7** | **108.9** | **1.82** | 100 |

## Stages not run yet

These stages are not in this run yet.

| stage | budget (core-min) |
|---|---|
| characterisation | 30 |
| the routed block | 10 |
| the bank and its solves | 15 |

## Drawing time

Drawing the seven cells in one process takes about 0.5 s of wall time. `tests/test_cells.py` prints that
time and fails above a budget of 10 s. The `cells` stage takes longer because make starts Python once for
each GDS and each LEF.
