Plan review
===========

The plan of the library went through a design review before any design work. The first table
holds the findings of that review (R1 to R9), each with the fix that the plan
adopted and the test or run that covers it. At this stage only the row
template and four cells (inv_1, tap_1, fill_1 and fa_cvsl_1) are being built,
so most tests are named here with the later piece of work that builds them.
Each test that is not built yet stands as a row in signoff/pending.

Steps refer to the order of work in the plan: 1 for the template and the
first four cells, 2 for the low-swing study and fa_lscvsl_1, 3 for
fa_mirror_1 with the compare and leakage benches, 4 for the remaining small
cells and 5 for mul8.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 80 % slew point of VDD (0.96 V at tt, 0.864 V at ss) lies above
       every reduced high level seen in the probes, so no rise slew of
       fa_lscvsl_1 can be measured. Gates driven by a reduced-swing net pull
       down with a fraction of their full-swing current, and OpenSTA would be
       far faster than ngspice on the mul8 path.
     - high
     - Every input pin that a reduced-swing net drives in mul8 is
       characterised with the stated swing as its drive, and its delays and
       slews are measured within that swing. The mul8 generator keeps these
       nets on fixed pins. Whether signoff's arcs check serves such pins is
       tried on fa_lscvsl_1 first, and where it cannot, a 'tool:' row names the
       project's bench that stands in. If the adder reaches full swing, it is characterised as
       full-swing and the study's record closes this row.
     - Partly built. fa_lscvsl_1 is characterised within a stated swing of
       0.67 V at tt and 0.58 V at ss. ``signoff run --only liberty,arcs`` was
       tried on it first: liberty passes, but arcs times an output with
       ``levels`` between 20 and 80 % of the level it reaches at the end of
       signoff's window, so a 'tool:' row stands in signoff/pending and
       test_fa_lscvsl_1_against_a_second_simulation stands in for it. The
       two-stage bench is not built yet. The mul8 path row (within 10 % at
       both corners) comes with mul8 in step 5.
   * - R2
     - The diode-connected reference can only charge its node, which idles
       near VDD and bootstraps above it while switching. A shorted reference
       pins the node at VDD, which lowers the high level or leaves it, so a
       row that bounds the high level from above passes more easily under the
       reference_shorted fault.
     - high
     - The swing study decides the row that catches the fault. It is caught
       only by a design whose reference holds a level below VDD in DC and in
       the running bench. Otherwise the fault stays in the configuration and
       is listed with its measured levels. The design is not changed so that
       the fault is caught.
     - Built. tests/faults/reference_shorted.patch shorts the four diodes in
       the schematic and the layout and is a [[fault]] naming
       spec:fa_lscvsl_1_ramp_reference (fifth revision, after finding I1 of
       the review of the fourth revision). That row passes on the clean cell
       and ``signoff run --only faults`` sees the fault caught.
   * - R3
     - buf_2 restores every product bit to full swing, so the
       restoring_row_low_swing fault leaves P intact. Its only symptom is
       static current in buf_2 and the parity inputs, which the plan did not
       measure,
       and a fault build that re-routes mul8 fails the routed check instead of
       the named row.
     - high
     - An output-region bench, written by the mul8 generator from extracted
       cells, prints the high level of each net between a product adder and
       buf_2 and the static current of every full-swing gate on those nets.
       The fault's build regenerates the netlist only.
     - Not built yet. The output-region bench and the
       restoring_row_low_swing fault, which must fail its rows at tt and ss
       while the clean copy passes, come with mul8 in step 5.
   * - R4
     - The stock flow buffers ports, swaps A and B of an adder without A_N
       and B_N (an illegal input state) and sizes fa_lscvsl_1 into fa_cvsl_1,
       which share pins and functions. Neither the Icarus run nor the routed
       LVS sees the rewritten netlist.
     - high
     - mul8 is placed and routed as a fixed netlist, with
       DONT_BUFFER_PORTS, SKIP_PIN_SWAP, SKIP_INCREMENTAL_REPAIR and
       SKIP_CTS_REPAIR_TIMING set, dont_touch on every instance and net, and a
       distinct cell_footprint for each cell.
     - Not built yet. The comparison of the final netlist with the
       generator's, instance by instance and pin by pin, and the 65,536
       products on the final netlist come with mul8 in step 5.
   * - R5
     - 7x7 tables over every side state at tt and ss come to about 4,400
       transients. At 0.87 s a run that is 32 minutes on two cores instead of
       the 20 budgeted, the total reaches 72 minutes, and the fault phase and
       the output-region bench had no budget row.
     - high
     - One ngspice process runs every grid point of an arc with both edges
       and all outputs. The load axis ends at the cell's real
       max_capacitance. The build records the core-seconds of every step, and
       rows were added for the fault phase and the output-region bench.
     - The characteriser runs one ngspice process per moving input, with
       every side state, grid point, edge and output, and max_capacitance
       ends the load axis. In the clean-clone CI run of 82800cf under
       ``taskset -c 0,1`` the whole ``make test`` took 430 core-s, 215 s on
       two cores. Its report projects the characterisation of the twelve
       cells at 10.9 min on two cores against a row of 12, and the runs of
       two earlier commits at 12.4 and 13.1 min. That missing margin stands
       in signoff/pending (plan:budget:characterisation).
   * - R6
     - An output's ``levels`` bound the high level from below only, so used
       as the swing limit they fail a healthy reduced-swing cell and pass one
       that reaches VDD. A running bench of about 0.2 us misses the creep of
       an idle reference node, so a burst after idle starts from a higher
       level than the one that was checked.
     - medium
     - The limit is split into two numbers. The ``levels`` lowest 1 is the least high level that the
       next stage needs at ss. The highest high level is a ``[[spec]]``
       maximum, and leakage of fa_lscvsl_1 is measured in the idle state. The
       second review (case C3) changed how this maximum is set.
     - Built. The ``levels`` lowest 1 (0.747 V) and the rows
       fa_lscvsl_1_high_tt and fa_lscvsl_1_high_ss (0.654 and 0.531 V) are in
       signoff/oscvsl.toml, judged by signoff's swing bench, which prints the
       reference nodes and outputs at the operating points, after 20 toggles
       and after the hold. tests/test_lowswing.py holds the figure to the
       highest level in use in both orders. The clean design itself reaches
       VDD, so the rows fail and stand in signoff/pending.
   * - R7
     - OpenROAD's tapcell staggers the middle rows at twice the given
       distance, so passing the column pitch as ``-distance`` leaves cells at
       odd row starts too far from a tie. The kit's main DRC deck implements
       LU.b only, so an NWell-side violation passes.
     - medium
     - The template module derives the tapcell distance from the staggered
       pattern, with the vertical offset to the neighbouring row's tie, and a
       tap_1 stands at each row end. The project runs the kit's LU.a rule on
       the routed GDS as a check of the project.
     - Built now for the template. oscvsl/template.py derives the distance
       from tapcell's own pitch rules, and tests/test_taps.py samples the
       distance to a tie on the pattern that OpenROAD's tapcell writes (row
       C1 of the table "Repairs of the project's checks"). The test on the
       placed database of a routed block and the LU.a check on its GDS,
       which must fail on a copy with one tap column removed, come with the
       routed block.
   * - R8
     - With the kit's xschemrc, ``xschem -n -s -q -x`` leaves lvs_netlist
       and top_is_subckt at 0. The .subckt line is then written as a comment
       with the devices at top level, and the file goes to simulations/, so
       extraction and LVS find no subcircuit.
     - medium
     - Cells are netlisted with lvs_netlist and top_is_subckt set and the
       output directed to build/netlist.
     - Built now. tests/test_schematic.py asserts an active ``.subckt`` line
       with the pins in the symbol's port order.
   * - R9
     - An FO4 load of inv_1 on a reduced high level leaves its PMOS partly
       on, and the crowbar current is orders of magnitude above the
       inverter's leakage. The compare table would either book
       that current to the adder or leave it out unseen.
     - medium
     - FO4 loads take their supply from a separate source. The static
       current of every full-swing gate fed by a reduced-swing net is printed
       per vector beside the adder's leakage.
     - Built for the swing study. Its load bench prints the current of the
       inv_1 loads and the restoring fa_cvsl_1 per vector, each group on its
       own supply, and test_bench_and_hand_figure_within_a_factor_of_2 holds
       one vector to the hand calculation. The compare bench comes in step 3.

