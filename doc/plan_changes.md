# Changes to the plan

oscvsl compares three full adders on one row template and shows them in mul8, an 8x8 array multiplier of 42 fa_lscvsl_1 and 14 restoring fa_cvsl_1. A second review of the architecture, made by reading the plan and the specification, brought four cases (C1 to C4). We adopt a fix for each, and the sections below replace the parts of the architecture that they name. Nothing in this note has been simulated or built yet.

## C1 Complement rails in the mul8 product check

The plan checks all 65,536 products and their parity with a zero-delay Icarus run, on the generator's netlist and again on the final netlist after place and route. That run compares P and PAR only. A dual-rail cell model that computes its outputs from the true rails cannot see a wrong complement rail. If both rails of an adder input are tied low, the run still passes, yet in silicon both NMOS of that input's level in the DCVS tree are off. Every pull-down of the sum tree is cut, and S and S_N keep whatever the cross-coupled pair held before.

We now check the rails as well as the result. After each vector of the zero-delay run, at every instance of fa_cvsl_1, fa_lscvsl_1, and2_cvsl_1 and xor2_cvsl_1, each input pair is compared:

| cell | pairs checked |
|---|---|
| fa_cvsl_1, fa_lscvsl_1 | (A, A_N), (B, B_N), (C, C_N) |
| and2_cvsl_1, xor2_cvsl_1 | (A, A_N), (B, B_N) |

A pair whose rails are equal, or that holds X or Z on either rail, is a violation. A vector with any violation is counted in mul8_products.wrong in the same way as a wrong P or PAR, and the existing limit of 0 fails it. The check runs on the generated and on the final netlist. Its test is a copy of the mul8 netlist with one complement rail tied to its true rail, which must give a non-zero count while P and PAR stay correct.

## C2 Reference state of low-swing timing

The plan characterises each arc for every side state that its `when` allows and keeps the slowest, and the path bench must agree with OpenSTA within 10 %. Neither fixes the voltage of the reference nodes of fa_lscvsl_1. That voltage depends on history. It creeps up while the block is idle, bootstraps above VDD while the cell switches (1.26 V in the sized buffer-chain probe) and starts low after power-up, because only its diode charges it. The gate drive of the series NMOS, and with it the pull-up and the high level, follows the reference node. If the characteriser and the path bench start from the same state, they can agree within 10 % while both are optimistic for the state that the block is in.

We now treat the reference state like a side state. Every arc of fa_lscvsl_1 is simulated from three states:

| state | how the deck reaches it |
|---|---|
| settled idle | the DC operating point at the arc's input vector (the idle level of C3) |
| running | after the toggles of the swing study's running bench |
| after a supply ramp | VDD ramped up, the arc measured shortly after, with the ramp and delay of the swing study's bench |

Each table point keeps the slowest delay and slew of the three. The path bench runs its path from the same three states, with every fa_lscvsl_1 on the path in that state, and the slowest of the three is the ngspice delay that the 10 % row compares with OpenSTA. This triples the transients of fa_lscvsl_1, which must fit the characterisation row of the CI budget. Leakage of fa_lscvsl_1 stays measured in the idle state.

## C3 Upper bound of the low-swing high level

The plan takes the highest high level of fa_lscvsl_1, a `[[spec]]` maximum, as the worse of the running bench and a bench after at least 100 us of idle, and writes it into the specification with the study's record. A maximum copied from the measured level passes whatever level the cell reaches, including VDD. A timed idle bench does not give a settled level either. The idle reference node creeps by about 0.1 V in 1.3 us and 0.2 V in 20 us at 25 C (hand estimate), and nothing stops it at 100 us.

We now set the maximum before the study. At each corner it is VDD - VTHn plus a margin, from equation 2 of the reference (Section II, with n = 1). VTHn comes from the vth bench, at the device sizes and source voltage of fa_lscvsl_1 and at that corner. The margin and its reason are stated in the study's note, and the margin must stay below VTHn, so that an output held at VDD still fails the row. The idle level is taken from the DC operating point, which is the end of the creep, and no timed idle bench sets a limit. The running bench and the level after a supply ramp are held to the same maximum. The `levels` lowest 1 (the least high level that the next stage needs at ss) is unchanged.

## C4 xor2_cvsl_1 with inputs on gates only

The plan gives xor2_cvsl_1 (pins A A_N B B_N, X X_N) 6 transistors. With the two cross-coupled PMOS as the load, four devices cannot form the four two-device pull-down paths of XOR and XNOR, so a 6-transistor cell must pass an input through a source or drain. The driver of that input then sees the output load through the pass device. Its Liberty model, an input capacitance and a delay from input slew and output load, cannot describe that. OpenSTA and the arcs check would then time the parity tree of mul8 wrongly.

