# Low-swing study of fa_lscvsl_1

fa_lscvsl_1 is fa_cvsl_1 with the low-swing devices of the reference ("Design of a Low-Power CVSL Full Adder Using Low-Swing Technique", Section II and Section III.1). Each PMOS of the two cross-coupled pairs pulls an inner node x_<output>, a series NMOS joins that node to its output, and a diode-connected NMOS from VDD charges the series device's gate, the reference node ref_<output>. With the four series and four diode devices the cell has 30 transistors. The reference expects a high level of VDD - n VTHn (its equation 2). This note records what the study found at 1.2 V on the kit's models. Its figures are on schematics and, for the chosen design, after extraction of the drawn cell.

## Design chosen

| item | value |
|---|---|
| arrangement | reference_outputs: each PMOS gate on the opposite output rail |
| trees | as fa_cvsl_1, NMOS 1.0/0.13 um |
| PMOS | 0.3/0.13 um |
| series NMOS | 0.5/0.13 um |
| diode NMOS | 0.15/0.13 um |

xschem/fa_lscvsl_1.sch holds this design, and a test holds its netlist to the one that the study writes (oscvsl/lowswing.py). The reference does not say in its text whether the PMOS gates sit on the inner nodes or on the outputs. Only the outputs version switches with a PMOS of 0.13 um length, the only one the placer draws, so the study takes it.

## Benches

oscvsl/lowswing.py writes the 30-device netlist from fa_cvsl_1's schematic netlist and runs one ngspice deck per arrangement, size and corner (tt: mos_tt, 1.20 V, 25 C; ss: mos_ss, 1.08 V, 125 C). In the swing bench the cell under test drives a second copy of itself and a restoring fa_cvsl_1 on their A and A_N pins. In the load bench of the chosen design it also drives four inv_1 on each output rail, and every load group has a supply source of its own, so its current is not booked to the cell.

- DC: the operating point at each of the 8 legal vectors. ngspice does not find these points unaided, so the deck ramps the supply with the inputs and pulls each output towards its logic level, then releases the pull.
- Running: 20 toggles of A with B = 1 and C = 0, which switch both output pairs. The level is taken after the toggles, and the delay to half of each output's own high level.
- Hold: 100 us with no input change after the running bench.
- Ramp: a 1 us supply ramp from 0 V at each vector, with the inputs held at full swing from before it, and the level 1 us after it. Only the cell under test has inputs that do not move during the ramp, so only its level is a figure of the ramp, and the next stages' misses after the ramp are counted apart.
- Idle range: the operating point with every reference forced to VDD (upper bound) and with `rshunt` of 1e12 Ohm on every node (lower bound). A self-test shows that the shunt moves a floating node.

VTHn comes from oscvsl/vth.py (the vth bench, also run in CI): the constant-current threshold at 100 nA W/L of the series device at its own size, with its source at the lowest high level of that corner. The maximum-gm threshold is printed beside it as a second method. It sits about 0.1 V higher on these devices.

## Arrangements

`python -m oscvsl.lowswing study --jobs 3` on the tree of 10dd7da ran three arrangements at series NMOS 0.5 and 1.0 um, diode 0.15 and 0.3 um, and PMOS 0.15/0.25 and 0.3/0.13 um, at tt and ss (64 runs).

- reference, PMOS gates on the inner nodes. With PMOS 0.3/0.13 um the carry latch never flips. With PMOS 0.15/0.25 um it switches, 1.2 to 3.2 ns at tt.
- reference_outputs, PMOS gates on the outputs. It switches at every size, 0.25 to 0.49 ns at tt.
- shared_leaker, one reference per output pair held down by an off NMOS of L = 1 or 4 um. It keeps every level below VDD (0.78 to 0.82 V at tt, 0.66 to 0.70 V at ss), but falls to 0.45 to 0.53 V while running, and neither next stage ever flips. Its leaker is also longer than the placer draws.

In reference and reference_outputs the outputs reach VDD while running and stay there through the 100 us hold. The reference nodes bootstrap to 1.85 to 2.13 V. The level stays below VDD only at the operating point and after the supply ramp. doc/low_swing_study.md is that run's table of every point; 27 of the 64 runs end in the errors listed under it, mostly latches that never flip.

