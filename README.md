# oscvsl

oscvsl is a small cell library for IHP SG13G2 at 1.2 V. It is built for a datapath group that must pick a full-adder style for array multipliers that sit idle most of the time. We draw three adders on one row template (3.36 um high, 8 tracks): a static dual-rail CVSL adder, the same adder with the low-swing references and series devices of the reference paper, and a single-rail mirror adder. They are compared after extraction with each other and with the kit's cells. An 8x8 array multiplier, placed and routed from oscvsl cells alone, shows the adders in a real block.

The reference is "Design of a Low-Power CVSL Full Adder Using Low-Swing Technique" (Kang and Kim). Its adders are described in Section III.1, its multiplier in Section III.2 and its results in Section IV, Tables 1 to 3. Those results were obtained at 3.3 V in a 0.35 um process, so they are printed beside ours as percentages and are not used as limits.

## Set-up

Two commands are used from the root of the tree:

| command | what it does |
|---|---|
| `make` | builds the library's views: netlists, GDS, LEF, extracted netlists, Liberty at tt and ss, and Verilog models |
| `make test` | routes add8, runs the unit tests and `signoff run signoff/oscvsl.toml` |

`make block` places and routes add8, an 8-bit adder of inv_1, fa_cvsl_1 and one fa_lscvsl_1 with buf_2 on its outputs and fa_mirror_1 and the tie cells on two more, through the project's own OpenROAD-flow-scripts platform (platform/oscvsl) and checks it (doc/add8.md). `make test` runs it, and signoff's routed check judges the block. `make add8-kit` builds the same adder from the kit's cells on the stock platform, outside CI.

`make routecheck` places and routes an 8-bit chain and a 6 by 6 array of each adder, fa_cvsl_1, fa_lscvsl_1 (its array with a row that mixes the two) and fa_mirror_1, with taps and a power grid, and judges them with signoff's routed check, beside the same blocks of kit cells on the stock platform (doc/routing.md).

`make sizing` runs the sizing study of fa_cvsl_1 outside CI (92 minutes on six cores with `SIZING_JOBS=6`, most of it in wiring every size at every gap, doc/sizing.md).

Generated views go to build/, which git ignores. The LEF, Liberty and Verilog views are committed in lef/, lib/ and verilog/, and sign-off holds each to the one just rebuilt.

## Tools

The project needs the following tools:

- Python 3.11 with the packages in requirements.txt, which include KLayout's Python module
- xschem, for the schematics and their netlists
- ngspice 45, for the characteriser
- Icarus Verilog (iverilog and vvp), for the test of the Verilog models
- Magic and netgen, as signoff uses them
- OpenROAD and OpenSTA, and OpenROAD-flow-scripts in $FLOW_HOME with Yosys, for the routed block and the tap-distance test
- GNU time, which OpenROAD-flow-scripts calls
- `signoff`, the sign-off command

The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

.ci/run installs the Python packages into a venv in .venv and checks that the other tools are on PATH before it calls `make test`.

### Differences from the specification's tool list

- xschem on this machine is 3.4.7.
- The kit's stdcell library (rev 0.1.4) has no sg13g2_fa_1. The kit row of the adder comparison is therefore a full adder built from kit cells, two sg13g2_xor2_1, one sg13g2_a22oi_1 and one sg13g2_inv_1, with 45.36 um2 of cell area. Each of the three kit cells is extracted by `signoff extract`, as our cells are, and the compare bench (oscvsl/compare.py) wires them.

## Layout of the tree

| path | contents |
|---|---|
| oscvsl/ | Python package with the row template, the placer and the router |
| oscvsl/cells/ | one layout generator module per cell |
| platform/oscvsl/ | OpenROAD-flow-scripts platform of the row cells |
| blocks/ | flow configurations and constraints of add8, and of the kit-cell add8 |
| scripts/ | netlisting, the block report for OpenSTA, the LU.a check and the routing proof |
| xschem/ | schematics and symbols of the cells |
| signoff/ | sign-off configuration, limits and the list of open items (pending) |
| lef/ | LEF views of the cells |
| lib/ | Liberty, one file a corner |
| verilog/ | Verilog models with specify blocks |
| doc/ | engineering notes and the table of the plan review |
| tests/ | unit tests, test cases and the deliberate faults that signoff applies |

