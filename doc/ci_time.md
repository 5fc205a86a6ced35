# CI time per step

Every build step runs under `python -m oscvsl.steptime`, which books the user plus system time of the step's processes against the name of its run of make. `make test` ends with the report of its own run. Characterisation is booked per cell and corner, and the report projects the characterisation of the plan's twelve cells from the ones built.

The tables below are that report from `CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit ce71942 on 2026-12-20, run 20261220T222017Z-1397, on this 8-core machine held to two cores and with an empty HOME. The whole CI run, with the apt and venv set-up that is not booked, took 443 s of wall time.

| step | core-s | wall-s | core-s over two cores |
|---|---|---|---|
| netlists | 0 | 0 | 0 |
| gds | 30 | 30 | 15 |
| lef | 0 | 0 | 0 |
| extract | 2 | 2 | 1 |
| characterisation, inv_1, tap_1 and fill_1 at tt and ss | 3 | 3 | 2 |
| characterisation, fa_cvsl_1 at tt | 122 | 121 | 61 |
| characterisation, fa_cvsl_1 at ss | 160 | 160 | 80 |
| liberty and verilog | 2 | 2 | 2 |
| unit | 34 | 34 | 17 |
| signoff | 122 | 64 | 61 |
| total | 480 | 419 | 240 |

Against the budget of the plan, the set-up and unit tests take 34 of their 120 core-seconds, netlists, GDS, LEF and extraction take 32 of 240, characterisation takes 287 of 1,440 and `signoff run` takes 122 of 2,400. Benches, studies and the routed blocks are not built yet, so their rows are not measured.

## Characterisation of the plan's cells

The projection fits a straight line through the measured core-seconds of inv_1 and fa_cvsl_1 against their weight, the number of transient points (each moving input in every side state) times the transistors. fa_lscvsl_1 counts twice its points for its two reference states. tiehi_1 and tielo_1 have no transient and take the cost of the dearest measured cell without one.

| cell | core-s | source |
|---|---|---|
| fa_cvsl_1 | 282 | measured |
| fa_lscvsl_1 | 768 | projected |
| fa_mirror_1 | 359 | projected |
| inv_1 | 3 | measured |
| tap_1 | 1 | measured |
| fill_1 | 1 | measured |
| and2_cvsl_1 | 26 | projected |
| xor2_cvsl_1 | 35 | projected |
| dr_1 | 5 | projected |
| buf_2 | 5 | projected |
| tiehi_1 | 1 | as tap_1 |
| tielo_1 | 1 | as tap_1 |
| total | 1,487 | 12.4 min on two cores |

The total is 3 % over the 12 minutes of the characterisation row, and the miss stands in signoff/pending. The machine's own spread is larger than the excess. Commit 77565b3, whose characteriser differs only in its windows and its sizing stages, projected 1,574 core-s in its clean-clone CI run and 1,260 core-s in run 20261220T213417Z-30401 of `make -j4` on the whole machine, because cores 0 and 1 ran fa_cvsl_1 about a quarter slower. Looser local-error control is not the way to close it. In a trial on a copy of 77565b3 with trtol 2 and reltol 2e-3, slews of inv_1 and fa_cvsl_1 came out up to 7.8 % off signoff's ngspice, past its 5 %. The cut has to come from fewer transients before fa_lscvsl_1 is characterised.
