# Adder comparison

We compare the library's three full adders with a full adder of kit cells, after extraction, for a multiplier that sits idle most of the time: which adder is fastest, which is cheapest in energy and area (use case 1), and which leaks least when idle (use case 3).

| adder | style | transistors | pins |
|---|---|---|---|
| fa_cvsl_1 | static dual-rail CVSL | 22 | A A_N B B_N C C_N, S S_N CO CO_N |
| fa_lscvsl_1 | fa_cvsl_1 with the reference's low-swing series and reference NMOS | 30 | as fa_cvsl_1 |
| fa_mirror_1 | single-rail static mirror adder with output inverters | 28 | A B C, S CO |
| kit | two sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_inv_1 (the kit has no sg13g2_fa_1) | 30 | A B C, S CO |

fa_mirror_1 has PMOS of 0.8 um, NMOS of 0.5 um in parallel and 0.64 um in its series stacks and output inverters (doc/template.md). It is 21 sites wide, 33.87 um2.

## Benches

The compare bench (oscvsl/compare.py) is one ngspice deck a corner, run by `signoff run` on the extracted netlists: signoff's extraction of fa_mirror_1 and the `signoff extract` netlists of the other cells and of the three kit cells. Each adder appears twice, once with an FO4 load (four inv_1 on every output rail) and once with 100 fF on every output rail. Every adder copy and every load group has a supply of its own, so that the loads' current is not booked to the adder.

- Function: at the end of every interval, every output on its side of VDD/2.
- Worst arc: every single-input change (with its complement on the dual-rail cells) in every side state, from 50 % of VDD at the input to 50 % of VDD at the output. fa_lscvsl_1's outputs are taken at half of the stated swing (0.67 V at tt, 0.58 V at ss), as in its Liberty, so its delays are not like for like.
- Energy: the adder's own supply energy over each input change, the mean of all changes, over intervals of 10 ns at tt and 20 ns at ss.
- Leakage: the adder's own supply current at the operating point of each input vector, with its FO4 loads attached.

The leakage bench (oscvsl/leakage.py) is run apart, at tt: one copy of each cell for every legal vector, with nothing on the outputs, and the power from every source, the supply and the input drivers. That is the definition of the Liberty's leakage_power, and a test holds every Liberty entry to it within 2 %. The two benches therefore differ by the input drivers' share and by the gates of the FO4 loads. For fa_cvsl_1 at tt the drivers supply about half of its 0.41 to 0.46 nW.

## Use case 1: speed, energy and area

`signoff run` on the tree of ed8ca54, compare bench:

| adder | corner | area um2 | worst arc, FO4 | worst arc, 100 fF | energy, FO4 | energy, 100 fF |
|---|---|---|---|---|---|---|
| fa_cvsl_1 | tt | 56.45 | 0.485 ns | 2.541 ns | 56.0 fJ | 375.4 fJ |
| fa_lscvsl_1 | tt | 67.74 | 0.437 ns | 2.035 ns | 74.5 fJ | 308.1 fJ |
| fa_mirror_1 | tt | 33.87 | 0.328 ns | 0.688 ns | 25.2 fJ | 123.6 fJ |
| kit | tt | 45.36 | 0.248 ns | 0.785 ns | 27.2 fJ | 125.4 fJ |
| fa_cvsl_1 | ss | 56.45 | 0.794 ns | 4.217 ns | 45.0 fJ | 305.2 fJ |
| fa_lscvsl_1 | ss | 67.74 | 0.725 ns | 3.498 ns | 60.5 fJ | 258.2 fJ |
| fa_mirror_1 | ss | 33.87 | 0.523 ns | 1.089 ns | 20.3 fJ | 100.3 fJ |
| kit | ss | 45.36 | 0.386 ns | 1.235 ns | 21.9 fJ | 101.8 fJ |

The worst arcs are C falling to S rising for fa_cvsl_1, A falling to S rising for fa_mirror_1 and B rising to S rising for the kit row, at both loads. The kit row drives our inv_1 as its FO4 load, not sg13g2_inv_1.

- fa_mirror_1 is the smallest adder, a quarter smaller than the kit row and 40 % smaller than fa_cvsl_1. It draws the least energy at both loads, and into 100 fF it is the fastest. Into FO4 the kit row is faster (0.248 against 0.328 ns at tt).
- fa_cvsl_1 is the slowest into 100 fF, because its rails rise through the 0.3 um PMOS of its latch.
- fa_lscvsl_1 draws more energy than fa_cvsl_1 into FO4. In the rawfile of the tt run its supply current does not fall back to its leakage within the interval, so its figure grows with the interval length. That was seen and not measured further. Into 100 fF its outputs end 3 intervals at tt and 13 at ss just under VDD/2, still rising (0.599 to 0.600 V at tt, 0.52 to 0.54 V at ss), and its function row fails.

