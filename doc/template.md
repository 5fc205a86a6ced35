# Row template and cell layout

Every oscvsl cell stands on one row template, held in oscvsl/template.py and checked on every built GDS and LEF by oscvsl/check_template.py. The template does not abut sg13g2_stdcell (3.78 um), so a block uses oscvsl cells only.

| item | value |
|---|---|
| cell height | 3.36 um, 8 tracks of 0.42 um |
| site | oscvsl_site, 0.48 um by 3.36 um, SYMMETRY Y; rows flip on MX |
| horizontal tracks | y = 0.21 + 0.42 k; the rails leave 0.63 to 2.73 free |
| vertical tracks | x = 0.24 + 0.48 k |
| rails | Metal1, 0.30 um wide, VSS centred on y = 0 and VDD on y = 3.36 |
| NWell and pSD | from y = 1.89 to the top edge, full cell width |
| NMOS | Activ from y = 0.33 up, at least 0.19 um from a side edge |
| PMOS | Activ up to y = 3.03, at least 0.31 um from a side edge (NW.c) |
| pins | Metal1, each covering a free track crossing with 0.08 um to spare |

## Well edge

The NWell and pSD edge sits on the middle track, y = 1.89, and is frozen for every cell. It was chosen by drawing fa_cvsl_1 and by placing fa_mirror_1 on paper.

- fa_cvsl_1 has 18 NMOS (0.5/0.13) and 4 PMOS (0.3/0.13). The NMOS stand at y = 0.33 to 0.83 and the PMOS at 2.73 to 3.03, so the adder needs little of either region. What it does need is horizontal tracks for its six input rails, and these run on Metal1 at y = 1.05, 1.47, 1.89, 2.31 and 2.73. The upper two cross the NWell wherever no PMOS stands, so the edge may sit anywhere from 1.14 (NMOS top plus NW.d) to 2.42 (PMOS bottom less NW.c) for this cell.
- fa_mirror_1 has 14 NMOS and 14 PMOS, each input on one poly line from NMOS to PMOS as in inv_1. With NMOS of 0.5 um, its PMOS want 0.8 um or more. The edge at 1.89 leaves PMOS up to 0.83 um (2.20 to 3.03, NW.c and pSD.i met) and NMOS up to 1.25 um (pSD.j met). An edge at 2.31 would cap the PMOS at 0.41 um, and one at 1.47 would cap the NMOS at 0.83 um while gaining PMOS width that the mirror adder does not need.

inv_1 (NMOS 0.5, PMOS 0.8) is drawn on the same edge.

## Taps

Cells are tapless. tap_1 is three sites wide. Its P+ tie (0.40 by 0.33 um) sits under a full-width pSD patch from y = 0.16 to 0.70, and its N+ tie (0.40 by 0.33 um) sits in a closed hole of the pSD band (0.56 by 0.46 um, pSD.l). The hole keeps every pSD edge of the tap away from the row boundary, where a flipped neighbour row could otherwise meet it corner to corner, and the patch stays 0.32 um from the mirrored patch of a tap in the row below.

OpenROAD's tapcell places the first and last rows at pitch d and the middle rows at 2d, each staggered by d against its neighbours, and the project puts a tap_1 at each row end. A device u from its own row's tap sees the neighbour row's tap at d - u across and r up, so the farthest device lies (d² + r²) / 2d from a tie. With r = 1.91 um (from the highest NMOS to the mirrored substrate tie, the worse of the two wells) and the tap's own 1.44 um added, the template derives d = 36.96 um, whose worst case is 19.97 um against the 20 um of LU.a and LU.b.

## Layout generation

Each cell module lists its devices as strips of the kit's single-finger sg13_lv_nmos and sg13_lv_pmos PCells from SG13_dev. Neighbours in a strip share a diffusion at the contacted pitch of 0.51 um, so a strip follows an Euler path of the transistor network. The generator keeps the PCells' Activ, GatPoly and Cont and draws its own Metal1 over the contacts.

fa_cvsl_1 uses two NMOS strips (the carry tree, then the sum tree) along the Euler paths with the least overlap of horizontal nets, and each cross-coupled PMOS pair sits above the two output columns it drives. The six inputs are Metal1 trunks on the tracks above the NMOS, with each gate's poly run up to its own trunk and contacted there. Six trunks overlap where the strips meet, there are five tracks, and the upper two are closed where the PMOS pairs stand. A and A_N are therefore each split into two trunks between the strips, and the router joins the pieces.

The rest is wired by the router in oscvsl/layout.py: a maze router on a 0.085 by 0.07 um grid over Metal1 to Metal3 whose spacing, via and minimum-area rules come from the kit's rule values. Nets that come too close are ripped up and routed again with the shared places made dearer each round (negotiated congestion), until no two nets conflict. Pins that have no trunk are reached last, at the nearest free track crossing. The router is deterministic, and fa_cvsl_1 took 39 core-seconds in the CI run of doc/ci_time.md.

fa_cvsl_1 uses Metal2 and Metal3 inside the cell, and its LEF covers them with OBS, so a block router can pass over the cell only above Metal3. Whether mul8 routes with that is seen when it is placed and routed.

## Areas

From `signoff run signoff/oscvsl.toml` on 2026-12-20 (figures CELL.area_um2 of report.json); the kit cells from the kit's LEF at 3.78 um height.

| cell | oscvsl | kit counterpart |
|---|---|---|
| inv_1 | 4.84 um2 (3 sites) | sg13g2_inv_1, 5.44 um2 |
| tap_1 | 4.84 um2 (3 sites) | none in the kit |
| fill_1 | 1.61 um2 (1 site) | sg13g2_fill_1, 1.81 um2 |
| fa_cvsl_1 | 35.48 um2 (22 sites) | kit-cell full adder of two sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_inv_1, 45.36 um2 |

fa_cvsl_1 misses the goal of 27 um2. Its 18 NMOS stand in one row at the contacted pitch, which alone takes 10.2 um of width. The miss is listed in signoff/pending.
