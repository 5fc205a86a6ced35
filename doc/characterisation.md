# Characterisation, Liberty and Verilog

The Liberty and Verilog views of the cells come from simulation of the netlists that `signoff extract` writes into build/extracted, which are the netlists that signoff's own models checks simulate. `make` characterises every cell at each locked corner (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C), writes one Liberty file a corner into build/lib and the Verilog models into build/verilog. The committed copies in lib/ and verilog/ are held to the rebuilt ones by `[[rebuilt]]`.

## Simulation

oscvsl/characterise.py runs ngspice 45 with the corner's section of the kit's cornerMOSlv.lib and the PSP103 OSDI model. Every ngspice process has its own folder under build/char/CORNER/CELL and one thread. For each input that can move on its own (a single-rail input, or the true rail of a pair with its complement moving the other way) and each side state of the other inputs, one process covers all 49 points of the grid, both edges and all outputs. `make` runs as many processes at once as it has cores (`--jobs`); fa_cvsl_1 has twelve at each corner, so two cores stay busy to the end. The options are `klu method=gear reltol=1e-3 trtol=1`.

Each edge is its own transient from the operating point. In a first version the fall edge followed the rise edge in one transient, and at ss the inner nodes of the CVSL trees still held the charge of the first edge. In `signoff run --only liberty,logic,arcs` on that version, three fall delays of fa_cvsl_1 at ss were 7 % shorter than signoff's from the operating point, which is also where a multiplier that has sat idle starts.

| item | value |
|---|---|
| slew index | the kit's, 18.6 ps to 2.5074 ns, 20 to 80 % of the full swing, driven as straight ramps |
| load index | 1 fF, then 0.078, 0.13, 0.216, 0.36, 0.6 and 1.0 of max_capacitance, as the kit's index |
| delay | 50 % of the input rail that names the arc to 50 % of the output |
| side states | every legal state that the arc's `when` allows, the slowest kept at each grid point |
| window | 1.5 ramps, plus 3 times the moving input's worst output transition at that load in its sizing runs, plus 0.2 ns; every output must start at its level and end within 2 % of VDD from its rail, or the run fails |
| pin capacitance | charge that the input's source delivers over the window, over VDD; the mean over the grid, with its range |
| internal energy | supply energy over the window, less the static power over the window and C VDD^2 for each output that rises |
| leakage_power | power from the supply and the input drivers at the operating point of every legal input state; cell_leakage_power is the mean |

max_capacitance is the load at which the worst output transition at the fastest slew reaches the top of the slew index, 2.5074 ns, so that at tt no output drives a slew beyond the tables. It is found at tt on loads of 2 fF to 2.048 pF, four times apart, run two at a time until the limit is passed, interpolated linearly and rounded down to 1 fF. The other corners take the typical value, as the kit's libraries do for sg13g2_inv_1, and run only their least and greatest load to size their windows.

An input edge of fa_cvsl_1 switches up to four outputs and always moves both rails of its pair. Its internal energy is therefore shared equally among the outputs that switch and between the two rails, so that a power analysis that adds every arc whose pin toggled counts each event once.

## Dual-rail pins in Liberty

Every rail is a pin of its own, and every arc has a timing group of its own, one for each timing sense.

- Functions are written in the rails that each output's own tree reads: S = A^B^C and CO = (A&B)|(A&C)|(B&C) in the true rails, S_N = A_N^B_N^C_N and CO_N = (A_N&B_N)|(A_N&C_N)|(B_N&C_N) in the complement rails. Under the legal states S_N and CO_N are the complements of S and CO.
- An arc from a complement rail is timed from the same transient as the arc from its true rail, with the delay taken from the complement rail's own 50 % point.
- `when` names the true rails of the other pairs only, for example `(!B&C) | (B&!C)` for the arcs from A to CO. The side states are the legal states that satisfy it. sdf_cond carries the same condition in Verilog form.
- The signoff configuration states the legal states as `(A ^ A_N) & (B ^ B_N) & (C ^ C_N)`.

This form was settled with `signoff run --only liberty,logic,arcs`. In the whole `signoff run` of the clean-clone CI run of ce71942 (doc/ci_time.md), liberty (whose items include OpenSTA and Yosys reading both files) passed 42 of 42 items, logic 21 of 21 and arcs 633 of 633, at tt and ss.

Every output rail carries the table's load in each run. A rail rises only once its complement has fallen, so the tables hold where the two rails of a pair are loaded alike, and a rail whose complement carries more load is slower than its table.

## Verilog

oscvsl/verilog.py reads the tt Liberty file back with liberty-parser and writes one module a cell, without supply ports, as the kit's models are. Each output is a continuous assignment of its Liberty function, and each timing group becomes one module path with its polarity and its condition, for example `if ((B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0)) (A +=> CO) = (rise, fall);`. The rise and fall delays are the cell_rise and cell_fall entries at the second slew (96.6 ps) and the second load of the typical tables.

## Results

From the committed Liberty files, whose inv_1 and fa_cvsl_1 entries came in with commit ed8ca54 and have not changed since. In the clean-clone CI run of 73d0139 (doc/ci_time.md) signoff's rebuilt check held them within 1 % of the files that the run rebuilt.

| cell | corner | max_capacitance | input capacitance | worst delay at 96.6 ps and the second load | leakage, least to greatest state |
|---|---|---|---|---|---|
| inv_1 | tt | 442 fF | 2.28 fF | 185 ps (A to Y) | 24 to 56 pW |
| inv_1 | ss | 442 fF | 2.20 fF | 268 ps | 78 to 339 pW |
| fa_cvsl_1 | tt | 152 fF | 6.4 to 8.7 fF | 0.60 ns (C to S) | 410 to 461 pW |
| fa_cvsl_1 | ss | 152 fF | 6.2 to 8.5 fF | 0.98 ns (C to S) | 1,481 to 1,620 pW |

ss takes the typical max_capacitance, so at the greatest load the worst output transition at ss is 3.98 ns for fa_cvsl_1 and 3.86 ns for inv_1, beyond the top of the slew index. A timer extrapolates the tables of whatever such a load drives.

## Cost

The step-time report books each cell and corner as its own step. In the clean-clone CI run of commit 82800cf (doc/ci_time.md), held to two cores, fa_cvsl_1 took 133 core-s at tt and 115 at ss, and the three other cells 4 core-s together. In ngspice's own count on the deck of input A at ss, each transient of fa_cvsl_1 took about 590 Newton iterations of its 22 PSP devices, a seventh of them in the operating point. Neither a longer time step in the idle tail nor windows cut to 0.4 of their length saved more than 5 % of them. The report projects the plan's twelve cells at 10.9 minutes on two cores against a row of 12, and earlier runs of nearly the same code at up to 13.1, so signoff/pending carries the missing margin.