## Results of the chosen design

`python -m oscvsl.lowswing design --jobs 3` on schematics (tree of 10dd7da) and with `--netlists extracted` on the cells that `signoff extract` wrote from the drawn layouts (tree of cca0097). The row after the supply ramp comes from the same two runs on the tree of 6479bc9 (`--jobs 2`), whose ramp holds the inputs at full swing. Their other figures agree with the earlier runs. In the extracted run every cell of the deck is extracted: the cell under test, the next fa_lscvsl_1, the restoring fa_cvsl_1, the inv_1 loads and fa_cvsl_1 for the comparison. The run first checks that the extracted fa_lscvsl_1 has the same 30 devices as the schematic.

| figure | tt, schematic | tt, extracted | ss, schematic | ss, extracted |
|---|---|---|---|---|
| high level, operating point (8 vectors) | 0.951 to 0.972 V | 0.952 to 0.973 V | 0.809 to 0.839 V | 0.806 to 0.836 V |
| idle range, shunt to references at VDD | 0.823 to 0.976 V | 0.823 to 0.977 V | 0.751 to 0.859 V | 0.751 to 0.859 V |
| high levels after 20 toggles | 1.199 to 1.200 V | 0.670 to 1.063 V | 1.079 to 1.080 V | 0.585 to 1.020 V |
| high levels after the 100 us hold | 1.200 V | 0.973 to 1.195 V | 1.080 V | 0.836 to 1.032 V |
| high levels 1 us after the supply ramp | 0.736 to 0.759 V | 0.685 to 0.715 V | 0.697 to 0.721 V | 0.640 to 0.678 V |
| reference nodes while running | 0.60 to 2.08 V | 0.67 to 1.60 V | 0.52 to 1.94 V | 0.60 to 1.52 V |
| VTHn of the series device, constant current | 0.545 V | 0.538 V | 0.543 V | 0.533 V |
| VDD - VTHn | 0.655 V | 0.662 V | 0.537 V | 0.547 V |
| toggles missed by the next fa_lscvsl_1 / restoring fa_cvsl_1 | 0 / 0 | 10 / 20 | 0 / 0 | 10 / 20 |
| worst delay while running, to half swing | 0.248 ns | 0.328 ns | 0.423 ns | 0.526 ns |
| energy per toggle, fa_lscvsl_1 / fa_cvsl_1 | 82.2 / 85.6 fJ (0.96) | 94.7 / 106.6 fJ (0.89) | 64.1 / 67.0 fJ (0.96) | 77.0 / 84.7 fJ (0.91) |
| leakage at the operating point, worst vector | 11.8 / 0.42 nA (28) | 11.3 / 0.41 nA (27) | 32.4 / 1.51 nA (21) | 34.6 / 1.51 nA (23) |

VTHn is taken with the source at the lowest high level of the run, rounded to 10 mV. Energy is the mean over the running bench's toggles, each cell with the same loads on their own supplies, so the extracted run's toggles that the next stages miss are in it.

### Answers

- On schematics the cell holds no reduced swing in use: once it has switched, every high level is VDD at both corners. After extraction the wiring capacitance on the reference nodes damps their bootstrap (1.6 V at most at tt against 2.1 V), and the high levels after switching spread from 0.67 to 1.06 V at tt and 0.59 to 1.02 V at ss, depending on the history of each rail. Below VDD - VTHn they never are, except for CO_N at ss (0.585 V against 0.547 V). After the supply ramp the extracted levels are 0.68 to 0.71 V at tt, still above VDD - VTHn.
- After extraction the next stage does not switch. Of the 20 toggles, the restoring fa_cvsl_1 misses 20 and the next fa_lscvsl_1 misses 10, at tt and at ss, because CO_N's high level falls below the 0.747 V that fa_cvsl_1 needs at ss (next section). A restoring fa_cvsl_1 that stalls halfway draws 18 to 39 uA, and so do the inv_1 loads on the stalled rail.
- It saves 4 % of fa_cvsl_1's energy per transition on schematics and 9 to 11 % after extraction, where part of the saving comes from toggles that the next stages miss.
- It costs leakage. At the operating point the high output is 0.95 V at tt, so the cross-coupled PMOS whose gate it drives sees 0.25 V of gate drive and conducts through the series device and the open tree: 27 to 28 times fa_cvsl_1's leakage at tt and 21 to 23 times at ss, on schematics and after extraction alike. After activity the level depends on the history, and so does the leakage.

