import math
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import taps  # noqa: E402
from oscvsl import template as tp  # noqa: E402
from oscvsl.layout import LAYERS  # noqa: E402

pytestmark = pytest.mark.block

KIT_DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
STEP = 0.04                       # sampling step along a row, um
SAMPLES_Y = 5                     # samples over the height of a P+ Activ
HEIGHT = round(tp.HEIGHT * 1000)
WIDTH = round(tp.TAP_WIDTH * 1000)


# FLOORPLANS
@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("block_taps")


@pytest.fixture(scope="module")
def clean(work):
    assert taps.main(["floorplan", "--out", str(work / "clean")]) == 0
    paths = {suffix: work / "clean" / f"{taps.DESIGN}.{suffix}" for suffix in ("def", "odb", "gds")}
    return {**paths, "placement": taps.read_placement(paths["odb"])}


def interior_column(placement):
    """x of the interior taps that stand in the most rows, the one nearest the middle of the rows."""
    ends = {row[0] for row in placement.rows} | {row[2] - WIDTH for row in placement.rows}
    columns = [x for x, _, _ in placement.taps if x not in ends]
    middle = (placement.rows[0][0] + placement.rows[0][2]) / 2
    return max(set(columns), key=lambda x: (columns.count(x), -abs(x + WIDTH / 2 - middle)))


@pytest.fixture(scope="module")
def removed(clean, work):
    """Copy of the floorplan's database and GDS without the taps of one interior column."""
    folder = work / "removed"
    folder.mkdir()
    x = interior_column(clean["placement"])
    taps.openroad(f"""\
read_db {{{clean['odb']}}}
foreach inst [[ord::get_db_block] getInsts] {{
    if {{[[$inst getMaster] getName] eq "tap_1" && [[$inst getBBox] xMin] == {x}}} {{
        odb::dbInst_destroy $inst
    }}
}}
write_db {{{folder / 'taps.odb'}}}
""", folder, "remove")
    layout = db.Layout()
    layout.read(str(clean["gds"]))
    top = layout.cell(taps.DESIGN)
    doomed = [inst for inst in top.each_inst() if inst.cell.name == "tap_1" and inst.bbox().left == x]
    for inst in doomed:
        inst.delete()
    layout.write(str(folder / "taps.gds"))
    placement = taps.read_placement(folder / "taps.odb")
    assert len(placement.taps) == len(clean["placement"].taps) - len(doomed) > 0
    return {"odb": folder / "taps.odb", "gds": folder / "taps.gds", "placement": placement, "x": x}


def band(y, orient, low, high):
    """Heights low to high of a cell, in the row at y with its orientation, in nm."""
    return (y + low, y + high) if orient == "R0" else (y + HEIGHT - high, y + HEIGHT - low)


