# Sizing of fa_cvsl_1

fa_cvsl_1 is a static dual-rail CVSL full adder. Two NMOS trees pull one rail of each output pair low while a cross-coupled PMOS pair holds the other high, so every switching output first has to win a fight against a PMOS that is fully on. The first cell (NMOS 0.5/0.13 um in stacks of three, PMOS 0.3/0.13 um) fights for most of a nanosecond. The sizing study chooses the NMOS width and the PMOS width and length on the schematic netlist, and CI confirms the cell after extraction.

## Bench

oscvsl/sizing.py builds one ngspice deck per corner around the cell.

- Inputs are ideal ramps of 50 ps (0 to 100 %), and the two rails of a pair switch together.
- Every output rail (S, S_N, CO, CO_N) drives four inv_1. The loads have a supply of their own, so their current is not booked to the adder.
- One closed walk toggles every input from every one of the 8 input vectors and back, 48 edges in all, each in an interval of its own (2 ns at tt, 4 ns at ss and sf). Every output must end each interval within 2 % of VDD of its rail, or the run fails.
- The worst arc is the largest 50 % delay from an input to an output that switches. Energy per transition is the energy drawn from the adder's VDD over the walk, divided by 48.
- The flip check runs the same walk with intervals twice as long. Each device gets a DC source in series with its gate that moves its threshold by 4 sigma in its worse direction. Sigma is the kit's delvto mismatch constant over sqrt(W L), read from sg13g2_moslv_mismatch.lib as the kit's mismatch models draw it. Every NMOS is made weaker. The PMOS on S and CO are made stronger and those on S_N and CO_N weaker, and then the reverse, so that each latch is checked in both directions. An input state fails when an output ends an interval more than 10 % of VDD from its rail. The check runs at ss (1.08 V, 125 C) and at mos_sf at 1.08 V, 125 C and -40 C.
- The mismatch score runs the walk in 30 seeded samples of mos_sf_mismatch at 1.08 V and 125 C, with no offsets. It is printed and gates nothing.

The sweep (`make sizing`, outside CI) covers NMOS widths 0.5, 0.6, 0.7, 0.8, 1.0 and 1.2 um, PMOS widths 0.15, 0.2 and 0.3 um and PMOS lengths 0.13, 0.18 and 0.25 um, on build/netlist with inv_1's schematic netlist as the load. For every point it wires the cell at that size on the block router's grid, holds a wired cell to the template check, and prints the area, whether it is wired (or why not) and the Metal3 tracks it took. The kit's DRC is not run on the wired sizes yet. Among the wired points that flip at every corner it takes the best tt worst arc and then the smallest area within 10 % of it.

In CI, signoff runs `python3 -m oscvsl.sizing confirm` as the bench `sizing` on the extracted netlist at tt and ss, with the extracted inv_1 as the load. Its figures are the rows fa_cvsl_1_worst_arc and fa_cvsl_1_energy (printed at tt) and fa_cvsl_1_flips (at most 0 failing states at ss), and the worst arc has a goal of 0.50 ns.

## Sweep

The table was printed by `make sizing SIZING_JOBS=5` on commit b9be9fb, which took 1,100 s on five cores (5,226 core-s). The delays, energies and flips are the same as in the earlier sweep of commit 4c69065. The layout columns are new: every size with a PMOS of L = 0.13 um is wired on the block router's grid in one attempt (doc/template.md, and the section below), and the area is that of the grid plan, whose width follows the NMOS row and the two PMOS pairs beyond its ends, so it does not change with size.

