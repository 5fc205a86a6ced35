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
| pins | Metal1, each with two free track crossings (see below); Metal2 and Metal3 of a pin's own net go under its PORT in the LEF |
| layers | Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2 and Metal3, with Metal2 only in lanes 0.20 um wide on the vertical tracks, Metal3 only in lanes 0.20 um wide on the four middle horizontal tracks and only in the adders, both 0.36 um from the rail centres |

## Well edge

The NWell and pSD edge sits on the middle track, y = 1.89, and is frozen for every cell. It was chosen by drawing fa_cvsl_1 and by placing fa_mirror_1 on paper.

- fa_cvsl_1 has 18 NMOS (0.5/0.13) and 4 PMOS (0.3/0.13). The NMOS stand at y = 0.33 to 0.83 and the PMOS at 2.73 to 3.03, so the adder needs little of either region. What it does need is horizontal tracks for its six input rails, and these run on Metal1 at y = 1.05, 1.47, 1.89, 2.31 and 2.73. The upper two cross the NWell wherever no PMOS stands, so the edge may sit anywhere from 1.14 (NMOS top plus NW.d) to 2.42 (PMOS bottom less NW.c) for this cell.
- fa_mirror_1 has 14 NMOS and 14 PMOS, each input on one poly line from NMOS to PMOS as in inv_1. With NMOS of 0.5 um, its PMOS want 0.8 um or more. The edge at 1.89 leaves PMOS up to 0.83 um (2.20 to 3.03, NW.c and pSD.i met) and NMOS up to 1.25 um (pSD.j met). An edge at 2.31 would cap the PMOS at 0.41 um, and one at 1.47 would cap the NMOS at 0.83 um while gaining PMOS width that the mirror adder does not need. As drawn, fa_mirror_1 has PMOS of 0.8 um, and NMOS of 0.5 um in parallel and 0.64 um in its series stacks and output inverters. 0.64 um is the narrowest NMOS that the kit's PCell contacts twice, and at 0.5 um the stacks' inner nodes, contacted once and wired to nothing, stay under the Metal1 minimum area.

inv_1 (NMOS 0.5, PMOS 0.8) is drawn on the same edge.

## Wiring and pin access

Cells are wired on the block router's own grid. Metal2 runs only as vertical wires inside lanes 0.20 um wide centred on the vertical tracks. Metal3 runs only as horizontal wires inside lanes 0.20 um wide centred on the tracks at y = 1.05, 1.47, 1.89 and 2.31 um, within the cell's width, and only fa_cvsl_1, fa_lscvsl_1 and fa_mirror_1 may draw Metal3 and Via2. Every Via2 is a 0.19 um square cut centred on a vertical track and one of these four tracks. Cell Metal2 and Metal3 keep 0.36 um from each rail centre, because the power grid's via stacks land on the rails. Via3, Metal4 and the layers above are never drawn. The template check holds the GDS and the LEF (PORT and OBS) to the same lanes and keep-out.

A block router lands on a pin with a Via1 from Metal2 at a track crossing. The template check therefore counts, for every signal pin in the GDS and in the LEF, the crossings that meet all of these rules:

- A 0.16 um square around the crossing lies inside the pin.
- One of the two Metal1 landings of the kit's Via1_XY (0.29 by 0.21 um or 0.21 by 0.29 um) stays 0.18 um from every Metal1 of another net.
- The Via1's Metal2 landing (0.20 by 0.29 um) stays 0.21 um from every Metal2 of another net.
- The landing has a way out. Either the Metal3 pad of a Via2 on the crossing (0.29 by 0.20 um) stays 0.21 um from every Metal3 of another net, or a 0.20 um Metal2 wire on the track stays 0.21 um from every Metal2 of another net from the landing to the bottom or to the top edge of the cell.

Each pin needs two such crossings. In the GDS, a pin's net is its Metal1.pin shapes, the Metal2 joined to them through Via1, and the Metal3 and Metal2 joined to that through Via2, followed until nothing new joins. In the LEF, another net's metal is the OBS and the PORT shapes of every other pin. The LEF writer puts a pin's own Metal2 and Metal3 under its PORT and every other net's Metal1, Metal2 and Metal3 into OBS. The check reports own-net metal that is missing from the PORT or present in OBS, and Metal2 or Metal3 that joins two pins is a fault.

tests/test_template.py holds each of these rules to a case just past its limit and one at it, on edited copies of inv_1. Where a case needs Metal3, the copy is renamed fa_mirror_1.

inv_1 meets the rules with two bars and no Metal2 or Metal3. A runs on x = 0.72 over the tracks at 1.05 and 1.47, and Y on x = 1.20 from 0.63 to 2.31, so Y's wire keeps clear of A's landings. fa_cvsl_1 is wired by the grid router below and meets them too (tests/test_template.py holds every built cell to the check).

## Taps

Cells are tapless. tap_1 is three sites wide. Its P+ tie (0.40 by 0.33 um) sits under a full-width pSD patch from y = 0.16 to 0.70, and its N+ tie (0.40 by 0.33 um) sits in a closed hole of the pSD band (0.56 by 0.46 um, pSD.l). The hole keeps every pSD edge of the tap away from the row boundary, where a flipped neighbour row could otherwise meet it corner to corner, and the patch stays 0.32 um from the mirrored patch of a tap in the row below.

OpenROAD's tapcell (26Q2, as installed here) rounds its pitch down to whole tap widths. The first and last rows get a tap every 1.44 × floor(d / 1.44) um and the rows between every 1.44 × floor(2d / 1.44) um. In those rows an R0 row starts at half that pitch, rounded down to a site, and an MX row at the whole pitch, so the tie columns of two neighbouring rows alternate. tap_1 is also tapcell's endcap, so it stands at both ends of every row.

