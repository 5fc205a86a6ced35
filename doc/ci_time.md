# CI time per step

The table was printed by `make report` (oscvsl.steptime) at the end of `CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit d0ac791 on 2026-12-20, on this 8-core machine held to two cores. Core-seconds are user plus system time of each step's processes. The venv install of .ci/run is not booked.

| step | core-s | wall-s | core-s over two cores |
|---|---|---|---|
| netlists | 0 | 0 | 0 |
| gds | 42 | 42 | 21 |
| lef | 0 | 0 | 0 |
| extract | 2 | 2 | 1 |
| unit | 2 | 2 | 1 |
| signoff | 38 | 23 | 19 |
| total | 85 | 69 | 43 |

Against the plan's budget, netlists, GDS, LEF and extraction take 0.7 of their 4 core-minutes, and the unit tests and `signoff run` fit their rows. Nearly all of the GDS time is the router on fa_cvsl_1 (40 core-s). Characterisation, benches and mul8 are not built yet, so their rows are not measured.
