# add8, the first routed block

add8 is an 8-bit ripple-carry adder built from the library's row cells. Seventeen inv_1 make the complement rails of A[7:0], B[7:0] and the carry-in CI, and eight full adders ripple the carry on both rails: bit 0 takes CI and the inverted CI, and each later bit takes CO and CO_N of the bit before it. Bit 6 is fa_lscvsl_1 and the others are fa_cvsl_1, so the low-swing bit's carry rails drive the restoring fa_cvsl_1 of bit 7. The sums and the carry out leave on their true rails through buf_2, and bit 6's sum reaches its buf_2 at the low-swing bit's reduced level. S_N of every bit and CO_N of bit 7 are left open. One fa_mirror_1, used as a three-input XOR, gives PAR, the parity of S[2:0]. A second fa_mirror_1 takes S[3] and the constants of tiehi_1 and tielo_1 and gives S3_N, the complement of S[3]. The CO of both is left open. tap_1 and fill_1 are placed by the flow. oscvsl/add8.py writes the netlist. After extraction add8 does not add correctly, because the restoring fa_cvsl_1 of bit 7 does not switch on the reduced carry rails of bit 6 (signoff/pending). Its worst path and leakage below are OpenSTA figures from the Liberty files.

| port | direction | width |
|---|---|---|
| A | input | 8 |
| B | input | 8 |
| CI | input | 1 |
| S | output | 8 |
| CO | output | 1 |
| PAR | output | 1 |
| S3_N | output | 1 |

add8 is the block that signoff's routed check judges (`[routed]` in signoff/oscvsl.toml) until mul8 replaces it. Every later row cell is added to it, in a use that its exhaustive run checks.

## Platform

platform/oscvsl is an OpenROAD-flow-scripts platform that sits beside the stock ihp-sg13g2 platform of $FLOW_HOME. It names nothing outside the tree except $PDK_ROOT and $FLOW_HOME.

- Views: the kit's technology LEF, lef/site.lef with the cell LEFs, lib/ at tt (LIB_FILES) and ss (SLOW_LIB_FILES), and the cells' GDS from build/gds.
- Tracks: Metal1 to Metal5 at 0.48 um vertical and 0.42 um horizontal, offset 0.24 and 0.21 um as in the template.
- Taps: tapcell places tap_1 at the template's distance (39.84 um) and at both ends of every row. fill_1 is the only filler, and there are no decap cells.
- Power: Metal1 followpins 0.30 um wide on the rails and TopMetal1 straps 2.2 um wide at a 20 um pitch, with their via stacks. A block has no ring.
- Wire RC, the extraction rules and the layer map of the GDS merge are the stock platform's, read from $FLOW_HOME.

The netlist is fixed. Synthesis is skipped (SYNTH_NETLIST_FILES), and DONT_BUFFER_PORTS, SKIP_PIN_SWAP, SKIP_GATE_CLONING, SKIP_LAST_GASP, SKIP_INCREMENTAL_REPAIR and SKIP_CTS_REPAIR_TIMING are set. Every cell has its own cell_footprint in the Liberty files. After synthesis every net and every instance is marked dont_touch. The supplies are joined between the two, because global_connect skips a net or an instance that is marked dont_touch.

Two steps of the flow stop on a library without buffers even when they have nothing to do: repair_design in the resize step, and clock_tree_synthesis, which wants a clock buffer although add8 has a virtual clock only. The platform's hooks replace both with a message. The CTS hook first refuses any clock that has a source pin. Timing-driven global placement is off for the same reason. These hooks can go once buf_2 is in the library.

The SDC (blocks/add8/constraint.sdc) sets a 5 ns virtual clock with zero input and output delays, a 0.1 ns input transition and 5 fF on every output. The kit's block reads the same file.

## Checks

`make block` runs these, booked as the routing step of the step report. CI runs them as part of `make test`.

