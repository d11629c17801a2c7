# CI time, pinned to two cores

Run: `taskset -c 0,1 bash .ci/run` on a clean clone (`git clone . /tmp/ci2`) of the commit that added
the row template and the first seven cells, with HOME unset, on 2026-12-20. Each line is what
`.ci/stage` printed: wall time, and CPU time (user plus system) of the stage and all its children.
The budget is architecture section 14's split of 100 core-minutes for the whole of CI.

| stage | what it runs | wall (s) | CPU (s) | CPU (core-min) | budget (core-min) |
|---|---|---|---|---|---|
| tools | checks that signoff, ngspice, OpenROAD, Magic, Netgen, KLayout, Yosys and the kit are present | 0.0 | 0.0 | 0.00 | (install) |
| install | `make venv`: a fresh venv with the pinned packages from PyPI | 41.6 | 40.7 | 0.68 | 3 |
| unit | `pytest -q tests` (274 tests) | 9.5 | 9.3 | 0.16 | 4 |
| cells | `make cells lef`: 7 GDS and 8 LEF, one Python process a file | 4.3 | 4.2 | 0.07 | 4 |
| signoff | `signoff run signoff/idle_swing.toml`, whole | 28.3 | 54.7 | 0.91 | 30 |
| **total** | | **83.7** | **108.9** | **1.82** | 100 |

Not in this run yet, with their budgets: characterisation (30 core-minutes), the routed block (10),
the bank and its solves (15). Drawing the seven cells in one process takes about 0.5 s of wall time
(`tests/test_cells.py` prints it; the issue's budget is 10 s); the `cells` stage is longer because
make starts Python once for each GDS and each LEF.