| w_n um | w_p um | l_p um | tt worst arc ns | ss worst arc ns | energy tt fJ | area um2 | wired | Metal3 tracks | flips |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.15 | 0.13 | 0.702 | 1.170 | 56.3 | 45.16 | no | - | no |
| 0.5 | 0.15 | 0.18 | 0.702 | 1.157 | 46.8 | 45.16 | no | - | yes |
| 0.5 | 0.15 | 0.25 | 0.800 | 1.320 | 43.4 | 45.16 | no | - | yes |
| 0.5 | 0.2 | 0.13 | 0.732 | 1.223 | 57.4 | 45.16 | no | - | no |
| 0.5 | 0.2 | 0.18 | 0.712 | 1.153 | 49.0 | 45.16 | no | - | yes |
| 0.5 | 0.2 | 0.25 | 0.769 | 1.230 | 46.0 | 45.16 | no | - | yes |
| 0.5 | 0.3 | 0.13 | 0.941 | 1.818 | 76.9 | 45.16 | no | - | no |
| 0.5 | 0.3 | 0.18 | 0.748 | 1.265 | 59.2 | 45.16 | no | - | no |
| 0.5 | 0.3 | 0.25 | 0.738 | 1.193 | 53.5 | 45.16 | no | - | yes |
| 0.6 | 0.15 | 0.13 | 0.580 | 0.968 | 52.2 | 45.16 | no | - | no |
| 0.6 | 0.15 | 0.18 | 0.643 | 1.060 | 45.7 | 45.16 | no | - | yes |
| 0.6 | 0.15 | 0.25 | 0.767 | 1.269 | 43.3 | 45.16 | no | - | yes |
| 0.6 | 0.2 | 0.13 | 0.603 | 0.990 | 53.0 | 45.16 | no | - | no |
| 0.6 | 0.2 | 0.18 | 0.641 | 1.027 | 47.5 | 45.16 | no | - | yes |
| 0.6 | 0.2 | 0.25 | 0.723 | 1.149 | 45.4 | 45.16 | no | - | yes |
| 0.6 | 0.3 | 0.13 | 0.668 | 1.154 | 64.7 | 45.16 | no | - | no |
| 0.6 | 0.3 | 0.18 | 0.623 | 1.010 | 54.9 | 45.16 | no | - | no |
| 0.6 | 0.3 | 0.25 | 0.656 | 1.037 | 51.4 | 45.16 | no | - | yes |
| 0.7 | 0.15 | 0.13 | 0.519 | 0.869 | 50.4 | 45.16 | no | - | yes |
| 0.7 | 0.15 | 0.18 | 0.614 | 1.016 | 45.6 | 45.16 | no | - | yes |
| 0.7 | 0.15 | 0.25 | 0.756 | 1.256 | 43.7 | 45.16 | no | - | yes |
| 0.7 | 0.2 | 0.13 | 0.538 | 0.879 | 51.0 | 45.16 | no | - | yes |
| 0.7 | 0.2 | 0.18 | 0.606 | 0.964 | 47.0 | 45.16 | no | - | yes |
| 0.7 | 0.2 | 0.25 | 0.704 | 1.115 | 45.6 | 45.16 | no | - | yes |
| 0.7 | 0.3 | 0.13 | 0.549 | 0.910 | 59.5 | 45.16 | no | - | no |
| 0.7 | 0.3 | 0.18 | 0.559 | 0.888 | 53.0 | 45.16 | no | - | yes |
| 0.7 | 0.3 | 0.25 | 0.614 | 0.959 | 50.6 | 45.16 | no | - | yes |
| 0.8 | 0.15 | 0.13 | 0.486 | 0.817 | 49.8 | 45.16 | no | - | yes |
| 0.8 | 0.15 | 0.18 | 0.602 | 0.999 | 45.9 | 45.16 | no | - | yes |
| 0.8 | 0.15 | 0.25 | 0.758 | 1.265 | 44.4 | 45.16 | no | - | yes |
| 0.8 | 0.2 | 0.13 | 0.502 | 0.819 | 50.3 | 45.16 | no | - | yes |
| 0.8 | 0.2 | 0.18 | 0.589 | 0.935 | 47.2 | 45.16 | no | - | yes |
| 0.8 | 0.2 | 0.25 | 0.698 | 1.107 | 46.1 | 45.16 | no | - | yes |
| 0.8 | 0.3 | 0.13 | 0.486 | 0.790 | 57.0 | 45.16 | no | - | yes |
| 0.8 | 0.3 | 0.18 | 0.524 | 0.822 | 52.2 | 45.16 | no | - | yes |
| 0.8 | 0.3 | 0.25 | 0.593 | 0.920 | 50.6 | 45.16 | no | - | yes |
| 1 | 0.15 | 0.13 | 0.458 | 0.777 | 50.1 | 45.16 | no | - | yes |
| 1 | 0.15 | 0.18 | 0.603 | 1.009 | 47.3 | 45.16 | no | - | yes |
| 1 | 0.15 | 0.25 | 0.785 | 1.318 | 46.3 | 45.16 | no | - | yes |
| 1 | 0.2 | 0.13 | 0.472 | 0.770 | 50.5 | 45.16 | no | - | yes |
| 1 | 0.2 | 0.18 | 0.583 | 0.926 | 48.4 | 45.16 | no | - | yes |
| 1 | 0.2 | 0.25 | 0.712 | 1.129 | 47.8 | 45.16 | no | - | yes |
| 1 | 0.3 | 0.13 | 0.428 | 0.683 | 55.4 | 45.16 | no | - | yes |
| 1 | 0.3 | 0.18 | 0.495 | 0.767 | 52.4 | 45.16 | no | - | yes |
| 1 | 0.3 | 0.25 | 0.581 | 0.896 | 51.5 | 45.16 | no | - | yes |
| 1.2 | 0.15 | 0.13 | 0.455 | 0.777 | 51.5 | 45.16 | no | - | yes |
| 1.2 | 0.15 | 0.18 | 0.622 | 1.047 | 49.3 | 45.16 | no | - | yes |
| 1.2 | 0.15 | 0.25 | 0.825 | 1.395 | 48.6 | 45.16 | no | - | yes |
| 1.2 | 0.2 | 0.13 | 0.467 | 0.765 | 51.8 | 45.16 | no | - | yes |
| 1.2 | 0.2 | 0.18 | 0.597 | 0.949 | 50.3 | 45.16 | no | - | yes |
| 1.2 | 0.2 | 0.25 | 0.742 | 1.180 | 49.9 | 45.16 | no | - | yes |
| 1.2 | 0.3 | 0.13 | 0.407 | 0.645 | 55.9 | 45.16 | no | - | yes |
| 1.2 | 0.3 | 0.18 | 0.491 | 0.758 | 53.7 | 45.16 | no | - | yes |
| 1.2 | 0.3 | 0.25 | 0.590 | 0.909 | 53.2 | 45.16 | no | - | yes |

