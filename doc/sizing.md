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

The sweep (`make sizing`, outside CI) covers NMOS widths 0.5, 0.6, 0.7, 0.8, 1.0 and 1.2 um, PMOS widths 0.15, 0.2 and 0.3 um and PMOS lengths 0.13, 0.18 and 0.25 um, on build/netlist with inv_1's schematic netlist as the load. For every point it wires the cell on the block router's grid at each gap between the two trees that the cell module lists (GAPS: 0 to 3.84 um in whole sites), each in up to three attempts as the build does, and holds a wired cell to the template check. A size's verdict is its first gap that wires, and the table prints its area, whether it is wired (or why not), the gap and the Metal3 tracks it took. The layout trials and the benches share one pool of processes. The kit's DRC and LVS are not run on the wired sizes; they run on the chosen cell in `signoff run`. Among the wired points that flip at every corner the sweep takes the best tt worst arc and then the smallest area within 10 % of it.

In CI, signoff runs `python3 -m oscvsl.sizing confirm` as the bench `sizing` on the extracted netlist at tt and ss, with the extracted inv_1 as the load. Its figures are the rows fa_cvsl_1_worst_arc and fa_cvsl_1_energy (printed at tt) and fa_cvsl_1_flips (at most 0 failing states at ss), and the worst arc has a goal of 0.50 ns.

## Sweep

The table was printed by `make sizing SIZING_JOBS=6` on commit afc13f2, which took 92 min on six cores (32,276 core-s, nearly all of it in the layout trials). The delays, energies and flips are the same as in the earlier sweeps of commits 4c69065 and b9be9fb. Points with a PMOS longer than 0.13 um are not drawn (below), so their area is that of the plan at gap 0.