- A zero-delay Icarus run of all 131,072 values of A, B and CI on the generator's netlist and again on the flow's final netlist, with the cells' Verilog models. It counts wrong sums, parities or complements and, after every vector, every dual-rail input pair that is not complementary. tests/test_add8.py plants a swapped sum rail, a true rail on a complement pin, a wrong parity input and a constant on the tied adder's data input, and sees each counted.
- The final netlist against the generator's, instance by instance and pin by pin, with the flow's taps and fillers left out.
- The flow's stage logs: any error, and the warnings that leave the block wrong while the flow goes on (a supply left out of global connection, a supply pin not connected, a pin without an access point), fail the step. The detailed router's last violation count must be 0.
- The tap-distance test on the placed database (3_place.odb) and the project's LU.a check on the routed GDS (oscvsl/taps.py, scripts/lu_a.drc).
- OpenSTA at tt and ss on the final netlist with the SPEF from OpenRCX (scripts/block/report.tcl). It fails if a loaded driver has no parasitics or a port has no delay.
- signoff's routed check, which runs the kit's DRC and LVS on the block and sees that it uses every row cell as now drawn.

## Tap floorplan

add8's rows hold interior taps, but a block can only show the staggered pattern of the middle rows where there are enough rows. The tap-distance test and the LU.a check therefore also run on a tap floorplan of the platform: four rows of 270 sites (129.6 um, 3.25 tap distances), with tap_1 and fill_1 only. tests/test_block_taps.py removes the taps of one interior column in a copy. The tap-distance test fails on it. LU.a finds nothing to flag on that bare copy, because neither tap_1 nor fill_1 draws P+ Activ in NWell. That case is kept as a strict expected failure. A second copy gets P+ Activ and NWell on every free site, as far as the template lets a cell draw them. LU.a flags it, and the kit's own LU.a rule (in its maximal deck) flags the same places.

## Results

Our block: `make block` on the tree of the commit that added buf_2, tiehi_1 and tielo_1 to it (run 20261221T165648Z-14098). The kit's block: `make add8-kit` on commit 6665ebf (run 20261221T094013Z-26489), the same adder (`{CO, S} = A + B + CI`) synthesised from sg13g2_stdcell by the stock platform with its defaults, on the same SDC.

| figure | add8, oscvsl | add8, kit cells |
|---|---|---|
| cells | 7 fa_cvsl_1, 1 fa_lscvsl_1, 2 fa_mirror_1, 17 inv_1, 9 buf_2, tiehi_1, tielo_1 | 106, of which 26 sg13g2_buf_1 on the ports |
| cell area | 709.6 um2 | 1,008.8 um2 (820.1 um2 without the port buffers) |
| taps | 18 tap_1, 87.1 um2 | none in the kit |
| core area | 1,241.9 um2 | 3,861.0 um2 |
| utilisation, cells and taps | 64.2 % | 26.1 % |
| worst path at tt, OpenSTA | B[0] to S[7], 4.06 ns | B[0] to CO, 0.86 ns |
| worst path at ss, OpenSTA | B[0] to S[7], 6.44 ns | not run |
| leakage, the cells' Liberty leakage summed by OpenSTA | 16.3 nW at tt and 58.2 nW at ss, without the static current of the buf_2 on bit 6's reduced-swing sum, which is not measured (signoff/pending) | 13.3 nW at tt, ss not run |
| detailed-routing violations after each iteration | 8, 0 | 51, 8, 2, 0 |

Notes on the comparison:

- The kit block was synthesised, so yosys and ABC chose its adder structure. Ours is a fixed ripple chain, and its worst path runs through all eight carries.
- The stock power grid stopped the flow on cores of 45 and 53 um (PDN-0185), so the kit's block runs at 20 % core utilisation, on a 64 by 60 um core. Its core area says little about the adder.
- The stock flow also places 197 sg13g2_decap_8 and 22 sg13g2_decap_4 as fillers. They are not in the final netlist and so not in the 13.3 nW. By their Liberty values they add 164.6 nW.
- ss misses the 5 ns virtual clock by 1.44 ns. The kit's block has no parity or complement output and no output buffers of ours, but its flow put sg13g2_buf_1 on its ports. add8 has no timing limit of its own, and the figure is reported only.
- The one fa_lscvsl_1 brought the leakage from 4.2 to 14.5 nW at tt (the all-fa_cvsl_1 block in the clean-clone CI run of 6665ebf, and `make block` on the tree of 6479bc9), and fa_mirror_1, buf_2 and the tie cells add 1.8 nW. Neither the zero-delay Icarus run nor OpenSTA sees the reduced levels of bit 6. The Liberty of fa_lscvsl_1 times its outputs to half of a stated swing of 0.67 V at tt, and OpenSTA takes the next fa_cvsl_1 as driven at full swing (doc/low_swing.md).

Not covered: antennas, the timing of the path against ngspice (that bench comes with mul8), and the kit's block at the slow corner.