No point is chosen, because no size is wired. The verdicts of the sizes with a PMOS of L = 0.13 um were:

| PMOS width | verdict at every NMOS width |
|---|---|
| 0.15 um | the generator fails: a contact column of CO leaves no node on the router's grid (the narrow PMOS draws a dog-bone diffusion) |
| 0.2 um | 2 to 8 nets still in conflict after the first wiring |
| 0.3 um | at NMOS 0.5 um every net is wired but pin A holds one free crossing; at 0.6 and 0.8 um the nets are wired, but clearing crossings for one to three pins (C; A, B_N and C) leaves 12 and 15 nets in conflict; at 0.7, 1.0 and 1.2 um 4 to 8 nets are in conflict after the first wiring |

The sizes with longer PMOS are not drawn, because the placer draws every device at L = 0.13 um. Were every size wired, the rule would take NMOS 1.2 um with PMOS 0.3/0.13 um: 0.407 ns at tt (C rising to S_N with A = 0, B = 1), 0.645 ns at ss and 55.9 fJ per transition. NMOS 1.0 um with the same PMOS is the only other point within 10 % (0.428 ns). All 30 samples of mos_sf_mismatch flip at that point.

Findings of the sweep:

- Delay falls with NMOS width and rises with PMOS length. With a 0.3 um PMOS it goes from 0.941 ns at NMOS 0.5 um to 0.407 ns at 1.2 um.
- A shorter, narrower PMOS does not help at the widest NMOS (0.455 ns at 0.15/0.13 against 0.407 ns at 0.3/0.13), because the rising rail comes up only through that PMOS.
- The flip check fails at every point with NMOS 0.6 um or less and a PMOS of 0.13 um length, including the present sizes (NMOS 0.5, PMOS 0.3/0.13), and at NMOS 0.7 um with the 0.3/0.13 um PMOS. From NMOS 0.8 um up every point flips.
- Energy per transition lies between 43 and 77 fJ before extraction. The longer PMOS saves energy (less fight current) and costs delay.