We now build xor2_cvsl_1 with 8 transistors, two cross-coupled PMOS and a tree of six NMOS to VSS, with every input on gates only. The pins are unchanged, and X is A XOR B.

| device | type | gate | drain | source |
|---|---|---|---|---|
| MP1 | pmos | X_N | X | VDD |
| MP2 | pmos | X | X_N | VDD |
| MN1 | nmos | A | n1 | VSS |
| MN2 | nmos | A_N | n2 | VSS |
| MN3 | nmos | B | X | n1 |
| MN4 | nmos | B_N | X_N | n1 |
| MN5 | nmos | B_N | X | n2 |
| MN6 | nmos | B | X_N | n2 |

In the cell table of the architecture, xor2_cvsl_1 changes from 6 to 8 transistors, and the project's device-count test covers it in the xschem and extracted netlists. The xor2_b_swapped fault is unchanged, because exchanging B and B_N turns the cell into an XNOR and still fails the logic check.

## Revisions after the review of these changes

A design review of C1 to C4, which worked concrete cases with hand calculations, found five faults in C2 and C3 and none in C1 or C4 (doc/design_review.rst, third table). The rules below replace the parts of C2 and C3 that they name.

C3, margin and fault. The margin above VDD - VTHn is written as a number in signoff/oscvsl.toml, per corner, when the sizes of fa_lscvsl_1 are frozen and before its levels are measured. It is at most half of VTHn - VGS(1 nA) of the series NMOS, about 75 mV at tt (hand estimate). The maximum row is one of the rows that the reference_shorted fault must fail, so a margin that admits the fault fails in CI. The equation's n is taken as 2 for the cell as drawn (diode and series device) and as 1 only for the faulted copy.

C3, which device. VTHn is that of the series NMOS, swept at its own size with its source at the `levels` lowest 1 of that corner. A test holds the vth bench to the VTHn written beside the maximum within 10 mV, and another test requires the maximum to exceed the `levels` lowest 1 by a stated gap at every corner. The idle operating point is computed at gmin 1e-12 S and 1e-15 S, and the reference node must move by less than 10 mV between the two.

C2, cost. The swing study records the lowest and highest voltage of each of the four reference nodes over the idle, running and after-ramp states, per corner. The characteriser starts every arc of fa_lscvsl_1 from `.ic` at the lowest and again at the highest of these, two short decks with no warm-up, and keeps the slower. The full three-state decks run only at the four corner points of one arc's table, and a test fails if the `.ic` result is faster than the three-state one by more than 2 %. fa_lscvsl_1 gets a line of its own in the core-second report.

C2, swing after a ramp. One stated swing per corner is fixed, no higher than the lowest high level of the three states, and every state is measured against it. Reduced-swing inputs are driven at the upstream level of the same state. An after-ramp level below the `levels` lowest 1 is a failure of the swing row, listed in signoff/pending, and a measure that does not complete raises an error instead of being dropped.

C2, path agreement. The characteriser keeps each starting state's tables as a Liberty file of its own in build/, and OpenSTA runs once per state. Each run is compared with the path bench in the same state, within the 10 % of mul8_path_error. lib/ keeps the worst-of-states tables for sign-off.

## Second revision

A review of the revisions above, made with hand calculations on a subthreshold fit to the plan's probe figures, found five more faults (doc/design_review.rst, fourth table). The rules below replace the revisions that they name. A review of them found five more faults (doc/design_review.rst, section "Review of the second revision of C2 and C3"), and the third revision below replaces the rules that they name.

- One limit for every copy and state: the maximum high level is VDD - VTHn + margin (n = 1) at each corner. VDD - 2 VTHn is printed beside the levels as a reference figure only. With n = 2 the maximum would lie below every level that the cell can reach (about 0.26 V at tt against 0.6 V or more).
- The maximum row is taken off the list of rows that reference_shorted must fail, because the drawn cell's highest level over all states is at least the faulted copy's. The state that separates them is the level after a supply ramp at a fixed wait W: about 0.6 V for the drawn cell against about 1.0 V with the reference shorted (hand estimates at tt). reference_shorted must fail that after-ramp row. No fault patch touches a limit.
- The ramp time and the wait W are written as numbers in signoff/oscvsl.toml, and W goes into the datasheet as the required wait after power-up. The after-ramp state is characterised at W. If its level at W is below the `levels` lowest 1, a pending row records it and that state is left out of the tables under a stated flag. A measure that fails for any other reason still raises.
- VTHn's source voltage at tt is the `levels` lowest 1 of ss, the only corner where the plan defines it.
- The path bench runs from the same two `.ic` states as the characteriser for the per-state comparison, and from the three physical states once against lib/. The `.ic` cross-check covers one arc per output pair (S and CO), both edges. The running bench must switch both output pairs, and each reference node's running maximum must exceed its idle value, or the bench fails.
- The gmin check is replaced. The idle level is bounded from above with the reference node forced to VDD, and the diode's current at the operating point is printed and must be at least 10 times gmin times V(ref).