Cases of the second review
--------------------------

A second review of the plan brought four further cases. They came from
reading the plan and the specification, and nothing was simulated for them.
The changes that they bring to the plan are described in the note "Changes
to the plan".

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - adopted fix
     - covered by
   * - C1
     - The 65,536-product check evaluates true rails only, so it cannot see
       a wrong complement rail inside mul8. Both rails of an adder input tied
       low pass the check, yet in silicon they cut every pull-down of the sum
       tree.
     - The zero-delay run of mul8, on the generated and on the final
       netlist, checks at every dual-rail instance that each input pair is
       complementary on every vector. Any violation is counted in
       mul8_products.wrong.
     - Not built yet. Built with mul8 in step 5.
   * - C2
     - Low-swing delays have no defined state of the reference node, so
       Liberty and the path bench can share one optimistic value and still
       agree within 10 %.
     - fa_lscvsl_1 is characterised, and the path bench is run, from the
       settled idle state, the running state and shortly after a supply ramp.
       Each arc keeps the slowest.
     - Not built yet. The characterisation of fa_lscvsl_1 comes in step 2
       and the path bench with mul8 in step 5.
   * - C3
     - A swing maximum copied from the measured level lets any level pass,
       and 100 us of idle is not a settled state.
     - The ``[[spec]]`` maximum of the low-swing high level is set before the
       study from the reference's equation 2 (VDD - VTHn, with VTHn from the
       vth bench) plus a margin stated in the study's note. The idle level is
       taken from the operating point.
     - Not built yet. The vth and swing benches of the low-swing study come
       in step 2.
   * - C4
     - A six-transistor xor2_cvsl_1 can only be pass-transistor logic, which
       its Liberty model cannot describe, because an input driver sees the
       output load through the pass device.
     - xor2_cvsl_1 has 8 transistors: two cross-coupled PMOS and a tree of
       six NMOS to VSS, with every input on gates only.
     - Not built yet. xor2_cvsl_1 comes in step 4.


Review of the changes to the plan
---------------------------------