## Use case 3: leakage when idle

Leakage bench at tt, `signoff run` on the tree of ed8ca54, every source, in nW:

| vector A B C | fa_cvsl_1 | fa_lscvsl_1 | fa_mirror_1 |
|---|---|---|---|
| worst | 0.461 | 11.27 | 0.377 |
| ratio to fa_mirror_1 | 1.23 | 29.9 | 1 |

The specification asks for at most 2 times fa_mirror_1's worst vector at tt. fa_cvsl_1 meets it, and fa_lscvsl_1 does not: its high outputs idle at 0.95 V and leave the cross-coupled PMOS partly on (doc/low_swing.md).

Compare bench, the adder's own supply with its FO4 loads, in nW:

| vector A B C | fa_cvsl_1 tt | fa_lscvsl_1 tt | fa_mirror_1 tt | kit tt | fa_cvsl_1 ss | fa_lscvsl_1 ss | fa_mirror_1 ss | kit ss |
|---|---|---|---|---|---|---|---|---|
| 000 | 0.336 | 11.2 | 0.302 | 0.508 | 1.46 | 33.5 | 0.987 | 1.89 |
| 001 | 0.357 | 12.2 | 0.337 | 0.525 | 1.61 | 37.3 | 1.55 | 1.99 |
| 010 | 0.336 | 11.2 | 0.341 | 0.530 | 1.46 | 33.5 | 1.44 | 2.26 |
| 011 | 0.353 | 12.3 | 0.301 | 0.526 | 1.58 | 37.3 | 1.43 | 3.00 |
| 100 | 0.353 | 12.2 | 0.358 | 0.506 | 1.58 | 37.3 | 1.33 | 2.39 |
| 101 | 0.336 | 11.2 | 0.318 | 0.504 | 1.46 | 33.5 | 1.32 | 3.14 |
| 110 | 0.357 | 12.2 | 0.290 | 0.461 | 1.61 | 37.3 | 1.53 | 3.27 |
| 111 | 0.336 | 11.2 | 0.308 | 0.482 | 1.46 | 33.5 | 1.75 | 3.27 |

fa_mirror_1 and fa_cvsl_1 leak about the same, a third less than the kit row at tt and half of it at ss. fa_lscvsl_1 leaks 30 times as much.

## Beside the reference

The reference's Table 1 compares its low-swing CVSL adder with its plain CVSL adder at 3.3 V in 0.35 um. Our figures are fa_lscvsl_1 against fa_cvsl_1 at tt from the compare bench above. They are printed for comparison and gate nothing.

| figure | reference, Table 1 | ours, FO4 | ours, 100 fF |
|---|---|---|---|
| transistors | +36 % (22 to 30) | +36 % | +36 % |
| layout area | +14 % | +20 % | +20 % |
| power, or energy per transition | -13.1 % | +33 % | -18 % |
| delay | -1.6 % | -10 % (to half the stated swing) | -20 % (to half the stated swing) |
| power-delay product | -14.3 % | +20 % (to half the stated swing) | -34 % (to half the stated swing) |

These delays do not give the time at which a full-swing gate behind fa_lscvsl_1 switches, and into 100 fF some of its outputs do not reach VDD/2 within the interval.

## Misses

- fa_lscvsl_1 fails the function row of the compare bench and the leakage ratio (signoff/pending), besides the rows of the low-swing study.
- The compare bench's fa_lscvsl_1 energy depends on its interval length, and its delays are taken to half the stated swing.
- The kit row is timed with our inv_1 as its FO4 load.

## The other cells beside the kit's

Areas from the LEF SIZE of each cell (ours 3.36 um high, the kit's 3.78 um):

| cell | area um2 | kit's nearest cell | area um2 |
|---|---|---|---|
| inv_1 | 4.84 | sg13g2_inv_1 | 5.44 |
| buf_2 | 9.68 | sg13g2_buf_2 | 9.07 |
| tiehi_1 | 4.84 | sg13g2_tiehi | 7.26 |
| tielo_1 | 4.84 | sg13g2_tielo | 7.26 |

buf_2 is an inverter of inv_1's size driving one of twice its width, in two fingers, on 6 sites. tiehi_1 and tielo_1 hold the gate of their output device with a diode-connected device of the other type, so no gate sits on a rail. and2_cvsl_1, xor2_cvsl_1 and dr_1 are not built yet.