## Third revision

The review of the second revision simulated the probe's sized buffer on the kit's models at tt and ss. It showed that the idle reference of a 30-device design sits within millivolts of VDD, because only its diode reaches the node, and that the running level bootstraps above VDD. The rules below replace the ones that they name. A review of them found four more faults, and the fourth revision below replaces the rules that they name.

- The maximum high level, VDD - VTHn + margin at each corner, stays the swing row for the idle, running and after-ramp states. It states the reduced swing that the cell is built for. A design whose idle or running level lies above it holds no reduced swing, and the plan's rule for that case applies: the cell is built as the reference draws it, and the row stands in signoff/pending with the measured levels.
- The level at the wait W after the supply ramp is a row of its own, printed by a bench of its own and held to the same maximum. reference_shorted must fail that row by its measured value. The running bench's rule that each reference node's running maximum exceed its idle value applies to the unfaulted cell only.
- The diode-current rule of the second revision is dropped. The idle level is bounded from above with the reference forced to VDD, and the reference and the idle output must move by less than 1 mV between gmin 1e-12 and 1e-15 S.
- The `.ic` decks of the characteriser take the reference's level at the arc's start in each state, and fix their edge time. Edges at 0.1 ns and 2 ns must give delays within 1 %.
- The study evaluates the maximum and the least high level that the next stage needs at ss on the schematic before the layout is frozen. A negative gap means the design holds no usable reduced swing, and the same rule applies.

## Fourth revision

A review of the third revision, on a stand-in chain built from the probe's sized buffer, found four more faults (doc/design_review.rst, section "Review of the third revision of C2 and C3"). The rules below replace the ones that they name. They have not been through a review of their own yet, and signoff/pending says so.

- The gmin comparison of the third revision is dropped, because the kit's MOS models ignore gmin. The idle level is stated as a range. Its upper bound has the reference forced to VDD, its lower bound has `rshunt` of 1e12 Ohm on every node, and the lower bound is used wherever a least level is needed. A self-test shows that the shunt moves a floating node.
- The after-ramp bench drives every input at full swing from before the ramp, and its row is taken only on cells whose inputs do not change. Stages that switch during the ramp are printed as a state of their own.
- The margin is 0, the reference's own equation with n = 1, so the maximum is VDD - VTHn at each corner. The first revision's test of a positive gap at every corner is removed, and the gap between the maximum and the `levels` lowest 1 is evaluated at ss only.
- The running bench's rule on the reference applies to every copy and is printed as a figure, the reference's running rise over its idle level. No row requires that rise. Where no 30-device design holds a reduced swing, reference_shorted stays in the configuration and is listed in signoff/pending with its measured levels.

## Fifth revision

A review of the fourth revision, on a stand-in dual-rail buffer, found six faults (doc/design_review.rst, section "Review of the fourth revision of C2 and C3"). Two need no change to the cell as built and two are listed as open. The rule below replaces the fourth revision's rule on reference_shorted.

- reference_shorted must fail a row on the reference nodes after the supply ramp, whatever the swing verdict, and this row is the only one that it must fail: 1 us after the end of a 1 us ramp, with the inputs of the cell under test at full swing from t = 0 at each of the eight legal vectors, every reference node of that cell lies at least 50 mV below VDD, the highest reading of each node over the vectors counting. The output-level row after the ramp of the third revision is not one that the fault must fail. The fault shorts the diode-connected NMOS in the schematic and in the layout, so that the faulted cell passes LVS and extracts. The bench reads each reference node as the gate net of its series NMOS, so that a reference merged into VDD reads VDD rather than failing the run. The swing row stays in signoff/pending with its measured levels where no design holds a usable reduced swing.

A review of this revision on a stand-in buffer found three faults (doc/design_review.rst, section "Review of the fifth revision of C2 and C3"). The rule above was amended for the first two; the third needed no change.