## The present cell

The cell is still drawn by its first generator at its first sizes, because no size is wired on the grid (below). In the `signoff run` of the clean-clone CI run of a7933ad (`CI=true taskset -c 0,1 bash .ci/run`, SIGNOFF OPEN), and with the same figures in that of 4c69065:

| figure | value |
|---|---|
| worst arc at tt, after extraction | 1.39 ns (goal 0.50 ns) |
| energy per transition at tt | 91.9 fJ |
| input states failing the 4-sigma flip at ss | 32 (limit 0) |

All three stand in signoff/pending with the study's target as the way out.

## Second simulations

tests/test_sizing.py compares the bench with the characteriser on the extracted netlist at tt, the characteriser's tables taken at the bench's slew and a load of four inv_1 input capacitances (9.14 fF). The figures below were computed with the test's own functions on the build of commit 4c69065.

- Delay of A falling to S, slowest side state: 0.416 ns in the bench against 0.391 ns in the characteriser's table. The test allows 25 %, and the other edge of that arc (0.154 ns) lies outside, so a factor of 2 or a swapped edge fails.
- Energy of one edge (A falling with B = 0, C = 1): 89.5 fJ in the bench against 79.2 fJ for the characteriser's internal energy plus C V^2 of the rails that rise, a ratio of 1.13. The test allows 30 %, and twice or half the bench figure fails.

tests/faults/pmos_double_width.patch doubles the PMOS width in a copy of the cell module, and the flip check at mos_sf and 125 C must fail on it. At the present sizes the cell already fails that check (test_present_sizes_flip_at_four_sigma is a listed miss), so this fault cannot yet show that the check tells a sound cell from a broken one.

## Wiring on the block router's grid

The third revision of the plan wires every cell on the block router's own grid: GatPoly and Metal1 in any direction, Metal2 only on the vertical tracks, Metal3 only on the four middle horizontal tracks. oscvsl/grid.py is the router for it (doc/template.md describes it), and `layout_verdict` in oscvsl/cells/fa_cvsl_1.py wires the cell at each size of the sweep with it, in one attempt, and holds a wired cell to the template check. The plan it wires (`grid_plan`) puts the carry tree left of the sum tree in one NMOS row and the two PMOS pairs beyond the ends of that row.