The changes C1 to C4 (doc/plan_changes.md) went to one reviewer who had no
part in them, with the plan and the note of changes only. The review worked
cases with hand calculations and a switch-level evaluation of the xor2_cvsl_1 table, and
simulated nothing. C1 held under the edits tried (a complement tied to its
true rail, to a constant or to an unrelated net, swapped rails, a floating
rail, a short) and so did C4 (all four input vectors and both outputs, sneak
paths, the xor2_b_swapped fault, the device count). The faults below were
found in C2 and C3, and the revisions in the note of changes adopt the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With the series gate held by a diode, the output sits two drops below
       VDD (0.632 V in the probe at tt), and the reference_shorted copy one
       drop below (0.894 V). A maximum of VDD - VTHn + m (0.742 V + m) fails
       the fault only for m below 0.152 V, yet C3 allowed any m below VTHn
       and let it be chosen after the levels were seen.
     - high
     - m is written as a number per corner when the sizes are frozen, at most
       half of VTHn - VGS(1 nA); the maximum row is on the must-fail list of
       reference_shorted; n = 2 for the cell as drawn.
     - Not built yet: the swing study and the reference_shorted fault with
       fa_lscvsl_1.
   * - D2
     - A running state needs about 20 toggles before every grid point, so
       three states cost about 14 arc windows a point, not three, which would
       take most of the CI budget for fa_lscvsl_1 alone.
     - high
     - Arcs start from ``.ic`` at the recorded lowest and highest reference
       node voltages; full three-state decks only at four table corners, held
       within 2 % by a test.
     - Not built yet: the characteriser's fa_lscvsl_1 decks and the
       core-second report.
   * - D3
     - Shortly after a supply ramp the reference sits near one drop below VDD
       and the output near 0.63 V, below 80 % of a 0.9 V stated swing, so the
       slew never completes and the state would be dropped, leaving the
       optimistic result.
     - high
     - One stated swing per corner, no higher than the lowest state; inputs at
       the upstream level of the same state; an incomplete measure raises.
     - Not built yet: a characteriser test with a waveform that stops short
       of the stated swing.
   * - D4
     - Worst-of-states tables at each point add the slowest rise of one state
       to the slowest fall of another, so OpenSTA can exceed a per-state path
       bench by more than 10 % (13 % in the worked example) on a sound design.
     - medium
     - Per-state Liberty in build/ and one OpenSTA run per state against the
       path bench in that state; lib/ keeps the worst of states.
     - Not built yet: the mul8 path bench.
   * - D5
     - The maximum named no device, took its inputs from the study it was
       meant to precede, and could leave no window above the ``levels``
       lowest 1 at ss; the idle point of a floating node depends on gmin.
     - medium
     - VTHn of the series NMOS at the ``levels`` lowest 1; the maximum written
       when the sizes are frozen; tests on VTHn within 10 mV and on the gap
       above the ``levels`` lowest 1; the idle point at two gmin values.
     - Not built yet: the vth bench and the swing study.


Review of the revisions
-----------------------

The revisions of C2 and C3 went to a second reviewer with the plan and the
note of changes only. The review used hand calculations on a subthreshold fit
to the probe figures of the plan (VTHn 0.458 V, one diode 0.894 V, two diodes
0.632 V at tt), and simulated nothing. The margin's bound, the VTHn test, the
``.ic`` extremes for rising arcs, the slew thresholds and the transient count
held. The faults below were found, and the second revision in the note of
changes adopts the fixes. The second revision has had no review of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - With n = 2 the maximum is VDD - 2 VTHn + m, about 0.26 to 0.29 V at tt
       and 0.27 to 0.30 V at ss, below every level the cell reaches (0.61 V
       after a ramp, about 1.0 V idle) and below any usable ``levels`` lowest
       1, so the row and the gap test fail in every state.
     - high
     - One limit, n = 1, for every copy and state; VDD - 2 VTHn printed as a
       reference figure only.
     - Not built yet: the vth bench and the schematic swing bench at tt and
       ss.
   * - E2
     - Idle, the drawn cell's reference sits within millivolts of VDD, the
       same as the shorted copy, and running it bootstraps higher, so any
       maximum the drawn cell meets the faulted copy meets too; the n switch
       even gave the fault the looser limit.
     - high
     - The maximum row leaves reference_shorted's list; the fault must fail
       the after-ramp row at a fixed wait, where the drawn cell sits near
       0.6 V and the shorted copy near 1.0 V.
     - Not built yet: reference_shorted under ``signoff run`` with
       fa_lscvsl_1.
   * - E3
     - The after-ramp level at ss runs from 0.49 V to 0.80 V with the ramp
       time and the wait, and a level below the ``levels`` lowest 1 makes
       every measure of that state raise, so no ss Liberty would be written.
     - high
     - Ramp time and wait W written as numbers; the state characterised at
       W; a level below the lowest 1 is a pending row and a flagged gap, and
       only other failures raise.
     - Not built yet: an ss deck 50 mV below the lowest 1 that must write the
       pending row, and one with a garbled measure that must raise.
   * - E4
     - The characteriser's two ``.ic`` states had no counterpart in the path
       bench's three physical states, the worst-of-states tables met no
       ngspice run, and a running bench with B = C = 0 never bootstraps the
       carry references, so falling CO arcs could be optimistic unseen.
     - medium
     - Path bench in the two ``.ic`` states and once in the three physical
       states against lib/; cross-check per output pair, both edges; the
       running bench must switch both pairs.
     - Not built yet: a running bench with B = C = 0 that must fail, and the
       falling CO cross-check.
   * - E5
     - At 25 C the idle diode carries about 0.1 pA, so a gmin of 1e-12 S
       would pull the reference about 84 mV down and fail a sound cell, while
       a gmin that never reaches the node passes any cell.
     - medium
     - The idle level bounded with the reference forced to VDD, and the
       diode current printed and held to at least 10 times gmin times
       V(ref).
     - Not built yet: the operating point at three gmin values and a copy
       with 1 TOhm from the reference to VSS, which must be flagged.


Review of the second revision of C2 and C3
------------------------------------------