def with_envelope(gds, placement, path):
    """The GDS with P+ Activ in NWell wherever the template lets a cell draw it, on every site no tap takes.

    tap_1 and fill_1 draw no P+ Activ in NWell, so LU.a has nothing to flag on
    the bare floorplan.  The NWell is drawn as well, because a removed tap
    leaves its sites without one.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(taps.DESIGN)
    nm = lambda value: round(value * 1000)  # noqa: E731
    margin = nm(tp.PMOS_SIDE_MARGIN)
    for row, row_taps in taps.row_taps(placement).items():
        _, y, _, orient = row
        active = band(y, orient, nm(tp.PMOS_ACTIVE_BOTTOM), nm(tp.PMOS_ACTIVE_TOP))
        well = band(y, orient, nm(tp.NWELL_EDGE), HEIGHT)
        for start, end in taps.free_spans(row, row_taps, WIDTH):
            diffusion = db.Box(start + margin, active[0], end - margin, active[1])
            top.shapes(layout.layer(*LAYERS["Activ"])).insert(diffusion)
            top.shapes(layout.layer(*LAYERS["pSD"])).insert(diffusion)
            top.shapes(layout.layer(*LAYERS["NWell"])).insert(db.Box(start, well[0], end, well[1]))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def envelope(clean, removed, work):
    return {name: with_envelope(case["gds"], case["placement"], work / f"{name}_envelope.gds")
            for name, case in (("clean", clean), ("removed", removed))}


@pytest.fixture(scope="module")
def lu_a(clean, removed, envelope, work):
    """LU.a markers of the bare and filled floorplans, each run once."""
    cases = {"clean": clean["gds"], "removed": removed["gds"], "clean envelope": envelope["clean"],
             "removed envelope": envelope["removed"]}
    return {name: taps.lu_a(gds, taps.DESIGN, work / f"{name.replace(' ', '_')}.lyrdb") for name, gds in cases.items()}


def nwell_worst(placement):
    return taps.worst([found for found in taps.tap_distances(placement) if found[1] == "nwell"])


# CLEAN AND REMOVED FLOORPLANS
def test_floorplan_holds_taps_and_fill_only(clean):
    text = clean["def"].read_text()
    masters = {line.split()[2] for line in text.split("COMPONENTS")[1].splitlines() if line.strip().startswith("- ")}
    assert masters == {"tap_1", "fill_1"}
    rows = clean["placement"].rows
    assert len(rows) == 4
    assert all(x1 - x0 >= 3 * tp.TAP_DISTANCE * 1000 for x0, _, x1, _ in rows)


def test_def_reads_as_odb(clean):
    from_def, from_odb = taps.read_placement(clean["def"]), clean["placement"]
    assert (from_def.block, from_def.dbu) == (from_odb.block, from_odb.dbu)
    assert sorted(from_def.rows) == sorted(from_odb.rows) and sorted(from_def.taps) == sorted(from_odb.taps)


def test_clean_floorplan_passes(clean, lu_a):
    distance = taps.worst(taps.tap_distances(clean["placement"]))[0]
    assert distance <= tp.LATCHUP_UM
    # the middle rows hold the staggered pattern that the template derives its worst from
    assert distance == pytest.approx(tp.worst_tie_distance(tp.TAP_DISTANCE, tp.tie_offsets()), abs=0.001)
    assert lu_a["clean"] == [] and lu_a["clean envelope"] == []


def test_removed_column_fails_tap_distance(removed):
    assert taps.worst(taps.tap_distances(removed["placement"]))[0] > tp.LATCHUP_UM


def test_removed_column_fails_lu_a(lu_a):
    assert len(lu_a["removed envelope"]) > 0


@pytest.mark.xfail(strict=True, reason="tap_1 and fill_1 draw no P+ Activ in NWell, so LU.a has nothing to flag "
                                       "on the bare floorplan")
def test_removed_column_fails_lu_a_bare(lu_a):
    assert len(lu_a["removed"]) > 0


# SECOND METHOD
def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def sampled(gds):
    """P+ Activ boxes in NWell, with samples along x and the straight distance from each to the nearest NWell tie
    of its own NWell, the largest over the box's height."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(taps.DESIGN)
    active, implant, well = (region(layout, cell, name) for name in ("Activ", "pSD", "NWell"))
    ties = (active - implant) & well
    found = []
    for band in well.each():
        inside = db.Region(band)
        boxes = np.array([[b.left, b.bottom, b.right, b.top] for b in (p.bbox() for p in (ties & inside).each())],
                         float).reshape(-1, 4) / 1000
        for polygon in (active & implant & inside).each():
            box = polygon.bbox()
            xs = np.arange(box.left / 1000, box.right / 1000 + 1e-9, STEP)
            ys = np.linspace(box.bottom / 1000, box.top / 1000, SAMPLES_Y)
            x, y = (grid.ravel()[:, None] for grid in np.meshgrid(xs, ys, indexing="ij"))
            dx = np.maximum(np.maximum(boxes[None, :, 0] - x, x - boxes[None, :, 2]), 0)
            dy = np.maximum(np.maximum(boxes[None, :, 1] - y, y - boxes[None, :, 3]), 0)
            distance = np.hypot(dx, dy).min(axis=1, initial=np.inf).reshape(len(xs), SAMPLES_Y).max(axis=1)
            found.append((box, xs, distance))
    return found