A device between two tie columns lies u across from one tie and g - u from the next, where g is the widest gap between the facing edges of two tie columns of neighbouring rows. When the next tie stands in the neighbouring row, the farthest device is where both ties are equally far. The vertical offsets are taken from the highest NMOS (y = 1.58, pSD.j) and the lowest PMOS (y = 2.20, NW.c) that the well edge allows.

| well | to the tie of its own row | to the tie of the row beside it |
|---|---|---|
| substrate | 0.92 um | 1.91 um (the row sharing VSS) |
| NWell | 0.34 um | 1.65 um (the row sharing the NWell) |

The template takes the largest site multiple d whose worst case stays within the 20 um of LU.a and LU.b, which is d = 39.84 um. As oscvsl/template.py computes them on commit fd61c0c, its pitches are 38.88 um and 79.20 um, the widest column step is 39.84 um, and the worst case is 19.78 um. At the next site up, 40.32 um, it would be 20.02 um.

tests/test_taps.py checks this without the template's formula. It runs OpenROAD's tapcell on empty floorplans of seven and eight rows, 3.6 to 4.3 tap distances long, and places a cell at every free site of every row, both unflipped and flipped in x. Each diffusion is sampled on a 10 nm by 50 nm grid, and its distance to the nearest tie of its own well is measured. An NWell tie serves only the NWell that it stands in. The figures below, for the seven-row floorplan, were printed by `python tests/test_taps.py` on commit fd61c0c.

| diffusion and well | d = 39.84 um | d = 40.32 um |
|---|---|---|
| template envelope, substrate | 19.77 um | 20.01 um |
| template envelope, NWell | 19.75 um | 19.99 um |
| fa_cvsl_1, substrate | 19.73 um | 19.97 um |
| fa_cvsl_1, NWell | 19.73 um | 19.97 um |

The envelope fails at the next site up, as the template predicts. The fa_cvsl_1 rows are of its first drawing, whose NMOS stopped at y = 0.83; it would still pass there. The test runs on the cell as built, in every CI run. The placed database and the routed GDS of a block are not checked yet. That test and the project's LU.a check come with the routed block.

## Layout generation

Each cell module lists its devices as strips of the kit's single-finger sg13_lv_nmos and sg13_lv_pmos PCells from SG13_dev. Neighbours in a strip share a diffusion at the contacted pitch of 0.51 um, so a strip follows an Euler path of the transistor network. The generator keeps the PCells' Activ, GatPoly and Cont and draws its own Metal1 over the contacts.

inv_1 is wired by the router in oscvsl/layout.py: a maze router on a 0.085 by 0.07 um grid over Metal1 to Metal3 whose spacing, via and minimum-area rules come from the kit's rule values. Nets that come too close are ripped up and routed again with the shared places made dearer each round (negotiated congestion), until no two nets conflict. Every piece of a pin's net on Metal1 is drawn as pin and labelled, so that Metal2 which joins the pieces belongs to the pin in the LEF.

fa_cvsl_1 is wired by a second router, in oscvsl/grid.py, on the block router's grid. Its NMOS stand in one row, the carry tree and then the sum tree, each along the Euler path with the least overlap of horizontal nets, and the two cross-coupled PMOS pairs stand beyond the two ends of that row, where no tree net has to pass under them. A gap between the two trees (GAP in the cell module, 3.36 um) gives the wiring room where the trees meet; the sizing sweep finds it (doc/sizing.md).

- Every gate is a GatPoly terminal that may run up or down its own column (keeping Gat.d from the other row's diffusion) to a contact that the router places anywhere on it (Cnt.e from its own).
- Metal1 runs in any direction, Metal2 only on the vertical tracks and Metal3 only on the four middle tracks, with the landings of each cut sized as the kit's Via1_XY and Via2.
- Before wiring, each NMOS strip is shifted until every contact column off the rails lies within a Via1's reach of a vertical track, so that a diffusion column can leave through Metal2 between the gate columns around it.
- The nets are wired by negotiated congestion. Then every pin takes two track crossings, inside its net's Metal1 where that works and otherwise past the other nets and the landings other pins hold, and each crossing's Via1 pads, Metal2 landing and way out are held free. Where a pin has lost a crossing to a later net, it takes another and the nets in conflict are wired again, for up to three rounds. A net still in conflict moves to the front of the order and the wiring starts again, up to three attempts.

Both routers are deterministic.

## Areas

From `signoff run signoff/oscvsl.toml` in clean-clone CI runs (figures CELL.area_um2 of report.json): inv_1, tap_1 and fill_1 from the run of doc/ci_time.md (commit c91ee70), fa_cvsl_1 from the run of de74c96. The kit cells are taken from the kit's LEF at 3.78 um height.

| cell | oscvsl | kit counterpart |
|---|---|---|
| inv_1 | 4.84 um2 (3 sites) | sg13g2_inv_1, 5.44 um2 |
| tap_1 | 4.84 um2 (3 sites) | none in the kit |
| fill_1 | 1.61 um2 (1 site) | sg13g2_fill_1, 1.81 um2 |
| fa_cvsl_1 | 56.45 um2 (35 sites) | kit-cell full adder of two sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_inv_1, 45.36 um2 |

fa_cvsl_1 misses the goal of 27 um2 and is larger than the kit-cell adder. Its 18 NMOS stand in one row at the contacted pitch, which alone takes 10.2 um of width; the gap of 3.36 um that the grid router needs between the trees at NMOS 1.0 um and the PMOS pairs beyond the row ends take the rest (doc/sizing.md). The miss is listed in signoff/pending.