| w_n um | w_p um | l_p um | tt worst arc ns | ss worst arc ns | energy tt fJ | area um2 | wired | gap um | Metal3 tracks | flips |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.15 | 0.13 | 0.702 | 1.170 | 56.3 | 45.16 | no | - | - | no |
| 0.5 | 0.15 | 0.18 | 0.702 | 1.157 | 46.8 | 45.16 | no | - | - | yes |
| 0.5 | 0.15 | 0.25 | 0.800 | 1.320 | 43.4 | 45.16 | no | - | - | yes |
| 0.5 | 0.2 | 0.13 | 0.732 | 1.223 | 57.4 | 46.77 | yes | 0.48 | 1.05 1.47 1.89 2.31 | no |
| 0.5 | 0.2 | 0.18 | 0.712 | 1.153 | 49.0 | 45.16 | no | - | - | yes |
| 0.5 | 0.2 | 0.25 | 0.769 | 1.230 | 46.0 | 45.16 | no | - | - | yes |
| 0.5 | 0.3 | 0.13 | 0.941 | 1.818 | 76.9 | 45.16 | yes | 0 | 1.05 1.47 1.89 2.31 | no |
| 0.5 | 0.3 | 0.18 | 0.748 | 1.265 | 59.2 | 45.16 | no | - | - | no |
| 0.5 | 0.3 | 0.25 | 0.738 | 1.193 | 53.5 | 45.16 | no | - | - | yes |
| 0.6 | 0.15 | 0.13 | 0.580 | 0.968 | 52.2 | 45.16 | no | - | - | no |
| 0.6 | 0.15 | 0.18 | 0.643 | 1.060 | 45.7 | 45.16 | no | - | - | yes |
| 0.6 | 0.15 | 0.25 | 0.767 | 1.269 | 43.3 | 45.16 | no | - | - | yes |
| 0.6 | 0.2 | 0.13 | 0.603 | 0.990 | 53.0 | 56.45 | yes | 3.36 | 1.05 1.47 1.89 2.31 | no |
| 0.6 | 0.2 | 0.18 | 0.641 | 1.027 | 47.5 | 45.16 | no | - | - | yes |
| 0.6 | 0.2 | 0.25 | 0.723 | 1.149 | 45.4 | 45.16 | no | - | - | yes |
| 0.6 | 0.3 | 0.13 | 0.668 | 1.154 | 64.7 | 48.38 | yes | 0.96 | 1.05 1.47 1.89 2.31 | no |
| 0.6 | 0.3 | 0.18 | 0.623 | 1.010 | 54.9 | 45.16 | no | - | - | no |
| 0.6 | 0.3 | 0.25 | 0.656 | 1.037 | 51.4 | 45.16 | no | - | - | yes |
| 0.7 | 0.15 | 0.13 | 0.519 | 0.869 | 50.4 | 45.16 | no | - | - | yes |
| 0.7 | 0.15 | 0.18 | 0.614 | 1.016 | 45.6 | 45.16 | no | - | - | yes |
| 0.7 | 0.15 | 0.25 | 0.756 | 1.256 | 43.7 | 45.16 | no | - | - | yes |
| 0.7 | 0.2 | 0.13 | 0.538 | 0.879 | 51.0 | 53.22 | yes | 2.4 | 1.05 1.47 1.89 2.31 | yes |
| 0.7 | 0.2 | 0.18 | 0.606 | 0.964 | 47.0 | 45.16 | no | - | - | yes |
| 0.7 | 0.2 | 0.25 | 0.704 | 1.115 | 45.6 | 45.16 | no | - | - | yes |
| 0.7 | 0.3 | 0.13 | 0.549 | 0.910 | 59.5 | 50.00 | yes | 1.44 | 1.05 1.47 1.89 2.31 | no |
| 0.7 | 0.3 | 0.18 | 0.559 | 0.888 | 53.0 | 45.16 | no | - | - | yes |
| 0.7 | 0.3 | 0.25 | 0.614 | 0.959 | 50.6 | 45.16 | no | - | - | yes |
| 0.8 | 0.15 | 0.13 | 0.486 | 0.817 | 49.8 | 45.16 | no | - | - | yes |
| 0.8 | 0.15 | 0.18 | 0.602 | 0.999 | 45.9 | 45.16 | no | - | - | yes |
| 0.8 | 0.15 | 0.25 | 0.758 | 1.265 | 44.4 | 45.16 | no | - | - | yes |
| 0.8 | 0.2 | 0.13 | 0.502 | 0.819 | 50.3 | 45.16 | yes | 0 | 1.05 1.47 1.89 2.31 | yes |
| 0.8 | 0.2 | 0.18 | 0.589 | 0.935 | 47.2 | 45.16 | no | - | - | yes |
| 0.8 | 0.2 | 0.25 | 0.698 | 1.107 | 46.1 | 45.16 | no | - | - | yes |
| 0.8 | 0.3 | 0.13 | 0.486 | 0.790 | 57.0 | 51.61 | yes | 1.92 | 1.05 1.47 1.89 2.31 | yes |
| 0.8 | 0.3 | 0.18 | 0.524 | 0.822 | 52.2 | 45.16 | no | - | - | yes |
| 0.8 | 0.3 | 0.25 | 0.593 | 0.920 | 50.6 | 45.16 | no | - | - | yes |
| 1 | 0.15 | 0.13 | 0.458 | 0.777 | 50.1 | 45.16 | no | - | - | yes |
| 1 | 0.15 | 0.18 | 0.603 | 1.009 | 47.3 | 45.16 | no | - | - | yes |
| 1 | 0.15 | 0.25 | 0.785 | 1.318 | 46.3 | 45.16 | no | - | - | yes |
| 1 | 0.2 | 0.13 | 0.472 | 0.770 | 50.5 | 45.16 | no | - | - | yes |
| 1 | 0.2 | 0.18 | 0.583 | 0.926 | 48.4 | 45.16 | no | - | - | yes |
| 1 | 0.2 | 0.25 | 0.712 | 1.129 | 47.8 | 45.16 | no | - | - | yes |
| 1 | 0.3 | 0.13 | 0.428 | 0.683 | 55.4 | 56.45 | yes | 3.36 | 1.05 1.47 1.89 2.31 | yes |
| 1 | 0.3 | 0.18 | 0.495 | 0.767 | 52.4 | 45.16 | no | - | - | yes |
| 1 | 0.3 | 0.25 | 0.581 | 0.896 | 51.5 | 45.16 | no | - | - | yes |
| 1.2 | 0.15 | 0.13 | 0.455 | 0.777 | 51.5 | 45.16 | no | - | - | yes |
| 1.2 | 0.15 | 0.18 | 0.622 | 1.047 | 49.3 | 45.16 | no | - | - | yes |
| 1.2 | 0.15 | 0.25 | 0.825 | 1.395 | 48.6 | 45.16 | no | - | - | yes |
| 1.2 | 0.2 | 0.13 | 0.467 | 0.765 | 51.8 | 45.16 | no | - | - | yes |
| 1.2 | 0.2 | 0.18 | 0.597 | 0.949 | 50.3 | 45.16 | no | - | - | yes |
| 1.2 | 0.2 | 0.25 | 0.742 | 1.180 | 49.9 | 45.16 | no | - | - | yes |
| 1.2 | 0.3 | 0.13 | 0.407 | 0.645 | 55.9 | 45.16 | no | - | - | yes |
| 1.2 | 0.3 | 0.18 | 0.491 | 0.758 | 53.7 | 45.16 | no | - | - | yes |
| 1.2 | 0.3 | 0.25 | 0.590 | 0.909 | 53.2 | 45.16 | no | - | - | yes |