def marker_region(markers):
    found = db.Region()
    for polygon in markers:
        found.insert(polygon.to_itype(0.001))
    return found


def covered(flagged, box, xs):
    """Samples of a P+ box that an LU.a marker covers at some height."""
    hit = np.zeros(len(xs), bool)
    for piece in (flagged & db.Region(box)).each():
        b = piece.bbox()
        hit |= (xs >= b.left / 1000 - 1e-6) & (xs <= b.right / 1000 + 1e-6)
    return hit


def within_site(inner, outer):
    """Every sample of inner lies within one site of a sample of outer."""
    reach = int(round(tp.SITE_WIDTH / STEP))
    grown = np.zeros_like(outer)
    for k in np.flatnonzero(outer):
        grown[max(0, k - reach):k + reach + 1] = True
    return bool(np.all(grown[inner]))


def test_lu_a_flags_where_sampled_distance_exceeds_limit(envelope, lu_a, removed):
    flagged = marker_region(lu_a["removed envelope"])
    samples = sampled(envelope["removed"])
    for box, xs, distance in samples:
        far = distance > tp.LATCHUP_UM
        hit = covered(flagged, box, xs)
        assert within_site(far, hit) and within_site(hit, far), (box, xs[far], xs[hit])
    assert any((distance > tp.LATCHUP_UM).any() for _, _, distance in samples)

    # the tap-distance test's farthest NWell point lies where LU.a flags
    distance, _, y, x = nwell_worst(removed["placement"])
    boxes = [(box, xs) for box, xs, _ in samples
             if y * 1000 <= box.bottom and box.top <= y * 1000 + HEIGHT and box.left <= x * 1000 <= box.right]
    assert distance > tp.LATCHUP_UM and len(boxes) == 1
    box, xs = boxes[0]
    assert covered(flagged, box, xs)[np.abs(xs - x) <= tp.SITE_WIDTH].any(), (x, box)


def test_sampled_worst_matches_tap_distance(envelope, removed):
    distance = nwell_worst(removed["placement"])[0]
    farthest_sample = max(d.max() for _, _, d in sampled(envelope["removed"]))
    assert abs(farthest_sample - distance) <= tp.SITE_WIDTH, (farthest_sample, distance)


def test_kit_deck_matches_lu_a(envelope, lu_a, work):
    report = work / "maximal.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(KIT_DECK), "-rd", f"input={envelope['removed']}",
                             "-rd", f"topcell={taps.DESIGN}", "-rd", f"report={report}", "-rd", "threads=1",
                             "-rd", f"log={work / 'maximal.log'}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    kit = marker_region(taps.lu_a_markers(report, taps.DESIGN))
    ours = marker_region(lu_a["removed envelope"])
    assert not kit.is_empty()
    assert (kit ^ ours).is_empty()


# LIMITS
def one_row(spacing):
    """A row of two taps whose tie columns stand spacing nm apart, edge to edge."""
    x = spacing + round((tp.TIE_X[1] - tp.TIE_X[0]) * 1000)
    return taps.Placement("row", 1000, [(0, 0, x + WIDTH, "R0")], [(0, 0, "R0"), (x, 0, "R0")])


def test_tap_distance_just_past_limit():
    own = max(own for own, _ in tp.tie_offsets().values())
    spacing = 2 * math.sqrt((tp.LATCHUP_UM * 1000) ** 2 - (own * 1000) ** 2)
    inside = taps.worst(taps.tap_distances(one_row(math.floor(spacing))))[0]
    past = taps.worst(taps.tap_distances(one_row(math.ceil(spacing))))[0]
    assert tp.LATCHUP_UM - 0.001 < inside <= tp.LATCHUP_UM < past < tp.LATCHUP_UM + 0.001
    assert taps.verdict(inside, 0) == [] and taps.verdict(past, 0)