The second revision of C2 and C3 (note of changes, section "Second
revision") went to one fresh reviewer with the plan and the note of changes
only. The reviewer ran ngspice on the kit's models with the sized buffer of
the plan's probe (PMOS 0.15/0.25 um, NMOS 1.0/0.13 um, diode 0.3/0.13 um) as
a stand-in for fa_lscvsl_1, at tt and ss on schematics, and stopped at five
faults. The adder itself was not simulated in the review. The third revision
in the note of changes adopts the fixes below; it has had no review of its
own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The maximum, VDD - VTHn plus a margin of at most half of VTHn -
       VGS(1 nA), is at most 0.794 V at tt and 0.699 V at ss, while the
       idle level at the operating point is 1.017 V at tt and 0.897 V at ss
       and the running level peaks at 1.24 V. The reference has no DC path
       but its diode, which carries 2.9 fA at tt, so it idles 5 mV below
       VDD. No 30-device design of this kind can meet the row idle.
     - high
     - The maximum stays the swing row for every state, because it states
       the reduced swing that the cell is for. A design whose idle or
       running level lies above it holds no reduced swing; the plan's rule
       for that case applies (built as the reference draws it, the row in
       signoff/pending with the measured levels). Applying the maximum to
       the after-ramp state alone was not taken, because it would pass a
       cell that reaches VDD in use.
     - Not built yet: the swing bench on the extracted adder at tt and ss,
       and its pending row.
   * - G2
     - Under one limit for every state, the drawn cell passes only with a
       maximum above its own highest level (1.24 V running at tt), and the
       shorted copy's after-ramp level stays at or below 1.021 V at tt and
       0.915 V at ss for any wait up to 100 us, so the fault passes the
       after-ramp row. It would still show as caught, through the running
       bench's rule that the reference's running maximum exceed its idle
       value.
     - high
     - The level at the wait W after the ramp is a row of its own, printed
       by a bench of its own, with the same maximum. The running bench's
       rule applies to the unfaulted cell only, and reference_shorted must
       fail the after-ramp row by its value. In the review's stand-in, a
       100 ns ramp and W = 0.2 us gave 0.669 V drawn and 0.907 V shorted
       against 0.748 V at tt, and 0.632 V against 0.831 V with 0.699 V at
       ss; at W = 1 us the drawn level was already 0.784 V at tt.
     - Not built yet: reference_shorted under ``signoff run`` with
       fa_lscvsl_1, failing the after-ramp row with a measured value.
   * - G3
     - The diode's current at the idle operating point is 2.9 fA at tt
       against 12 pA for ten times gmin (1e-12 S) times V(ref), and every
       reference fails at both corners, while the solution moves only
       0.15 mV between gmin 1e-12 and 1e-15 S.
     - medium
     - The current ratio is dropped. The idle level is bounded from above
       with the reference forced to VDD, and the reference and the idle
       output must move by less than 1 mV between gmin 1e-12 and 1e-15 S.
     - Not built yet: the operating point at both gmin values, and a copy
       with the diode's drain left open, which must fail.
   * - G4
     - The lowest reference level of the running bench is a coupling dip
       (0.632 V, 0.6 ns after an output falls). Released from ``.ic`` at
       that level, the node recovers through its diode (0.732 V after
       0.5 ns, 0.828 V after 10 ns), so the delay of the "lowest" deck
       follows an edge time that the plan does not fix, and the 2 % check
       fails only one way.
     - medium
     - The reference is sampled at the arc's start in each state, and the
       ``.ic`` decks fix their edge time.
     - Not built yet: edges at 0.1 ns and 2 ns in the ``.ic`` decks must
       give delays within 1 %.
   * - G5
     - The maximum at ss is at most 0.672 V, while the least high level that
       flips a stage of three stacked 1.0/0.13 um NMOS against PMOS
       0.3/0.13 um lies between 0.85 and 0.90 V at ss, so the required gap
       between the maximum and the ``levels`` lowest 1 is negative.
     - medium
     - The study evaluates both numbers on the schematic before the layout
       is frozen. A negative gap means the design holds no usable reduced
       swing, and the plan's rule for that case applies.
     - Not built yet: the gap at ss in the study's record (doc/low_swing.md).


Review of the third revision of C2 and C3
-----------------------------------------

The third revision went to another fresh reviewer with the plan and the note
of changes only. The reviewer built a stand-in from the probe's sized buffer
chain (three low-swing buffers and a full-swing one, 2 fF loads) and ran it
on the kit's models at tt and ss, on schematics, with no mismatch. The adder
itself was not simulated. Four faults were found; the reviewer found none in
the rule on the ``.ic`` edge time (edges at 0.1 and 2 ns gave equal
delays). The fourth revision in the note of changes adopts the fixes below
as stated there; it has had no review of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The kit's MOS models ignore ``.option gmin``: between 1e-9, 1e-12
       and 1e-15 S the idle output (1.017888 V) and both references stay
       equal to seven digits, so the 1 mV check cannot fail. A real
       1e12 Ohm from one reference to ground moves it from 1.1955 to
       1.0738 V and the output from 1.018 to 0.923 V.
     - medium
     - The gmin check is dropped. The idle level is a range: its upper
       bound with the reference forced to VDD, its lower bound with a
       stated shunt (``rshunt`` 1e12 Ohm) on every node, and the lower
       bound is used wherever a least level is needed. A self-test shows
       that the shunt moves a floating node.
     - Not built yet: the idle range at tt and ss in the swing bench, with
       its self-test.
   * - H2
     - With a 1 us ramp and the first stage's input rising with VDD, the
       second stage resolves late in the ramp and its reference bootstraps
       to 1.486 V. 10 ns after the ramp its output is 1.161 V at tt against
       0.879 V for the shorted copy, and it stays above the shorted copy at
       every wait from 10 ns to 1 us (tt) and 10 us (ss). Only a stage
       whose inputs are fixed before the ramp separates the two (0.653 V
       against 0.879 V at tt), and at ss that stage sits at 0.624 V, below
       the 0.65 V that the next stage needs.
     - high
     - The after-ramp bench drives every input at full swing from before
       the ramp, and its row is taken only on cells whose inputs do not
       change. Stages that switch during the ramp are printed as a state of
       their own.
     - Not built yet: the after-ramp bench of the extracted adder, drawn
       and shorted, at tt and ss.
   * - H3
     - At ss the maximum is 0.554 V plus the margin m, and the next stage
       needs 0.65 V, so the gap is m - 96 mV and the verdict "usable reduced
       swing" turns on a margin that the plan leaves free up to 145 mV.
       The first revision's test of a positive gap at every corner and the
       third revision's pending rule then disagree, and the least level is
       defined at ss only.
     - medium
     - The margin is fixed by rule before the gap is evaluated (m = 0, the
       reference's own equation), the first revision's gap test is
       removed, and the gap is evaluated at ss only.
     - Not built yet: unit cases at a gap of -10 mV (pending row, CI
       passes) and +10 mV (no row).
   * - H4
     - A fault run is the same configuration on a patched copy, so the
       running bench's rule cannot apply to the unfaulted cell only. With
       the reference shorted, every reference sits at VDD idle and running,
       so the rule fails by construction, while the drawn stand-in rises
       from 1.1955 V idle to 1.486 V after switching.
     - medium
     - The rule applies to every copy. It is printed as a figure (the
       reference's running rise over its idle level), and no row requires
       the reference to rise, because that rise is the bootstrapping that
       costs the swing. Where no 30-device design holds a reduced swing,
       reference_shorted stays in the configuration and is listed in
       signoff/pending with its measured levels, as the plan states.
     - Not built yet: the rise printed for the drawn and the shorted copy
       at tt and ss.


Repairs of the project's checks
-------------------------------

A read of the landed tree, with a few probes, found checks of the project
that accepted broken input and tests that could not fail. Each row gives
what was seen, the repair, and the tests that cover it. Every test named
here was run on the old code (commit c457146, with the new tests copied in)
and fails there, most of them because the old code lacks the interface or
the rule that they test. The rows marked "also found" came up during the
repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - repair
     - covered by
   * - K1
     - The tap-distance tests recomputed the worst tie distance with a copy
       of the template's formula, so no error in the geometric model could
       fail them. The model itself was not tapcell's. OpenROAD's tapcell
       rounds its pitches down to whole tap widths and starts the R0 middle
       rows at half the pitch. Sampled with the functions of
       tests/test_taps.py on the seven-row floorplan, the old distance of
       36.96 um left a worst case of 18.34 um, not the 19.97 um derived,
       and the next site up (37.44 um) still passed with 18.58 um.
     - oscvsl/template.py models tapcell's pitch rules and the tie's place
       in the tap, with the own-row and neighbour-row offsets of each well.
       It derives 39.84 um (worst case 19.78 um).
     - tests/test_taps.py runs OpenROAD's tapcell on floorplans of seven and
       eight rows. It compares the template's pitches and widest column step
       with the placed taps, and samples the template's diffusion envelope
       and a row of fa_cvsl_1 on a 10 nm grid against the ties of their own
       wells. In the run named in doc/template.md, 39.84 um passes
       (19.77 um), 40.32 um fails (20.01 um), and the derived worst case
       agrees with the sampled one within 5 nm. The
       placed database and the routed GDS of a block are not covered yet
       (signoff/pending, plan:check:lu_a).
   * - K2
     - scripts/netlist.sh accepted a 2,000-byte random noise.sch and wrote
       an empty ``.subckt noise``.
     - The netlist must have the symbol's ports in order and exactly the
       schematic's MOS devices. Only tap_1 and fill_1 may have none. A
       failed netlist is removed.
     - tests/test_schematic.py: test_noise_schematic_fails,
       test_device_presence_follows_cell_kind (with
       test_schematic_with_one_device_passes just inside),
       test_ports_differing_from_symbol_fail,
       test_devices_differing_from_schematic_fail, test_check_command.
   * - K3
     - oscvsl/check_template.py found nothing wrong with an inv_1 LEF whose
       pin A was deleted, nor with one whose pin A carried a 1.44 by 3.36 um
       Metal2 sheet.
     - The pins of the GDS and of the LEF must each be exactly the symbol's.
       The template names the layers that a cell may draw and that its LEF
       may name. Metal2 must stay in lanes 0.29 um wide centred on the
       vertical tracks. The LEF is read in full, and a statement that
       cannot be read is a finding.
     - tests/test_template.py: test_pins_follow_symbol,
       test_gds_pin_label_renamed_fails, test_metal2_lane_on_track (a wire
       exactly as wide as the lane passes and one moved by 5 nm fails),
       test_fault_just_past_limit_fails, test_missing_and_garbled_files_fail.
       fa_cvsl_1 as drawn breaks the layer and lane rules, which
       test_fa_cvsl_1_breaks_only_layer_rules holds to exactly those
       findings. It stays a listed miss until the cell is redrawn
       (signoff/pending, plan:template:fa_cvsl_1).
   * - K4
     - check_template.py read the template's pSD tie span through a
       fallback that existed only so that a test could delete it.
     - The check reads the template directly.
     - test_psd_tie_span_comes_from_template runs the check of a copy of
       the package whose template moves the span, and the copy reports the
       pSD patch that the real template accepts.
   * - K5
     - oscvsl/steptime.py summed every row of build/steps.tsv, so a second
       ``make test`` in one tree doubled the figures.
     - Each row carries the name of its run of make, and a report covers
       one named run.
     - tests/test_steptime.py: test_each_run_reports_only_its_own_steps (in
       both orders), test_two_runs_book_into_one_log,
       test_unknown_run_fails, test_booking_without_a_run_fails,
       test_garbled_or_empty_log_fails.
   * - K6
     - oscvsl/counts.py counted every well-formed X or M line of any model
       and ignored ``m=``.
     - Only the kit's MOS models count, each m times. Any other model, and
       an m that is not a positive integer, fail.
     - tests/test_counts.py: test_multiplier_counts_and_fingers_do_not,
       test_resistor_subcircuit_fails, test_user_subcircuit_fails,
       test_whole_multiplier_passes, test_garbled_multiplier_fails.
   * - K7
     - doc/ci_time.md gave figures of an earlier commit, and doc/template.md
       gave the whole gds step as the time of fa_cvsl_1 alone.
     - Both notes take their figures from one named clean-clone run.
     - doc/ci_time.md names its run. No test covers a note.
   * - K8
     - Also found. This machine sets PDK=sky130A, and the kit's xschemrc
       builds its library and model paths from PDK, so xschem sourced
       another kit's paths and reported an error on every netlist.
     - netlist.sh runs xschem with PDK=ihp-sg13g2.
     - The netlists came out byte for byte the same with and without the
       setting. No test sets another PDK.
   * - K9
     - Also found. ``make -j`` failed at random in the gds step, because the
       kit's PyCell library writes and deletes fixed file names in the
       temporary directory while it loads.
     - Each generator loads the library with a temporary directory of its
       own.
     - Four generators run at once built all four cells. No test runs the
       build in parallel.


Review of the fourth revision of C2 and C3
------------------------------------------

The fourth revision went to a fresh reviewer with the plan and the note of
changes only. The reviewer wrote a stand-in, a dual-rail low-swing buffer
(PMOS 0.15/0.13, series NMOS 1.0/0.13, diode 0.5/0.13, pull-down 1.0/0.13),
and ran two-stage chains of it on the kit's models at tt (25 C, 1.2 V) and
at ss and sf (125 C, 1.08 V), on schematics. fa_lscvsl_1 itself was not
simulated. Six faults were found. The reviewer found the dropped gmin check,
the source voltage of VTHn and the ss-only gap sound, and did not check the
4-sigma rule, the characteriser's ``.ic`` rules or the kit's oxide rating.
The fifth revision in the note of changes adopts the fix of I1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - I1
     - With only its diode on it, the reference of every 30-device design
       idles near VDD (1.197 V at tt) and the output at 1.019 V, above the
       maximum of 0.667 V, so the fourth revision always sends
       reference_shorted to the pending list. Yet after a 1 us ramp and
       10 ns the drawn stand-in sits at 0.660 V (tt) and 0.639 V (ss) and
       the shorted one at 0.884 and 0.812 V.
     - high
     - Fifth revision: the fault must fail a row on the reference nodes
       after the ramp, every reference at least 50 mV below VDD 1 us after
       a 1 us ramp, whatever the swing verdict. The fault shorts the diodes
       in schematic and layout, so the faulted cell still extracts, and the
       bench reads each reference as the gate of its series device.
     - The row fa_lscvsl_1_ramp_reference and the fault reference_shorted
       in ``signoff run``; the extracted clean cell has 212 mV at tt and
       165 mV at ss (design run on 6479bc9).
   * - I2
     - With a margin of 0 an after-ramp row that bounds the level by
       VDD - VTHn fails the good cell: the stand-in passes at tt by 7 mV at
       W = 10 ns and fails by 100 ns, and at ss it is over at 10 ns.
     - high
     - None needed as built. The maximum rows take the operating points,
       the running bench and the hold only, and the level after the ramp is
       held from below by the ``levels`` lowest 1 (fa_lscvsl_1_after_ramp).
     - signoff/oscvsl.toml; tests/test_lowswing.py holds the highest level
       in use apart from the ramp, in both orders.
   * - I3
     - At ss the gap VDD - VTHn(L) - L is positive only for L below about
       0.56 V, so a margin of 0 decides the gap before the study: a design
       holding 0.75 V into a stage that needs 0.70 V would still be called
       unusable. A source follower with less than about 100 nA W/L of load
       stays above VDD - VTHn in DC.
     - medium
     - Not fixed. The drawn cell reaches VDD in use, so no maximum below
       VDD changes its verdict. The maximum's definition stays open.
     - signoff/pending, plan:check:maximum_definition.
   * - I4
     - rshunt of 1e12 Ohm on every node moves the output (1.019 to 0.917 V
       at tt) and the supply current (0.61 to 10.2 nA), not only the
       reference, and the plan does not say which end of the idle range
       the maximum and the leakage take.
     - medium
     - None needed as built. Leakage in the characteriser and in the swing
       bench is taken at the plain operating point, and so is the
       maximum. The shunted bound is printed only.
     - oscvsl/characterise.py and oscvsl/lowswing.py as built; no test
       holds it.
   * - I5
     - Inputs "at full swing from before the ramp" could track VDD, in which
       case no cell has unchanging inputs and the row is empty. Stage 2 of a
       chain is in no row.
     - medium
     - As built: ideal DC sources at the corner's VDD from t = 0 on the
       cell under test, an empty set of after-ramp levels raises, and the
       next stages' misses after the ramp are counted apart. In mul8 no
       fa_lscvsl_1 has fixed inputs during power-up; that stays with the
       output-region bench.
     - tests/test_lowswing.py: the ramp deck's input sources, the ramp
       minimum in both orders and the ramp misses counted apart.
   * - I6
     - The running rise of the reference has no limit, and in the stand-in
       it reaches 1.84 V at tt, gate to source on a thin-oxide device.
     - low
     - Not fixed: a row on the reference's maximum needs the kit's rating,
       which is not checked.
     - signoff/pending, plan:check:reference_voltage.

Review of the fifth revision of C2 and C3
-----------------------------------------

The fifth revision went to another fresh reviewer with the plan and the note
of changes only. The reviewer wrote a one-stage dual-rail low-swing buffer
(PMOS 0.15/0.25, series NMOS 0.6/0.13, diode 0.5/0.13, pull-down 1.0/0.13,
2 fF) and ran it on the kit's models at tt and ss, on schematics. The
reviewer found that the row catches the shorted reference at both corners
(the node reads VDD) and that the clean stand-in keeps at least 100 mV below
VDD at ss over diode widths of 0.15 to 2 um. fa_lscvsl_1 itself, its
extraction and the CI budget were not checked.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - "Inputs held at the corner's VDD" puts both rails of every pair
       high, an illegal state in which both sides pull down: the reference
       of the stand-in reads 220 mV below VDD at tt, against 184 mV for a
       legal vector with the reference on the high side.
     - medium
     - The rule now reads: inputs at full swing from t = 0 at each of the
       eight legal vectors, the highest reading of each node counting. The
       bench was built that way.
     - tests/test_lowswing.py: the ramp deck's input sources and the
       highest reference after the ramp in both orders; the bench checks
       each input at its vector's level after the ramp.
   * - J2
     - The third revision's output-level row at W still names the fault,
       and on the stand-in both clean and faulted copies fail it. The ramp
       and wait are stated in prose, and at ss the stand-in's reference
       comes within 50 mV of VDD 19.2 us after the start, so a longer wait
       would fail the clean cell.
     - low
     - The rule now names the reference row as the fault's only must-fail
       row. The 1 us ramp and wait stay constants of oscvsl/lowswing.py,
       named in the row's description, because signoff's configuration has
       no key for a bench's settings. The plan's table of faults, in a
       file the project does not edit, still says the fault is listed
       where the reference is not below VDD.
     - signoff/oscvsl.toml, row fa_lscvsl_1_ramp_reference and the
       reference_shorted entry.
   * - J3
     - Four shorted diodes are parallel devices with every terminal on
       VDD, which LVS may combine, so the faulted extraction could hold 27
       devices.
     - low
     - None needed: the faulted cell's extraction by ``signoff extract``
       in a scratch copy held 26 NMOS and 4 PMOS, and LVS passed.
     - The faults check in ``signoff run``.

Review of the block-router revision
-----------------------------------

The second part of the plan's review ("Review of the second revision")
covers the revision that added the wiring rules for the block router, the
sizing study and add8, and lists five findings, S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S2
     - Worst-arc delay falls steadily with NMOS width (0.91, 0.47 and 0.44 ns
       at 0.5, 0.8 and 1.2 um), so the fastest point sits at the template's
       limit, where the input trunks no longer fit above the NMOS under the
       new wiring rules.
     - high
     - Candidates are only sizes that the generator wires under the rules
       and that pass the template check and DRC; among them the study takes
       the smallest area within 10 % of the best worst-arc delay.
     - oscvsl/sizing.py with tests/test_sizing.py (choice on unequal values
       in both orders, a point just inside and just past 10 %, no
       candidate). The sweep of doc/sizing.md lists every point with its
       delay, energy, area and the first gap between the trees at which the
       grid router wires it. It chose NMOS 1.0/0.13 um with PMOS
       0.3/0.13 um, and NMOS 1.2 um is wired at no gap, as the case
       predicts. PMOS longer than 0.13 um are not drawn, and the sweep runs
       the template check but not the kit's DRC on every point; both stand
       in signoff/pending (plan:study:sizing).
   * - S3
     - A delay-driven sizing of fa_lscvsl_1 trades away the reduced swing,
       and mismatch sampled at mos_ss_mismatch misses the worst case of an
       NMOS-against-PMOS fight (slow NMOS, fast PMOS), with 30 samples
       reaching only about 2 sigma.
     - high
     - fa_lscvsl_1 is sized by the low-swing study. Flipping is checked at
       mos_sf with each latch device's threshold moved by 4 sigma in its
       worse direction, and 30 seeded mos_sf_mismatch samples are printed as
       a score.
     - The flip check of oscvsl/sizing.py runs at ss and at mos_sf (1.08 V,
       125 C and -40 C) with gate sources of 4 sigma, and CI runs it at ss
       after extraction (row fa_cvsl_1_flips, 0 failures). At the chosen
       NMOS 1.0 um the planted copy with a PMOS twice as wide
       (tests/faults/pmos_double_width.patch) still flips, so that test is
       a strict expected failure and a listed miss. A PMOS three times as
       wide (pmos_triple_width.patch) fails the check. The low-swing part
       comes with fa_lscvsl_1.
   * - S1
     - signoff's routed check needs a block that uses every row cell as now
       drawn. add8 holds inv_1, fa_cvsl_1, tap_1 and fill_1 only, so the
       check fails from the day the next row cell lands until mul8 routes.
     - high
     - add8 grows with the library. Every issue that adds a row cell adds it
       to the block in a use that the exhaustive Icarus run checks, and
       routes it.
     - ``[routed]`` in signoff/oscvsl.toml judges add8, placed and routed by
       the own platform in CI (doc/add8.md): every row cell used as now
       drawn, the kit's LVS and DRC clean. The exhaustive run of 131,072
       inputs checks the generator's and the final netlist, and
       tests/test_add8.py plants a wrong sum rail and a non-complementary
       pair. The growth comes with each later cell, fa_lscvsl_1 first.
   * - S4
     - add8's rows are shorter than the tap distance, so tapcell places
       row-end taps only and the tap checks pass any distance.
     - medium
     - The tap-distance test and the LU.a check also run on a tap
       floorplan of four rows at least three tap distances long, holding
       tap_1 and fill_1 only, with a case that removes one interior tap
       column and must fail.
     - tests/test_block_taps.py on the floorplan of oscvsl/taps.py (four
       rows of 3.25 tap distances). The clean floorplan passes both checks,
       and the copy without one interior column fails the tap-distance test.
       On that bare copy LU.a has nothing to flag, because tap_1 and fill_1
       draw no P+ Activ in NWell: a strict expected failure and a listed
       miss. A copy with P+ Activ on every free site fails LU.a, at the
       places the kit's own LU.a rule flags. add8 as routed has 46 um rows
       with interior taps and passes both checks in CI.
   * - S5
     - The CI budget had no row for the routed block, the sizing sweep or
       the kit-cell blocks.
     - medium
     - The routed block shares the mul8 row; the sizing sweep, the kit-cell
       blocks and the random fault draw are make targets outside CI.
     - The step report of `make test` books the routing step against the
       routed-block row and prints every budget row (doc/ci_time.md,
       section "The routed block"). `make sizing`, `make routecheck` and
       `make add8-kit` run outside CI and are booked as such.

Review of the third revision
----------------------------

The third part of the plan's review ("Review of the third revision") covers
the revision that wires every cell on the block router's grid (Metal2 on the
vertical tracks, Metal3 on the four middle horizontal tracks) and lists four
findings, T1 to T4. The rows below name what covers each of them so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Cell Metal3 on the track at y = 0.21 um lies 0.01 um from the Metal2
       and Metal3 pads of the power grid's via stacks on the rail, and the
       template check, the cell's DRC and a chain routed without a power
       grid all pass it.
     - high
     - Cell Metal2 and Metal3 keep 0.36 um from each rail centre; the
       routing proof carries tap_1 and the power grid.
     - oscvsl/check_template.py and tests/test_template.py: Metal2 and
       Metal3 at 0.35 um from either rail centre fail, at 0.36 um pass. The
       grid router keeps its Metal2 and Metal3 inside the same band
       (tests/test_grid.py), and fa_cvsl_1 as drawn by it passes the
       check (test_built_cell_follows_template). ``make routecheck``
       routes an 8-bit chain and a 6 by 6 array of fa_cvsl_1 with tap_1
       and a power grid of Metal1 followpins and TopMetal1 straps with
       their via stacks; both have no violation after detailed routing
       and pass signoff's routed check (doc/routing.md, run of cc5c000).
   * - T2
     - fa_lscvsl_1 adds eight devices and five nets to trees that could not
       be wired at 0.8 um under the second revision, so a study on
       schematics alone picks a size no layout can follow.
     - high
     - The low-swing study takes only sizes that the generator wires under
       the rules and counts the horizontal lanes of its netlist first.
     - Partly: layout_verdict of oscvsl/cells/fa_lscvsl_1.py gives the grid
       router's verdict for each arrangement and size, as fa_cvsl_1's does,
       and the study's choice is drawn on the grid with the template check
       clean (doc/low_swing.md, section Layout). The lane count of the
       30-device netlist is not done (plan:study:lane_count).
   * - T3
     - A pin on the track at y = 1.47 um with another net's Metal3 along it
       and other nets' Metal2 stopping 0.21 um above and below each
       landing: every crossing passed the old rule, yet no Via2 fits above
       and no Metal2 leaves the landing.
     - medium
     - A crossing counts only if the Via1's Metal1 pad keeps Metal1 spacing
       and the landing has a way out, a clear Via2 above it or its Metal2
       track clear to the cell edge.
     - tests/test_template.py: a landing whose Via2 is blocked and whose
       track is blocked above and below fails, the same pin with one side
       open passes, the Via2 pad at 0.205 and 0.21 um, and a Via1 Metal1 pad
       0.01 um inside the spacing of another net fails. The grid router
       holds each pin's Via1 pads, landing and way out free while it wires.
   * - T4
     - fa_cvsl_1 on Metal3 tracks 1 to 4 and fa_lscvsl_1 on tracks 3 to 6
       each route alone, but in one row only tracks 0 and 7 stay unbroken.
     - medium
     - Cells use only the four middle Metal3 tracks (y = 1.05 to 2.31 um),
       a set that maps onto itself when a row flips.
     - tests/test_template.py: Metal3 on the track at y = 0.63 um, 5 nm off
       its track, a vertical piece of Metal3 and Metal3 in a cell that is
       not an adder fail. The 6 by 6 array of fa_lscvsl_1 with a row that
       alternates it with fa_cvsl_1 routes with no violation and passes the
       routed check (doc/routing.md, run on 7e449b5).