The sweep chose NMOS 1.0/0.13 um with PMOS 0.3/0.13 um: 0.428 ns at tt (C falling to S_N rising with A = 0, B = 0), 0.683 ns at ss and 55.4 fJ per transition, wired with a 3.36 um gap on all four Metal3 tracks, 56.45 um2. All 30 samples of mos_sf_mismatch flip at that point. The fastest point, NMOS 1.2 um with the same PMOS (0.407 ns), is not wired at any gap, so 1.0 um is the best that is; no other wired point lies within 10 % of it. The next candidate, should the chosen cell not route in a block, is NMOS 0.8 um with PMOS 0.2/0.13 um: 0.502 ns at tt, 17 % slower, but wired at gap 0 in 45.16 um2.

What the layout trials gave, at each size with a PMOS of L = 0.13 um (sweep.json holds every trial):

| PMOS width | result |
|---|---|
| 0.15 um | the generator fails at every NMOS width and gap: a contact column of CO leaves no node on the router's grid (the narrow PMOS draws a dog-bone diffusion) |
| 0.2 um | wired at NMOS 0.5 um (gaps 0.48 and 2.88 um), 0.6 um (3.36 and 3.84), 0.7 um (2.4 to 3.84, not 2.88) and 0.8 um (0, 0.48, 1.44, 1.92, 2.88 and 3.84); not at 1.0 and 1.2 um, where 2 to 8 nets stay in conflict at every gap |
| 0.3 um | wired at NMOS 0.5 um (0, 0.48 and 1.92), 0.6 um (0.96, 1.44 and 3.36), 0.7 um (1.44), 0.8 um (1.92 to 2.88 and 3.84) and 1.0 um (3.36 and 3.84); not at 1.2 um, where 6 to 9 nets stay in conflict at every gap |

The other trials end with nets in conflict, or, at NMOS 0.5 and 0.6 um, with a Metal1 island of a tree net that stays under the minimum area and has no room to grow. Which gaps wire does not follow the gap's size: the outcome of the negotiation changes with the places of the columns against the tracks.

Findings of the sweep:

- Delay falls with NMOS width and rises with PMOS length. With a 0.3 um PMOS it goes from 0.941 ns at NMOS 0.5 um to 0.407 ns at 1.2 um.
- A shorter, narrower PMOS does not help at the widest NMOS (0.455 ns at 0.15/0.13 against 0.407 ns at 0.3/0.13), because the rising rail comes up only through that PMOS.
- The flip check fails at every point with NMOS 0.6 um or less and a PMOS of 0.13 um length, including the first sizes (NMOS 0.5, PMOS 0.3/0.13), and at NMOS 0.7 um with the 0.3/0.13 um PMOS. From NMOS 0.8 um up every point flips.
- The grid router wires no point above NMOS 1.0 um, and at 1.0 um only with the 0.3 um PMOS and a gap of at least 3.36 um between the trees.
- Energy per transition lies between 43 and 77 fJ before extraction. The longer PMOS saves energy (less fight current) and costs delay.

## The present cell

fa_cvsl_1 is drawn at the chosen size by `draw` in its cell module: `grid.wire` on the grid plan with the 3.36 um gap, in up to three attempts, 16.80 um wide (35 sites, 56.45 um2). In the `signoff run` of the clean-clone CI run of de74c96 (`CI=true taskset -c 0,1 bash .ci/run`, SIGNOFF OPEN), the cell passed drc, lvs, abutment, pex, lef, logic, liberty, arcs and faults, and the sizing bench after extraction gave:

