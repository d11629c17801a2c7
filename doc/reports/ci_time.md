# CI time on two cores

## Run

The figures come from one run of `taskset -c 0,1 bash .ci/run` with HOME unset, on a clean clone
(`git clone . /tmp/ci2`) of commit `469ced2`. That commit holds the first seven cells, the design
review table and the house-style change. Each line of the table is what `.ci/stage` printed for one
stage. CPU time is the user plus system time of the stage and all its children.

The budget column splits the project's CI budget of 100 core-minutes by stage.

## Results

| stage | what it runs | wall (s) | CPU (s) | CPU (core-min) | budget (core-min) |
|---|---|---|---|---|---|
| tools | checks that signoff, ngspice, OpenROAD, Magic, Netgen, KLayout, Yosys and the kit are present | 0.0 | 0.0 | 0.00 | (install) |
| install | `make venv`, a fresh venv with the pinned packages from PyPI | 32.9 | 32.2 | 0.54 | 3 |
| unit | `pytest -q tests` (298 tests) | 8.9 | 8.6 | 0.14 | 4 |
| cells | `make cells lef`, 7 GDS and 8 LEF with one Python process for each file | 5.7 | 5.7 | 0.10 | 4 |
| signoff | `signoff run signoff/idle_swing.toml`, whole | 30.4 | 52.0 | 0.87 | 30 |
| **total** | | **77.9** | **98.5** | **1.64** | 100 |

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