### Static current of the full-swing loads

With the cell at its operating point, the four inv_1 on a high rail draw 55 to 88 nA at tt and 148 to 279 nA at ss, against 88 pA on a low rail. The restoring fa_cvsl_1 draws 0.17 to 0.19 nA at tt and 1.2 to 1.4 nA at ss. A hand calculation checks one inverter: from a DC sweep of inv_1's PMOS, the current at zero gate drive and the subthreshold slope (89 mV a decade at tt) give 24.1 nA at the 0.948 V level of vector 000, where the bench gives 22.0 nA (0.91). At ss the same gives 97.0 against 69.7 nA (0.72). A test holds the two within a factor of 2. After extraction the hand check gives the same ratios (0.91 at tt, 0.72 at ss).

### Voltage on the reference devices

The reference nodes bootstrap to 2.1 V at tt on schematics and 1.6 V after extraction, while the bulk of the series device sits at VSS, past the 1.2 V rating of sg13_lv_nmos. signoff does not check voltages across devices, and no bench here does yet.

## The two numbers of the specification

`python -m oscvsl.lowswing least --jobs 2` on the tree of b4192a6 finds, by bisection in eight steps from 0 V to VDD, the least high level on A and A_N at which each next stage still flips every output, in every side state of B and C and in both directions, after two full-swing toggles:

| next stage | ss | sf, 125 C, 4 sigma | sf, -40 C, 4 sigma |
|---|---|---|---|
| fa_lscvsl_1, schematic | 0.620 V | does not switch at 1.08 V | does not switch at 1.08 V |
| fa_cvsl_1, schematic | 0.751 V | 0.806 V | 1.046 V |
| fa_lscvsl_1, extracted | does not switch at 1.08 V | does not switch at 1.08 V | does not switch at 1.08 V |
| fa_cvsl_1, extracted | 0.747 V | 0.802 V | 1.017 V |

The extracted rows come from `least --netlists extracted` on the tree of cca0097.

- The `levels` lowest 1 at ss is 0.751 V on schematics and 0.747 V after extraction, set by the restoring fa_cvsl_1, whose carry pair at B not equal to C is still resolving at the end of the 8 ns interval just below it.
- The maximum high level, VDD - VTHn with no margin (note of changes, fourth revision), is 0.655 V at tt and 0.531 V at ss (VTHn 0.550 V with the source at 0.75 V). At ss it lies 0.220 V below the level that the next stage needs, so the gap is negative. By the fourth revision that means the design holds no usable reduced swing, on top of reaching VDD once running.
- After extraction fa_lscvsl_1 does not switch as a next stage even at ss with full-swing inputs: its high outputs stall at 0.47 to 0.82 V within the interval. At the slow-NMOS, fast-PMOS corner it does not switch even on schematics. At -40 C its high outputs reach only 0.14 to 0.19 V with the 4-sigma thresholds; a trial run of the same bench on the same code without the offsets gave 0.33 to 0.45 V, and its reference nodes did not bootstrap. At 125 C they reach 0.57 to 0.92 V with the 4-sigma thresholds.

Both numbers are written into signoff/oscvsl.toml. The `levels` of S, S_N, CO and CO_N have a lowest 1 of 0.747 V and a highest 0 of 0.1 VDD. The maxima are two `[[spec]]` rows, 0.654 V at tt and 0.531 V at ss, with VTHn of the series device taken with its source at 0.75 V (0.546 and 0.549 V, from the vth bench, which now sweeps that source voltage too). A test holds each maximum to VDD minus the vth bench's VTHn within 10 mV.