def island(top, y, tie_contact, reach):
    """An NWell with one N+ tie and a P+ Activ whose far edge lies reach um right of the tie, in um."""
    nm = lambda value: round(value * 1000)  # noqa: E731
    layout = top.layout()
    layer = {name: layout.layer(*LAYERS[name]) for name in ("Activ", "Cont", "pSD", "NWell")}
    top.shapes(layer["NWell"]).insert(db.Box(nm(-2), nm(y - 1), nm(reach + 3), nm(y + 2)))
    top.shapes(layer["Activ"]).insert(db.Box(0, nm(y), nm(0.4), nm(y + 0.33)))
    if tie_contact:
        top.shapes(layer["Cont"]).insert(db.Box(nm(0.12), nm(y + 0.085), nm(0.28), nm(y + 0.245)))
    diffusion = db.Box(nm(reach - 2 + 0.4), nm(y), nm(reach + 0.4), nm(y + 0.33))
    top.shapes(layer["Activ"]).insert(diffusion)
    top.shapes(layer["pSD"]).insert(diffusion.enlarged(nm(0.2), nm(0.2)))


def test_lu_a_just_past_limit(work):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("limits")
    island(top, 0, True, tp.LATCHUP_UM - 0.01)          # just inside
    island(top, 10, True, tp.LATCHUP_UM + 0.01)         # just past
    island(top, 20, False, 5.0)                         # a tie without a contact serves nothing
    layout.write(str(work / "limits.gds"))
    markers = taps.lu_a(work / "limits.gds", "limits", work / "limits.lyrdb")
    boxes = sorted((b.bottom, b.width()) for b in (p.bbox() for p in markers))
    assert [round(bottom) for bottom, _ in boxes] == [10, 20]
    assert [width for _, width in boxes] == [pytest.approx(0.01, abs=0.0005), pytest.approx(2.0, abs=0.0005)]