## Status

The cells built so far are inv_1, tap_1, fill_1, fa_cvsl_1, fa_lscvsl_1, fa_mirror_1, buf_2, tiehi_1 and tielo_1. All but fa_lscvsl_1 pass the kit's DRC and LVS, abutment, extraction, the LEF and originality checks and the models checks (logic, liberty and arcs at tt and ss) of `signoff run`, and the template check of the block router's grid. doc/characterisation.md describes the characteriser and the Liberty form of the dual-rail pins. fa_cvsl_1 is drawn on the block router's grid by oscvsl/grid.py at the size that the sizing study chose (NMOS 1.0/0.13 um, PMOS 0.3/0.13 um), with a 3.36 um gap between its two NMOS trees; doc/sizing.md gives the study and doc/template.md the generator. After extraction its worst arc at tt is 0.480 ns against the goal of 0.50 ns, it draws 55.6 fJ per transition, and it flips at ss with every threshold 4 sigma worse (figures of the CI run named in doc/sizing.md). It takes 56.45 um2, more than the 45.36 um2 of the kit-cell full adder and twice the goal of 27 um2. An 8-bit chain and a 6 by 6 array of it, placed and routed with taps and a power grid, pass signoff's routed check (doc/routing.md). add8, the library's routed block, is placed and routed in CI through the own platform and passes the routed check, the tap-distance test and the LU.a check. After extraction add8 does not add correctly, because the restoring fa_cvsl_1 of bit 7 does not switch on the reduced carry rails of bit 6 (signoff/pending). Its worst path and leakage are OpenSTA figures from the Liberty files. With seven fa_cvsl_1, one fa_lscvsl_1, buf_2 on its outputs and two fa_mirror_1 its worst path at tt is 4.06 ns, against 0.86 ns for the same adder synthesised from kit cells, with 710 um2 of cells against 1,009 um2 (820 um2 without the kit block's port buffers). Its leakage, 16.3 nW against 13.3 nW, is the sum of the cells' Liberty leakage and leaves out the static current of the buf_2 on bit 6's reduced-swing sum, which is not measured yet (signoff/pending, doc/add8.md). The low-swing study (doc/low_swing.md) found on schematics that no 30-transistor low-swing adder holds a reduced swing once it has switched: its reference nodes bootstrap to about 2 V and its outputs reach VDD. After extraction of the drawn cell its high levels spread from 0.59 to 1.06 V with the history of each rail, and a restoring fa_cvsl_1 behind it misses every toggle of the bench at tt and ss. It saves 4 to 11 % of fa_cvsl_1's energy per transition and leaks 21 to 28 times as much at its operating point. fa_lscvsl_1 is drawn as the study chose it and passes the kit's DRC and LVS, abutment, the LEF checks and the liberty check. It is characterised from its idle state with its outputs timed within a stated swing (0.67 V at tt, 0.58 V at ss). signoff's arcs check times such outputs to the level they reach at the end of its own window, so its delays and slews stand open with a 'tool:' row and a second simulation in their place. The logic check and the swing bench's rows fail on the cell's own levels and stand in signoff/pending. The reference_shorted fault is caught by the row on the reference nodes after a supply ramp. fa_mirror_1, the single-rail mirror adder, is the smallest and most frugal adder of the library: 33.87 um2, 0.328 ns into FO4 and 25.2 fJ per transition at tt, and 0.358 nW of supply leakage at its worst vector, against 45.36 um2, 0.248 ns, 27.2 fJ and 0.53 nW for the kit-cell full adder in the same bench (doc/adder_comparison.md, which also gives the compare and leakage benches). The row template, the choice of the well edge and the tap distance are in doc/template.md. Every figure, cell, bench, fault or study that is not met yet stands in signoff/pending, one row each, and .ci/run prints that list before the tests. Results tables will be added with the runs that produce them.
