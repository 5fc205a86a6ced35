# Routing proof of the adders

A cell counts once a block router reaches it in a real block, with taps and a power grid, and the routed block is clean in the kit's DRC and LVS. `make routecheck` (outside CI) gives that proof for each adder (fa_cvsl_1, fa_lscvsl_1 and fa_mirror_1) before it enters the routed block, and routes the same blocks of kit cells on the stock platform beside it.

## Blocks

oscvsl/routecheck.py writes the structural Verilog of two blocks:

- chain8, an 8-bit ripple chain: the carry of each adder feeds the next, CI enters the first and CO leaves the last.
- array6, a 6 by 6 carry-save array: each adder takes B from the sum of the adder above and to the right and C from the carry of the adder above; the top row and the right-hand column take theirs from the ports.

Our blocks of fa_cvsl_1 and fa_lscvsl_1 carry both rails of every signal, and those of fa_mirror_1 single rails. The kit's blocks have the same adders on single rails, each built as the kit-cell full adder of the comparison: two sg13g2_xor2_1 (P = A ^ B, S = P ^ C), sg13g2_a22oi_1 and sg13g2_inv_1 (CO = A B + P C). tests/test_routecheck.py adds 40 seeded vectors on both chains with Icarus, on our Verilog models and on the kit's.

## Flow

scripts/routecheck/route.tcl runs OpenROAD on one thread, so that the result does not follow the machine. The steps are those the own platform will take, and the script is laid out in its sections (views, floorplan, power grid, placement, routing) for that platform to take over.

- Floorplan at 50 % utilisation, aspect 0.3 for the chain and 1 for the array, 6.72 um of core space.
- Our blocks: the template's tracks (0.48 um vertical, 0.42 um horizontal, on Metal1 to Metal5), tap_1 by tapcell at the template's tap distance (39.84 um) with a tap at each row end, fill_1 as filler.
- The kit's blocks: the stock platform's CoreSite, make_tracks.tcl and tapcell.tcl (the kit has no tap cell, so that script only cuts the rows), and its FILL_CELLS, which include decaps.
- Power grid: Metal1 followpins on the rails (0.30 um for ours, 0.44 um for the kit's) and TopMetal1 straps 2.2 um wide at a 20 um pitch with their via stacks down to Metal1. The stock platform's core ring and pad connections are left out, as a block this small has neither.
- Signal routing on Metal2 to Metal5, global and then detailed.

Our routed DEF is merged with the cells' GDS (KLayout, the stock platform's layer map) and judged by signoff's routed check, through a configuration of its own for each block (signoff/routecheck_chain8.toml and signoff/routecheck_array6.toml) that lists the cells it holds: `signoff run CONFIG --only routed`. That check runs the kit's DRC and LVS on the block and sees that it uses every listed cell as now drawn. The kit's blocks are not judged by it, since it judges blocks of the project's own row cells; for them the record gives the detailed router's count only.

## Record

`make routecheck` on commit cc5c000 (run 20261221T083952Z-28074, 162 core-s, 127 s of wall time):

| block | cells | instances | violations after each detailed-routing iteration | routed check | DRC markers | detailed route s | OpenROAD s |
|---|---|---|---|---|---|---|---|
| chain8 | oscvsl | 162 | 11, 4, 8, 0 | pass | 0 | 34 | 34 |
| chain8 | kit | 59 | 3, 0 | not judged | - | 4 | 4 |
| array6 | oscvsl | 1060 | 88, 14, 16, 0 | pass | 0 | 36 | 36 |
| array6 | kit | 330 | 36, 5, 14, 0 | not judged | - | 19 | 19 |

Instances count taps and fillers: chain8 holds 8 fa_cvsl_1, 11 tap_1 and 143 fill_1, array6 36 fa_cvsl_1, 46 tap_1 and 978 fill_1. In the routed check, lvs matched 176 devices in chain8 and 792 in array6, and the kit's DRC found no violation in either.

Both blocks of fa_cvsl_1 route with no violation after detailed routing and pass the routed check with taps and the power grid in place, so the sizing study's choice stands and no other candidate is drawn. Most of our detailed-routing time goes to pin access, 31 of the 34 s of chain8 in the router's log; the kit's blocks route in a half to a tenth of that time.

Not covered here: timing of the routed blocks, antennas, and blocks mixing fa_cvsl_1 with other row cells. The routed check of the library's own configuration (signoff/oscvsl.toml) judges add8, which the own platform routes in CI (doc/add8.md).

## fa_lscvsl_1

The same flow routes an 8-bit chain of fa_lscvsl_1 and a 6 by 6 array of it whose third row (row 2) alternates fa_cvsl_1 and fa_lscvsl_1, starting with fa_cvsl_1, so that one row mixes the adders. fa_lscvsl_1 is 42 sites wide, and at 50 % utilisation the row pieces between taps left one adder of the chain no place in detailed placement (DPL-0036), so its blocks are floorplanned at 40 %. Each has a configuration of its own for the routed check (signoff/routecheck_ls_chain8.toml and signoff/routecheck_ls_array6.toml).

`python -m oscvsl.routecheck --libraries lscvsl` on commit 7e449b5:

| block | cells | instances | violations after each detailed-routing iteration | routed check | DRC markers | detailed route s | OpenROAD s |
|---|---|---|---|---|---|---|---|
| chain8 | lscvsl | 480 | 16, 6, 5, 0 | pass | 0 | 49 | 49 |
| array6 | lscvsl | 2132 | 73, 31, 65, 0 | pass | 0 | 73 | 74 |

chain8 holds 8 fa_lscvsl_1, 16 tap_1 and 456 fill_1, array6 33 fa_lscvsl_1, 3 fa_cvsl_1, 58 tap_1 and 2,038 fill_1. In the routed check lvs matched 240 devices in chain8 and 1,056 in array6, and the kit's DRC found no violation in either. Both blocks route with no violation and pass the routed check with the mixed row, so fa_lscvsl_1 may enter the routed block once it has Liberty and Verilog views.

## fa_mirror_1

fa_mirror_1 is a single-rail adder, so its blocks (mi_chain8 and mi_array6) have the nets of the kit's blocks with one fa_mirror_1 for each adder. It is 21 sites wide, and both blocks are floorplanned at 50 %. Each has a configuration of its own for the routed check (signoff/routecheck_mi_chain8.toml and signoff/routecheck_mi_array6.toml).

`python -m oscvsl.routecheck --libraries mirror` on the working tree of commit dbc4dec, before fa_mirror_1 was committed (76 s of wall time on two cores):

| block | cells | instances | violations after each detailed-routing iteration | routed check | DRC markers | detailed route s | OpenROAD s |
|---|---|---|---|---|---|---|---|
| chain8 | mirror | 88 | 4, 3, 2, 0 | pass | 0 | 21 | 21 |
| array6 | mirror | 636 | 61, 9, 3, 0 | pass | 0 | 28 | 29 |

chain8 holds 8 fa_mirror_1, 8 tap_1 and 72 fill_1, array6 36 fa_mirror_1, 36 tap_1 and 564 fill_1. In the routed check lvs matched 224 devices in chain8 and 1,008 in array6, and the kit's DRC found no violation in either. Pin access took 19 of the 21 s of detailed routing in chain8 and 24 of the 28 s in array6. lib/oscvsl_tt_1p20V_25C.lib did not yet hold fa_mirror_1 in that run, so OpenROAD linked the cell from its LEF alone (ORD-2011), which placement and routing here do not need. Both blocks route with no violation and pass the routed check.