| figure | value |
|---|---|
| worst arc at tt, after extraction | 0.480 ns (goal 0.50 ns), C falling to S rising with A = 1, B = 0 |
| energy per transition at tt | 55.6 fJ |
| input states failing the 4-sigma flip at ss | 0 (limit 0) |

The first drawing at NMOS 0.5 um took 1.39 ns, 91.9 fJ and failed 32 states in the same bench (CI run of a7933ad). The area, 56.45 um2 against the goal of 27 um2 and the kit-cell adder's 45.36 um2, is listed in signoff/pending.

## Second simulations

tests/test_sizing.py compares the bench with the characteriser on the extracted netlist at tt, the characteriser's tables taken at the bench's slew and a load of four inv_1 input capacitances (9.14 fF). The figures below were computed with the test's own functions on the build of commit de74c96.

- Delay of A falling to S, slowest side state: 0.224 ns in the bench against 0.220 ns in the characteriser's table. The test allows 25 %, and the other edge of that arc (0.065 ns) lies outside, so a factor of 2 or a swapped edge fails.
- Energy of one edge (A falling with B = 0, C = 1): 61.2 fJ in the bench against 55.1 fJ for the characteriser's internal energy plus C V^2 of the rails that rise, a ratio of 1.11. The test allows 30 %, and twice or half the bench figure fails.

Two planted faults change the PMOS width in a copy of the cell module, and the flip check at mos_sf and 125 C must fail on each. tests/faults/pmos_triple_width.patch (PMOS 0.9 um) fails it (32 input states, the test's function run on the build of de74c96). tests/faults/pmos_double_width.patch (PMOS 0.6 um) does not: at NMOS 1.0 um the cell still flips with a PMOS twice as wide, so that case is a listed miss (an xfail in tests/test_sizing.py). The present sizes flip (test_present_sizes_flip_at_four_sigma).

## Wiring on the block router's grid

The third revision of the plan wires every cell on the block router's own grid: GatPoly and Metal1 in any direction, Metal2 only on the vertical tracks, Metal3 only on the four middle horizontal tracks. oscvsl/grid.py is the router for it (doc/template.md describes it). The plan it wires (`grid_plan`) puts the carry tree left of the sum tree in one NMOS row, a gap between the trees, and the two PMOS pairs beyond the ends of the row.

How the arrangement was found, in trials run outside the tree and not kept:

- With every gate contacted at a fixed height above the NMOS, no arrangement converged: all 17 nets stayed in conflict, because every horizontal Metal1 wire crosses the Metal1 risers of the gates below it. Letting each gate run on its own GatPoly column to a contact at any height removed that, and the six inputs alone then wired.
- With the PMOS pairs over the output columns (11.04 um, 37.1 um2), the nets did not converge at NMOS 0.8 um in any of the more than 20 arrangements of the strips and pairs tried. The inputs whose gates stand under a pair have only the space between the NMOS contacts and the PMOS contacts to leave in. With the pairs beyond the row ends, the nets converged.
- The negotiation converged only once a layer change cost about as much as 0.7 um of Metal1 (VIA_COST) and the present-congestion cost grew by 15 % a round instead of 60 %.
- Without a gap, the sweep of b9be9fb wired no size: the nets were wired at NMOS 0.8 um, but A, B_N and C were left without two free crossings, and clearing crossings for them left 12 to 15 nets in conflict. A gap between the trees gives the input trunks room where the trees meet; trials on 55402d0 wired NMOS 0.5 um at a 0.96 um gap and 0.8 um at 2.88 um.
- Two faults of the router showed in those trials and were mended in afc13f2. A short wire from a net to a new crossing could run over a landing that another pin already held, so that pin lost a crossing after every net was wired; the search now keeps off held landings. And a pin that lost a crossing had no second chance; pins now take crossings again, with the nets in conflict wired again, for up to three rounds.

The drc failures that the notes of c9c9443 gave for the trial cells (13 and 6 rules) were not in the cells. signoff places the cells side by side by their committed LEF, which was still that of the first drawing, 10.56 um wide, so a tap_1 stood over the wider trial cell. With the trial cell's own LEF in lef/, drc passed on the 0.8 um cell.

An 8-bit chain and a 6 by 6 array of the chosen cell, placed and routed with taps and a power grid, have no violation after detailed routing and pass signoff's routed check (doc/routing.md), so the next candidate is not drawn.