## In sign-off

`python -m oscvsl.lowswing swing` is signoff's swing bench. It runs the design's bench at signoff's corner on signoff's extraction of fa_lscvsl_1 (both copies) and the extracted fa_cvsl_1, and prints every figure above together with VTHn at the `levels` lowest 1. Its rows in `signoff run` on the tree of 6479bc9, and the reference row in `signoff run --only spec,faults` on the tree of 2d8df0c:

| row | limit | tt | ss |
|---|---|---|---|
| fa_lscvsl_1_high_tt, fa_lscvsl_1_high_ss: highest level at the operating points, after the toggles and after the hold | at most 0.654 V (tt), 0.531 V (ss) | 1.195 V | 1.032 V |
| fa_lscvsl_1_after_ramp: lowest level 1 us after the ramp | at least 0.747 V | 0.685 V | 0.640 V |
| fa_lscvsl_1_ramp_reference: VDD less the highest reference node 1 us after the ramp | at least 0.05 V | 0.212 V | 0.165 V |
| fa_lscvsl_1_next_misses: outputs of the next fa_lscvsl_1 off their level | 0 | 10 | 10 |
| fa_lscvsl_1_restore_misses: outputs of the restoring fa_cvsl_1 off their level | 0 | 20 | 20 |

Every row but the reference row fails, and each stands in signoff/pending with its values. The bench reads each reference node as the gate net of its series device, so a reference merged into another net reads as that net.

### reference_shorted

