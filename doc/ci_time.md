# CI time per step

The table was printed by `make report` (oscvsl.steptime) at the end of `CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit dddc2f2 on 2026-12-20, on this 8-core machine held to two cores. Core-seconds are user plus system time of each step's processes. The whole run, with the venv install that is not booked, took 86 s of wall time.

| step | core-s | wall-s | core-s over two cores |
|---|---|---|---|
| netlists | 0 | 0 | 0 |
| gds | 39 | 38 | 19 |
| lef | 0 | 0 | 0 |
| extract | 3 | 2 | 1 |
| unit | 2 | 2 | 1 |
| signoff | 46 | 27 | 23 |
| total | 91 | 70 | 46 |

Against the plan's budget, netlists, GDS, LEF and extraction take 0.7 of their 4 core-minutes, and the unit tests and `signoff run` fit their rows. Nearly all of the GDS time is the router on fa_cvsl_1. Characterisation, benches and mul8 are not built yet, so their rows are not measured.