What the router wires on commit e3b3614 (a script that calls the router's steps, run outside the tree):

- At NMOS 0.8 um with PMOS 0.3/0.13 um, all 17 nets are wired without conflict after the first wiring (21 s). Seven of the ten pins then hold two free track crossings at once. A, B_N and C do not, and wiring the nets again around crossings cleared for them leaves nets in conflict.
- At NMOS 1.0 um, five nets are still in conflict after the first wiring (128 s).
- The cell with the PMOS pairs beyond the row ends is 13.44 um wide, 45.16 um2, against 35.48 um2 for the first drawing and 45.36 um2 for the kit-cell adder.

Trials in a scratch copy before that commit, not kept in the tree, led to this arrangement:

- With every gate contacted at a fixed height above the NMOS, no arrangement converged: all 17 nets stayed in conflict, because every horizontal Metal1 wire crosses the Metal1 risers of the gates below it. Letting each gate run on its own GatPoly column to a contact at any height removed that, and the six inputs alone then wired.
- With the PMOS pairs over the output columns (11.04 um, 37.1 um2), the nets did not converge at NMOS 0.8 um in any of the more than 20 arrangements of the strips and pairs tried with GatPoly columns, the pairs shifted by half a pitch among them. The inputs whose gates stand under a pair have only the space between the NMOS contacts and the PMOS contacts to leave in. With the pairs beyond the row ends, the nets converged at NMOS 0.8 um (13.44 and 13.92 um wide) in 9 to 11 s, and at 1.0 um in 18 s once Metal2 could change layer at once.
- The negotiation converged only once a layer change cost about as much as 0.7 um of Metal1 (VIA_COST) and the present-congestion cost grew by 15 % a round instead of 60 %.
- Pins: taking two crossings for every pin before the first wiring, or holding them while the nets were wired, left more nets in conflict than taking them afterwards. Clearing crossings for the three pins left without them at NMOS 0.8 um did not converge either, whether the nets were wired again from the start around all twenty crossings, only the nets in conflict were wired again, or the crossing was the one cheapest to clear past the other nets; each left 12 to 14 nets in conflict.

After the sweep, a scratch script on commit 55402d0 opened a gap between the carry and the sum tree (the sum strip moved right by the gap, everything else as in `grid_plan`) and wired the cell with `grid.wire`:

| NMOS um | gap um | attempts | result |
|---|---|---|---|
| 0.5 | 0.96 | 1 | wired in 11 to 14 s, every pin with two free crossings, 13.92 um wide |
| 0.8 | 0.48 | 3 | 13 nets in conflict after clearing crossings for B and B_N |
| 0.8 | 0.96 | 1 and 3 | A_N and C in conflict after the first wiring; 14 nets after clearing crossings for B_N and C |
| 0.8 | 1.44 | 3 | B and sx2 in conflict after the first wiring |
| 0.8 | 1.92 | 3 | 13 nets in conflict after clearing crossings for B, B_N and C |
| 0.8 | 2.40 | 1 and 3 | nets wired; pin B holds one free crossing |
| 0.8 | 2.88 | 3 | wired in 117 s, every pin with two free crossings, 15.84 um wide |
| 1.0 | 0.96 | 1 | 12 nets in conflict after clearing crossings for A_N, B_N and C |
| 1.0 | 2.40 | 3 | CO_N and cp1 in conflict after the first wiring |
| 1.2 | 0.96 | 3 | 6 nets in conflict after the first wiring |
| 1.2 | 2.40 | 3 | 8 nets in conflict after the first wiring |

The wired cell at NMOS 0.5 um passes the template check with no finding. In a `signoff run --only drc,lvs` on a throwaway clone with that GDS in place of the built one, lvs passed and drc failed 13 rules: Cnt.b, Cnt.e, Cnt.f, Gat.d and M1.b around one gate contact, and the ContBar rules, Cnt.g2 and M1.c1 around diffusion contacts next to a pSD patch. The places are given in signoff's checked layout, which holds the cells together with other cells, so they were not traced back to the cell and not looked into further. The cell at NMOS 0.8 um with a 2.88 um gap was also wired (15.84 um wide, 53.2 um2, 117 s in up to three attempts) and is clean in the template check. Its drc in the same run failed 6 rules of the same kinds (and Gat.a1), and its lvs failed on the NMOS widths, as the schematic is still drawn at 0.5 um (every message shown names a width). NMOS 0.5 um fails the flip check in any case, so the cell at that size is no candidate. These two cells are the first drawings of fa_cvsl_1 that meet every wiring rule of the template.

So the committed plan wires no size, and the study cannot choose one. The deliverables that wait on a chosen size (the redraw, the flip check passing at ss, the routed chain and array) stand in signoff/pending. The trials point to a gap between the trees as the next step, at a cost in area (53.2 um2 at NMOS 0.8 um with a 2.88 um gap, against 45.36 um2 for the kit-cell adder), with the drc failures above to be understood first.