tests/faults/reference_shorted.patch shorts each of the four diodes from drain to source, in the schematic (every label of a reference net becomes VDD) and in the layout (the generator draws Metal1 from the reference diffusion to the diode's VDD column). The faulted cell passes LVS and extracts, with its 30 devices. Its `[[fault]]` names spec:fa_lscvsl_1_ramp_reference, the row on the reference nodes after the ramp (note of changes, fifth revision). In `signoff run --only spec,faults` on the tree of 2d8df0c the row reads 0 V under the fault at tt and ss, so the fault is caught.

`python -m oscvsl.lowswing shorted --netlists extracted` runs the swing bench with every reference of both copies tied to VDD, as the patch leaves them (tree of 6479bc9):

| figure | tt, clean | tt, references at VDD | ss, clean | ss, references at VDD |
|---|---|---|---|---|
| highest level in use | 1.195 V | 0.977 V | 1.032 V | 0.859 V |
| lowest level in use | 0.670 V | 0.725 V | 0.585 V | 0.652 V |
| levels after the ramp | 0.685 to 0.715 V | 0.909 to 0.925 V | 0.640 to 0.678 V | 0.818 to 0.840 V |
| misses of the next fa_lscvsl_1 / restoring fa_cvsl_1 | 10 / 20 | 0 / 20 | 10 / 20 | 0 / 20 |

The short lowers the highest level, as finding R2 expects of a reference that bootstraps, and it raises the level after the ramp. So no maximum on the outputs can catch it, and the after-ramp row passes more easily under it. Only the reference row separates the two. The same figures come from signoff's swing bench on the faulted extraction in a scratch copy (0.977 V highest in use and 0.909 V after the ramp at tt).

### Characterisation

fa_lscvsl_1 is characterised like fa_cvsl_1, from the operating point of each input vector, which is its idle state. Its outputs are timed within a stated swing, as finding R1 asks: delays to half of 0.67 V at tt and 0.58 V at ss, slews between 20 and 80 % of it. These are the lowest high levels of the running bench after extraction, rounded down. A high output must start at or above the stated swing and end above 80 % of it. It is not held to settle, because it still creeps up at the end of every window (S_N at 0.825 V after 4 ns and 0.898 V after 11 ns in one sizing run at tt). The load's share of the energy is taken at the level that the output reaches. The cell's max_capacitance is 41 fF, where fa_cvsl_1 takes 152 fF.

Leakage is taken at the operating point of each vector, the idle state, in the characteriser as in the bench. The characteriser's figures (`make` on the tree of 6479bc9), supply and input drivers together:

| vector | fa_lscvsl_1, tt | fa_cvsl_1, tt | fa_lscvsl_1, ss | fa_cvsl_1, ss |
|---|---|---|---|---|
| !A !B !C | 10.17 nW | 0.461 nW | 33.5 nW | 1.48 nW |
| !A !B C | 11.27 nW | 0.448 nW | 37.3 nW | 1.62 nW |
| !A B !C | 10.16 nW | 0.461 nW | 33.5 nW | 1.48 nW |
| !A B C | 11.24 nW | 0.410 nW | 37.2 nW | 1.59 nW |
| A !B !C | 11.24 nW | 0.410 nW | 37.2 nW | 1.59 nW |
| A !B C | 10.17 nW | 0.461 nW | 33.5 nW | 1.48 nW |
| A B !C | 11.27 nW | 0.448 nW | 37.3 nW | 1.62 nW |
| A B C | 10.17 nW | 0.461 nW | 33.5 nW | 1.48 nW |

The worst vector leaks 24 times as much as fa_cvsl_1's worst at tt and 23 times at ss. The bench's worst vector at tt, 11.3 nA from the cell's own supply with its loads on theirs, is 13.6 nW, 20 % above the characteriser's 11.27 nW. In the bench the outputs drive the next stages, and in the characteriser only their load capacitors. The difference has not been traced further.

`signoff run --only liberty,arcs` was tried on it first. The Liberty passes the liberty check, and capacitance, leakage and energy pass the arcs check. The delays and slews do not: signoff times an output with `levels` between 20 and 80 % of the level that it reaches at the end of its own window (a rerun of its deck arcs3-0 at tt gives its 575.4 and 2,910 ps that way) and does not take its delays at half of a stated swing. 84 delays and 101 slews at tt and 79 and 102 at ss fall outside 5 %. A 'tool:' row in signoff/pending records this. A second simulation written by hand (tests/cases/fa_lscvsl_1_second.sp) stands in: one rise delay and one rise transition of A to S_N at tt agree with the Liberty within 3 %. The logic check fails on the cell's own levels: in its sequence S_N and CO_N reach 0.68 V at tt and 0.54 V at ss after a toggle, below the lowest 1 of 0.747 V.

## Layout

oscvsl/cells/fa_lscvsl_1.py draws the cell on the block router's grid, 42 sites wide (67.74 um2 against 56.45 um2 for fa_cvsl_1), with a gap of 1.44 um between the trees. Each output pair's pull-up group stands at its own end of the cell: the carry group at the left end and the sum group at the right end, the diodes outermost, each PMOS pair over its series NMOS. So the inner and reference nets stay at their own end, and only the outer reference node of each end crosses its diodes' VDD strap on Metal3 (track 1.05 um). The cell uses the four middle Metal3 tracks.

Three changes to the placer made this possible. A gate on the rail of its own diffusion (the diodes' gates on VDD) gets a poly contact on that diffusion's strap to the rail. Strips may stand beyond the sum tree. A device narrower than 0.30 um takes its contact pitch from the kit's PCell, which widens the diffusion under each contact. fa_cvsl_1, inv_1, tap_1 and fill_1 draw exactly as before (LayoutDiff and an XOR of every layer). Of the gaps that fa_cvsl_1 tries, only 1.44 and 2.88 um wire, so the cell is drawn from a stored net order, as fa_cvsl_1 is.

In `signoff run` on the tree of 6479bc9 the cell passes drc, lvs, abutment, pex, lef, original, liberty and rebuilt, and the counts bench finds 30 devices in its extracted netlist. Its 8-bit chain and a 6 by 6 array with a mixed row route with no violation and pass the routed check (doc/routing.md). add8 holds it as bit 6, whose carry rails drive the restoring fa_cvsl_1 of bit 7, and the routed check passes on that block (doc/add8.md).

## Not done

- The lane count of the 30-device netlist; the grid router's verdict stands in for it.
- The running and after-ramp states of the characterisation (.ic at the reference nodes' levels) and the per-state Liberty. Only the idle state is characterised.
- The two-stage bench of finding R1.