# WORST OF SEVERAL
def two_rows(shared, order):
    """Two rows that share one well, where only the upper row has a middle tap."""
    length = 60000
    lower, upper = ("R0", "MX") if shared == "nwell" else ("MX", "R0")
    rows = [(0, 0, length, lower), (0, HEIGHT, length, upper)]
    flips = {orient: taps.FLIPS[orient][0] for orient in ("R0", "MX")}
    tap_list = [(0, 0, flips[lower]), (length - WIDTH, 0, flips[lower]), (0, HEIGHT, flips[upper]),
                (length // 2, HEIGHT, flips[upper]), (length - WIDTH, HEIGHT, flips[upper])]
    if order == "reversed":
        rows, tap_list = rows[::-1], tap_list[::-1]
    return taps.Placement("rows", 1000, rows, tap_list)


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("shared, unshared", [("nwell", "substrate"), ("substrate", "nwell")])
def test_unshared_well_decides(shared, unshared, order):
    found = taps.tap_distances(two_rows(shared, order))
    distance, well, y, _ = taps.worst(found)
    assert (well, y) == (unshared, 0)
    assert distance == max(d for d, *_ in found) > max(d for d, w, *_ in found if w == shared)
    own = tp.tie_offsets()[unshared][0]
    gap = 60000 - WIDTH - round((tp.TIE_X[1] - tp.TIE_X[0]) * 1000)
    assert distance == pytest.approx(math.hypot(gap / 2000, own), abs=1e-6)


@pytest.mark.parametrize("distance, markers, passes", [
    (tp.LATCHUP_UM, 0, True), (tp.LATCHUP_UM + 0.001, 0, False), (tp.LATCHUP_UM, 1, False),
    (tp.LATCHUP_UM + 0.001, 2, False), (math.inf, 0, False), (math.nan, 0, False)])
def test_verdict(distance, markers, passes):
    assert (taps.verdict(distance, markers) == []) == passes


# COMMAND
def test_command_passes_clean(clean, work, capsys):
    assert taps.main(["check", "--placed", str(clean["odb"]), "--gds", str(clean["gds"]), "--top", taps.DESIGN,
                      "--report", str(work / "command_clean.lyrdb")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("tap_distance_um = ") and float(printed[0].split("=")[1]) <= tp.LATCHUP_UM
    assert printed[1] == "lu_a_markers = 0"


def test_command_fails_removed(removed, work, capsys):
    with pytest.raises(SystemExit) as stopped:
        taps.main(["check", "--placed", str(removed["odb"]), "--gds", str(removed["gds"]), "--top", taps.DESIGN,
                   "--report", str(work / "command_removed.lyrdb")])
    assert stopped.value.code == 1
    printed = capsys.readouterr().out.splitlines()
    assert float(printed[0].split("=")[1]) > tp.LATCHUP_UM


# MISSING AND GARBLED INPUTS
@pytest.mark.parametrize("name, content", [("missing.odb", None), ("garbled.odb", random.Random(1).randbytes(4096)),
                                           ("garbled.def", b"garbage\n"), ("empty.def", b""),
                                           ("placement.txt", b"ROW\n")])
def test_bad_database_fails(work, name, content):
    path = work / name
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(taps.TapError):
        taps.read_placement(path)


@pytest.mark.parametrize("output", [
    "BLOCK t 1000\nROW r 0 0 48000 R0\nEND 1 0\n",
    "BLOCK t 1000\nROW r 0 0 48000 3360 R0\n",
    "BLOCK t 1000\nROW r 0 0 48000 3780 R0\nEND 1 0\n",
    "BLOCK t 1000\nROW r 0 0 48000 3360 R90\nEND 1 0\n",
    "BLOCK t 1000\nROW r 0 0 48000 3360 R0\nINST t0 tap_1 0 0 1440 3360\nEND 1 1\n",
    "BLOCK t 1000\nROW r 0 0 48000 3360 R0\nINST t0 tap_1 0 0 960 3360 R0\nEND 1 1\n",
    "BLOCK t 1000\nROW r 0 0 48000 3360 R0\nEND 1 1\n",
    "BLOCK t 1000\nEND 0 0\n",
    "",
])
def test_garbled_placement_fails(output):
    with pytest.raises(taps.TapError):
        taps.parse_placement(output)


@pytest.mark.parametrize("tap", [(0, 3360, "R0"), (47000, 0, "R0"), (0, 0, "MX")])
def test_tap_outside_its_rows_fails(tap):
    placement = taps.parse_placement("BLOCK t 1000\nROW r 0 0 48000 3360 R0\nEND 1 0\n")
    with pytest.raises(taps.TapError):
        taps.tap_distances(placement._replace(taps=[tap]))


def test_row_without_ties_fails():
    placement = taps.Placement("t", 1000, [(0, 0, 48000, "R0")], [])
    distance = taps.worst(taps.tap_distances(placement))[0]
    assert distance == math.inf and taps.verdict(distance, 0)


@pytest.mark.parametrize("case", ["missing", "garbled", "nSD drawn", "other top cell"])
def test_bad_gds_fails(work, clean, case):
    gds, top = work / f"{case.replace(' ', '_')}.gds", taps.DESIGN
    if case == "garbled":
        gds.write_bytes(b"not a layout\n")
    elif case == "nSD drawn":
        layout = db.Layout()
        layout.read(str(clean["gds"]))
        layout.cell(taps.DESIGN).shapes(layout.layer(7, 0)).insert(db.Box(0, 0, 1000, 1000))
        layout.write(str(gds))
    elif case == "other top cell":
        gds, top = clean["gds"], "add8"
    with pytest.raises(taps.TapError):
        taps.lu_a(gds, top, work / "bad.lyrdb")


def test_bad_report_fails(work):
    (work / "garbled.lyrdb").write_text("<report-database><categories>")
    other = rdb.ReportDatabase("other")
    other.top_cell_name = taps.DESIGN
    other.create_category("LU.b")
    other.save(str(work / "other.lyrdb"))
    named = rdb.ReportDatabase("named")
    named.top_cell_name = "add8"
    named.create_category("LU.a")
    named.save(str(work / "named.lyrdb"))
    for report in ("missing.lyrdb", "garbled.lyrdb", "other.lyrdb", "named.lyrdb"):
        with pytest.raises(taps.TapError):
            taps.lu_a_markers(work / report, taps.DESIGN)
