# CI time per step

Every build step runs under `python -m oscvsl.steptime`, which books the user plus system time of the step's processes against the name of its run of make. `make test` ends with the report of its own run. Characterisation is booked per cell and corner, and the report projects the characterisation of the plan's twelve cells from the ones built.

The tables below are that report from `CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit 15bf368 on 2026-12-21, run 20261221T002324Z-23298, on this 8-core machine held to two cores and with an empty HOME. The whole CI run, with the apt and venv set-up that is not booked, took 556 s of wall time.

| step | core-s | wall-s | core-s over two cores |
|---|---|---|---|
| netlists | 0 | 1 | 0 |
| gds | 37 | 36 | 18 |
| lef | 0 | 0 | 0 |
| extract | 3 | 2 | 1 |
| characterisation, inv_1, tap_1 and fill_1 at tt and ss | 3 | 3 | 2 |
| characterisation, fa_cvsl_1 at tt | 116 | 115 | 58 |
| characterisation, fa_cvsl_1 at ss | 131 | 131 | 66 |
| liberty and verilog | 2 | 2 | 2 |
| unit | 107 | 107 | 54 |
| signoff | 216 | 130 | 108 |
| total | 617 | 528 | 309 |

Against the budget of the plan, the set-up and unit tests take 107 of their 120 core-seconds, which leaves little room for the tests of later steps, netlists, GDS, LEF and extraction take 40 of 240, characterisation takes 250 of 1,440 and `signoff run` takes 216 of 2,400. The unit tests grew from 28 core-s (run 20261220T223016Z-3219 of 82800cf) because tests/test_sizing.py simulates the sizing bench, the 4-sigma flip check twice and the flip check of the planted copy. `signoff run` grew by the sizing bench at tt and ss and by the fault cvsl_pmos_gate_cut. The sizing sweep runs outside CI (doc/sizing.md). Benches, studies and the routed blocks of later steps are not built yet, so their rows are not measured.

## Characterisation of the plan's cells

The projection fits a straight line through the measured core-seconds of inv_1 and fa_cvsl_1 against their weight, the number of transient points (each moving input in every side state) times the transistors. fa_lscvsl_1 counts twice its points for its two reference states. tiehi_1 and tielo_1 have no transient and take the cost of the dearest measured cell without one.

| cell | core-s | source |
|---|---|---|
| fa_cvsl_1 | 247 | measured |
| fa_lscvsl_1 | 671 | projected |
| fa_mirror_1 | 314 | projected |
| inv_1 | 3 | measured |
| tap_1 | 1 | measured |
| fill_1 | 1 | measured |
| and2_cvsl_1 | 23 | projected |
| xor2_cvsl_1 | 31 | projected |
| dr_1 | 5 | projected |
| buf_2 | 5 | projected |
| tiehi_1 | 1 | as tap_1 |
| tielo_1 | 1 | as tap_1 |
| total | 1,301 | 10.8 min on two cores |

The projection has no margin against the 12 minutes of the characterisation row, because the machine's own spread is as large as the gap. fa_cvsl_1 took 247 core-s here, 248 in the clean-clone run of 82800cf, 282 in that of ce71942 and 298 in that of 77565b3, whose characterisers differ from this one only in their windows and sizing stages. Those runs projected 1,487 and 1,574 core-s, 12.4 and 13.1 min on two cores. A run of `make -j4` on the whole machine without taskset (run 20261220T213417Z-30401, code of 77565b3) projected 1,260 core-s. The miss stands in signoff/pending. Looser local-error control is not the way to close it. In a trial on a copy of 77565b3 with trtol 2 and reltol 2e-3, slews of inv_1 and fa_cvsl_1 came out up to 7.8 % off signoff's ngspice, past its 5 %. The cut has to come from fewer transients before fa_lscvsl_1 is characterised.

## After the redraw of fa_cvsl_1

The clean-clone CI run of de74c96 (run 20261221T072341Z-19486, `CI=true taskset -c 0,1 bash .ci/run`, SIGNOFF OPEN) booked 896 core-s in all. It ran while the sizing sweep held six other cores of the machine, and took 14 min 11 s of wall time, so only its core-seconds are comparable.

- gds: 176 core-s, against 37 before. The grid router wires fa_cvsl_1 in up to three attempts; this leaves 64 of the 240 core-s of the netlists, GDS, LEF and extraction row.
- characterisation of fa_cvsl_1: 188 core-s at tt and ss, against 247 before, and the projection of the twelve cells fell to 994 core-s, 8.3 min on two cores.
- unit: 92 core-s. The clean-clone run of 45cf63b (run 20261221T082912Z-25517), which adds the second planted PMOS fault to tests/test_sizing.py, booked 124.
- signoff: 431 core-s, against 216 before. The fault cvsl_pmos_gate_cut rebuilds the cell's GDS with the grid router (234 s for the faults check).

## CI on every core

`make` now runs independent steps side by side on every core that it is given (`JOBS`, by default `nproc`, which follows taskset). The characteriser runs one ngspice process, of one thread, for each moving input and side state, as many at once as there are cores; fa_cvsl_1 has twelve at each corner. The flip checks of tests/test_sizing.py need only the schematic netlists, so they run as their own pytest run beside the drawing and characterisation of the cells. fa_cvsl_1 is drawn from the net order that wires it at the first attempt (the gds step took 29 core-s below, against 176 in the run of de74c96). The Liberty files come out the same.

The clean-clone CI run of 5ae30db (run 20261221T085723Z-31068, `CI=true taskset -c 0,1 bash .ci/run` on an otherwise idle machine, SIGNOFF OPEN):

| step | core-s | wall-s | core-s over two cores |
|---|---|---|---|
| gds | 29 | 29 | 14 |
| extract | 2 | 2 | 1 |
| characterisation, inv_1, tap_1 and fill_1 at tt and ss | 2 | 2 | 1 |
| characterisation, fa_cvsl_1 at tt | 104 | 63 | 52 |
| characterisation, fa_cvsl_1 at ss | 87 | 46 | 43 |
| liberty and verilog | 2 | 3 | 1 |
| unit (both pytest runs) | 118 | 155 | 59 |
| signoff | 198 | 157 | 99 |
| total | 543 | 458 | 271 |

The report gave 302 s of wall time from the start of `make test` to its end, 1.11 times the 271 s of core-seconds over two cores. The whole CI run took 319 s; the 17 s more are the apt and venv set-up, which the report does not book, and with them the ratio is 1.18. The clean-clone run of ffbfc0b (run 20261221T084651Z-28793), with make's jobs and the net order but one characterisation process for each input and every unit test after the models, took 416 s for `make test`, 1.27 times its figure.

Against the plan's rows, set-up and unit tests take 118 of their 120 core-s, so the next tests need room made for them; netlists, GDS, LEF and extraction take 31 of 240; characterisation 194 of 1,440, with the twelve cells projected at 8.4 min on two cores against 12; `signoff run` 198 of 2,400.

## The routed block

add8 is placed and routed in every CI run, and its checks are booked as the routing step: the netlist and its exhaustive run, the flow on one OpenROAD thread with the final netlist's own exhaustive run, the tap-distance and LU.a checks and OpenSTA at tt and ss, the tap floorplan, and the pytest run of its planted cases (tests/test_block_taps.py). The report now sums the steps into the rows of the plan's budget and prints the cores that the run was given.

The clean-clone CI run of 6665ebf (run 20261221T094129Z-1285, `CI=true taskset -c 0,1 bash .ci/run` on an otherwise idle machine, SIGNOFF OPEN) took 380 s from the start of `make test` to its report, 1.09 times its 347 s of core-seconds over two cores, and 397 s in all. The report printed the cores 0 and 1.

| budget row | core-s | budget core-s | two cores, min | budget on two cores, min |
|---|---|---|---|---|
| set-up and unit tests | 114 | 120 | 0.9 | 2 |
| netlists, GDS, LEF, extraction | 32 | 240 | 0.3 | 2 |
| characterisation, tt and ss | 216 | 1,440 | 1.8 | 12 |
| benches, studies and the output-region bench | 0 | 600 | 0.0 | 5 |
| routed block | 138 | 1,440 | 1.2 | 14 |
| signoff run | 195 | 2,400 | 1.6 | 20 |
| margin | | | | 5 |
| total | 694 | | 5.8 | 60 |

The routing step took 138 core-s and 185 s of wall time, the latter shared with characterisation. Of its core-seconds the flow of add8 takes about 90, most of it in pin access for fa_cvsl_1 during global and detailed routing, and the planted cases of the tap floorplan about 40. signoff's routed check, which runs the kit's DRC and LVS on add8, took 94 s inside the signoff step. The unit tests leave 6 core-s of their row, so the next tests need room made for them. mul8 will share the routed-block row with add8.

## The benches' tests in the benches row

With fa_lscvsl_1 and the low-swing study the unit tests took 157 core-s in the clean-clone CI run of ae9e2f5, past their 120. The tests of the vth bench, of the low-swing study and of the sizing bench after extraction simulate with ngspice, so they now run as a pytest run of their own (marker `benches`, after the models) and are booked in the benches row. A unit test that drew fa_lscvsl_1 a second time is gone, because the build draws the cell at its first attempt or fails.

The clean-clone CI run of fd0ada0 (run 20261221T123222Z-6341, `CI=true taskset -c 0,1 bash .ci/run` on an otherwise idle machine, SIGNOFF OPEN) took 415 s from the start of `make test` to its report, 1.07 times its core-seconds over two cores, and 436 s in all.

| budget row | core-s | budget core-s | two cores, min | budget on two cores, min |
|---|---|---|---|---|
| set-up and unit tests | 95 | 120 | 0.8 | 2 |
| netlists, GDS, LEF, extraction | 85 | 240 | 0.7 | 2 |
| characterisation, tt and ss | 196 | 1,440 | 1.6 | 12 |
| benches, studies and the output-region bench | 42 | 600 | 0.4 | 5 |
| routed block | 136 | 1,440 | 1.1 | 14 |
| signoff run | 221 | 2,400 | 1.8 | 20 |
| total | 775 | | 6.5 | 60 |

fa_lscvsl_1 adds its drawing (about 25 core-s) and its drawn checks in signoff, but no characterisation yet.

## fa_lscvsl_1 characterised, with its swing bench and fault

fa_lscvsl_1 is now characterised at tt and ss from its idle state, and `signoff run` judges its Liberty (arcs re-simulates 542 more items), runs the swing bench at tt and ss and plants reference_shorted, which rebuilds the schematic netlist and the layout. add8 holds one fa_lscvsl_1.

The clean-clone CI run of 7983f6a (run 20261221T144900Z-32239, `CI=true taskset -c 0,1 bash .ci/run` on a machine where other work ran on the other cores, SIGNOFF OPEN) took 923 s from the start of `make test` to its report, 1.07 times its core-seconds over two cores, and 942 s in all.

| budget row | core-s | budget core-s | two cores, min | budget on two cores, min |
|---|---|---|---|---|
| set-up and unit tests | 105 | 120 | 0.9 | 2 |
| netlists, GDS, LEF, extraction | 65 | 240 | 0.5 | 2 |
| characterisation, tt and ss | 475 | 1,440 | 4.0 | 12 |
| benches, studies and the output-region bench | 53 | 600 | 0.4 | 5 |
| routed block | 181 | 1,440 | 1.5 | 14 |
| signoff run | 846 | 2,400 | 7.0 | 20 |
| total | 1,726 | | 14.4 | 60 |

fa_lscvsl_1 took 260 core-s of characterisation, in one reference state. The report projects the plan's twelve cells at 7.1 min on two cores against the 12-minute row. In `signoff run` the arcs check took 336 s, three times as long as before, and the faults check 143 s. The second simulation of fa_lscvsl_1's Liberty runs with the benches' tests, which kept the unit tests inside their row.

## fa_mirror_1, buf_2 and the tie cells

The clean-clone CI run of 73d0139 (run of `make test` as above, `CI=true taskset -c 0,1 bash .ci/run` on a machine where helpers ran on the other cores, SIGNOFF OPEN) took 1,336 s from the start of `make test` to its report, 1.05 times its core-seconds over two cores, and 22 min 34 s in all. Characterisation windows now also hold each input's worst delay, and the compare and leakage benches run in `signoff run`.

| budget row | core-s | budget core-s | two cores, min | budget on two cores, min |
|---|---|---|---|---|
| set-up and unit tests | 108 | 120 | 0.9 | 2 |
| netlists, GDS, LEF, extraction | 78 | 240 | 0.7 | 2 |
| characterisation, tt and ss | 842 | 1,440 | 7.0 | 12 |
| benches, studies and the output-region bench | 105 | 600 | 0.9 | 5 |
| routed block | 210 | 1,440 | 1.7 | 14 |
| signoff run | 1,203 | 2,400 | 10.0 | 20 |
| total | 2,546 | | 21.2 | 60 |

Nine cells are measured (fa_mirror_1 takes 291 core-s), and the report projects the plan's twelve at 8.4 min on two cores against 12.
