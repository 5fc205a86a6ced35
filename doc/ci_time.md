# CI time per step

Every build step runs under `python -m oscvsl.steptime`, which books the user plus system time of the step's processes against the name of its run of make. `make test` ends with the report of its own run. The table below is that report from `CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit c91ee70 on 2026-12-20, run 20261220T203722Z-16347, on this 8-core machine held to two cores and with an empty HOME. The whole CI run, with the apt and venv set-up that is not booked, took 118 s of wall time.

| step | core-s | wall-s | core-s over two cores |
|---|---|---|---|
| netlists | 1 | 1 | 0 |
| gds | 43 | 43 | 21 |
| lef | 1 | 0 | 0 |
| extract | 3 | 2 | 2 |
| unit | 28 | 28 | 14 |
| signoff | 48 | 28 | 24 |
| total | 123 | 102 | 62 |

Against the budget of the plan, the set-up and unit tests take 28 of their 120 core-seconds, netlists, GDS, LEF and extraction take 48 of 240, and `signoff run` takes 48 of 2,400. Of the gds step, 40 core-seconds are the generator of fa_cvsl_1 and nearly all of that is its router. Most of the unit step is the tap-distance test, which runs OpenROAD's tapcell and samples the tie distance on a fine grid. Run alone with pytest on commit 99081d8, it took 22 s. Characterisation, benches and the routed blocks are not built yet, so their rows are not measured.
