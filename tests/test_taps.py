import functools
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import template as tp  # noqa: E402
from oscvsl.layout import LAYERS  # noqa: E402

GDS = ROOT / "build" / "gds"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CORE = (4800, 3360)               # core origin of the test floorplans, nm
STEP_X, STEP_Y = 10, 50           # sampling grid, nm
SITE = 480
HEIGHT = 3360

# rows, core length in tap distances
# An edge row's denser taps still serve a row two rows away, so a middle row
# shows the pattern's own worst case only three rows from either edge row.
FLOORPLANS = {"seven rows": (7, 4.3), "eight rows": (8, 3.6)}


def built(cell):
    path = GDS / f"{cell}.gds"
    if not path.exists():
        subprocess.run([sys.executable, "-m", "oscvsl.build", cell], cwd=ROOT, check=True)
    return path


# TAPCELL
@functools.lru_cache(maxsize=None)
def tapcell(distance, rows, lengths, tmp_dir):
    """Rows and taps that OpenROAD's tapcell writes on an empty floorplan, in nm from the core origin."""
    length = SITE * round(lengths * distance * 1000 / SITE)
    tmp = Path(tmp_dir)
    (tmp / "empty.v").write_text("module taps ();\nendmodule\n")
    script = tmp / "taps.tcl"
    script.write_text(f"""\
read_lef {TECH_LEF}
read_lef {ROOT / 'lef' / 'site.lef'}
read_lef {ROOT / 'lef' / 'tap_1.lef'}
read_verilog {tmp / 'empty.v'}
link_design taps
initialize_floorplan -site {tp.SITE_NAME} \\
    -die_area {{0 0 {(length + 2 * CORE[0]) / 1000} {(rows * HEIGHT + 2 * CORE[1]) / 1000}}} \\
    -core_area {{{CORE[0] / 1000} {CORE[1] / 1000} {(CORE[0] + length) / 1000} {(CORE[1] + rows * HEIGHT) / 1000}}}
tapcell -distance {distance} -tapcell_master tap_1 -endcap_master tap_1
foreach row [[ord::get_db_block] getRows] {{
    set box [$row getBBox]
    puts "ROW [$box xMin] [$box yMin] [$box xMax] [$row getOrient]"
}}
foreach inst [[ord::get_db_block] getInsts] {{
    set box [$inst getBBox]
    puts "TAP [[$inst getMaster] getName] [$box xMin] [$box yMin] [$inst getOrient]"
}}
""")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    row_lines = re.findall(r"^ROW (\d+) (\d+) (\d+) (\S+)$", result.stdout, re.M)
    tap_lines = re.findall(r"^TAP (\S+) (\d+) (\d+) (\S+)$", result.stdout, re.M)
    assert len(row_lines) == rows, result.stdout
    assert tap_lines and all(master == "tap_1" for master, *_ in tap_lines), result.stdout
    row_list = [(int(x0) - CORE[0], int(y) - CORE[1], int(x1) - CORE[0], orient) for x0, y, x1, orient in row_lines]
    taps = [(int(x) - CORE[0], int(y) - CORE[1], orient) for _, x, y, orient in tap_lines]
    return sorted(row_list, key=lambda row: row[1]), taps


# GEOMETRY
def layer(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def read_cell(name):
    layout = db.Layout()
    layout.read(str(built(name)))
    cell = layout.cell(name)
    active, implant, well = (layer(layout, cell, n) for n in ("Activ", "pSD", "NWell"))
    boundary = layer(layout, cell, "prBoundary").bbox()
    return {"p_in_well": active & implant & well, "n_in_substrate": active - implant - well,
            "n_in_well": (active & well) - implant, "p_in_substrate": (active & implant) - well,
            "well": well, "width": boundary.width()}


def placed(region, x, y, orient, width):
    transforms = {"R0": db.Trans(db.Trans.R0, x, y), "MX": db.Trans(db.Trans.M0, x, y + HEIGHT),
                  "MY": db.Trans(db.Trans.M90, x + width, y), "R180": db.Trans(db.Trans.R180, x + width, y + HEIGHT)}
    return region.transformed(transforms[orient])


def envelope(width):
    """Diffusion that the template allows anywhere in a cell of this width."""
    nm = lambda value: round(value * 1000)  # noqa: E731
    n_margin, p_margin = nm(tp.NMOS_SIDE_MARGIN), nm(tp.PMOS_SIDE_MARGIN)
    return {"n_in_substrate": db.Region(db.Box(n_margin, nm(tp.NMOS_ACTIVE_BOTTOM), width - n_margin,
                                               nm(tp.NMOS_ACTIVE_TOP))),
            "p_in_well": db.Region(db.Box(p_margin, nm(tp.PMOS_ACTIVE_BOTTOM), width - p_margin,
                                          nm(tp.PMOS_ACTIVE_TOP)))}


def filled_rows(rows, taps, cell):
    """Diffusion of the cell placed at every free site of every row, and the ties and wells of the taps."""
    tap = read_cell("tap_1")
    ties = {"substrate": db.Region(), "nwell": db.Region()}
    wells = db.Region()
    occupied = db.Region()
    for x, y, orient in taps:
        ties["substrate"] += placed(tap["p_in_substrate"], x, y, orient, tap["width"])
        ties["nwell"] += placed(tap["n_in_well"], x, y, orient, tap["width"])
        occupied.insert(db.Box(x, y, x + tap["width"], y + HEIGHT))
    diffusion = {"substrate": db.Region(), "nwell": db.Region()}
    for x0, y, x1, orient in rows:
        wells += placed(db.Region(db.Box(0, tap["well"].bbox().bottom, x1 - x0, HEIGHT)), x0, y, orient, x1 - x0)
        for span in (db.Region(db.Box(x0, y, x1, y + HEIGHT)) - occupied).each():
            left, right = span.bbox().left, span.bbox().right
            for x in range(left, right - cell["width"] + 1, SITE):
                for flip in ("R0", "MY") if orient == "R0" else ("MX", "R180"):
                    diffusion["substrate"] += placed(cell["n_in_substrate"], x, y, flip, cell["width"])
                    diffusion["nwell"] += placed(cell["p_in_well"], x, y, flip, cell["width"])
    return diffusion, ties, wells.merged()


def grid(region):
    points = []
    for box in region.merged().decompose_trapezoids_to_region().each():
        b = box.bbox()
        xs = np.linspace(b.left, b.right, max(2, int(np.ceil(b.width() / STEP_X)) + 1))
        ys = np.linspace(b.bottom, b.top, max(2, int(np.ceil(b.height() / STEP_Y)) + 1))
        x, y = np.meshgrid(xs, ys)
        points.append(np.stack([x.ravel(), y.ravel()], axis=1))
    return np.concatenate(points) if points else np.empty((0, 2))


def farthest(points, ties):
    """Largest distance from a point to its nearest tie box, and that point, in um."""
    boxes = np.array([[b.left, b.bottom, b.right, b.top] for b in (p.bbox() for p in ties.each())], float)
    assert len(points) and len(boxes), "nothing to measure"
    best, where = -1.0, None
    for chunk in np.array_split(points, max(1, len(points) // 20000)):
        dx = np.maximum(np.maximum(boxes[None, :, 0] - chunk[:, None, 0], chunk[:, None, 0] - boxes[None, :, 2]), 0)
        dy = np.maximum(np.maximum(boxes[None, :, 1] - chunk[:, None, 1], chunk[:, None, 1] - boxes[None, :, 3]), 0)
        nearest = np.hypot(dx, dy).min(axis=1)
        k = int(nearest.argmax())
        if nearest[k] > best:
            best, where = float(nearest[k]), tuple(chunk[k] / 1000)
    return best / 1000, where


def worst_distances(distance, floorplan, cell_name, tmp_dir):
    rows, taps = tapcell(distance, *FLOORPLANS[floorplan], tmp_dir)
    cell = read_cell(cell_name) if cell_name != "envelope" else {"width": 22 * SITE, **envelope(22 * SITE)}
    diffusion, ties, wells = filled_rows(rows, taps, cell)
    found = {"substrate": farthest(grid(diffusion["substrate"]), ties["substrate"])}
    # an NWell tie serves only the NWell it stands in
    nwell = (0.0, None)
    for band in wells.each():
        inside = db.Region(band)
        result = farthest(grid(diffusion["nwell"] & inside), ties["nwell"] & inside)
        nwell = max(nwell, result, key=lambda item: item[0])
    found["nwell"] = nwell
    return found


@pytest.fixture(scope="module")
def tmp_dir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("taps"))


# TAPCELL PATTERN
@pytest.mark.parametrize("distance", [tp.TAP_DISTANCE, tp.TAP_DISTANCE + tp.SITE_WIDTH, 36.96])
def test_template_pitches_are_tapcells(distance, tmp_dir):
    rows, taps = tapcell(distance, *FLOORPLANS["seven rows"], tmp_dir)
    edge, middle = (round(pitch * 1000) for pitch in tp.tapcell_pitches(distance))
    for index, (x0, y, x1, orient) in enumerate(rows):
        columns = sorted(x for x, ty, _ in taps if ty == y and x0 < x < x1 - 1440)
        steps = set(np.diff(columns))
        assert steps == {edge if index in (0, len(rows) - 1) else middle}, (index, columns)
    widest = 0
    for lower, upper in zip(rows, rows[1:]):
        columns = sorted({x for x, ty, _ in taps if ty in (lower[1], upper[1])})
        widest = max(widest, max(np.diff(columns)))
    assert widest == round(tp.tie_column_gap(distance) * 1000)


# LATCH-UP DISTANCE
@pytest.mark.parametrize("diffusion", ["envelope", "fa_cvsl_1"])
@pytest.mark.parametrize("floorplan", FLOORPLANS)
def test_diffusion_meets_latchup(floorplan, diffusion, tmp_dir):
    found = worst_distances(tp.TAP_DISTANCE, floorplan, diffusion, tmp_dir)
    for well, (worst, where) in found.items():
        assert worst <= tp.LATCHUP_UM, (well, worst, where)


def test_next_site_up_breaks_latchup(tmp_dir):
    found = worst_distances(tp.TAP_DISTANCE + tp.SITE_WIDTH, "seven rows", "envelope", tmp_dir)
    assert max(worst for worst, _ in found.values()) > tp.LATCHUP_UM, found


def test_template_worst_matches_sampled(tmp_dir):
    sampled = worst_distances(tp.TAP_DISTANCE, "seven rows", "envelope", tmp_dir)
    offsets = tp.tie_offsets()
    for well, (worst, where) in sampled.items():
        derived = tp.worst_tie_distance(tp.TAP_DISTANCE, {well: offsets[well]})
        assert derived - 0.05 <= worst <= derived + 0.005, (well, worst, derived, where)


# TEMPLATE DERIVATION
def test_tapcell_distance_is_largest_within_limit():
    offsets = tp.tie_offsets()
    distance = tp.tapcell_distance(offsets)
    worst = tp.worst_tie_distance(distance, offsets)
    assert worst <= tp.LATCHUP_UM < tp.worst_tie_distance(distance + tp.SITE_WIDTH, offsets)
    assert tp.tapcell_distance(offsets, limit=worst - 0.001) < distance


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worse_well_decides(order):
    pairs = {"low": (0.3, 1.6), "high": (0.9, 4.0)}
    both = tp.worst_tie_distance(tp.TAP_DISTANCE, {name: pairs[name] for name in order})
    assert both == tp.worst_tie_distance(tp.TAP_DISTANCE, {"high": pairs["high"]})
    assert both > tp.worst_tie_distance(tp.TAP_DISTANCE, {"low": pairs["low"]})


@pytest.mark.parametrize("distance, offsets", [
    (0.0, {"substrate": (0.9, 1.9)}),
    (tp.TAP_DISTANCE, {"substrate": (-0.1, 1.9)}),
    (tp.TAP_DISTANCE, {"substrate": (2.0, 1.9)}),
])
def test_bad_tap_inputs_fail(distance, offsets):
    with pytest.raises(ValueError):
        tp.worst_tie_distance(distance, offsets)


if __name__ == "__main__":
    import tempfile
    with tempfile.TemporaryDirectory() as scratch:
        print("| diffusion | well | " + " | ".join(f"d = {d:.2f} um" for d in (tp.TAP_DISTANCE,
                                                                          tp.TAP_DISTANCE + tp.SITE_WIDTH)) + " |")
        for name in ("envelope", "fa_cvsl_1"):
            found = [worst_distances(d, "seven rows", name, scratch)
                     for d in (tp.TAP_DISTANCE, tp.TAP_DISTANCE + tp.SITE_WIDTH)]
            for well in ("substrate", "nwell"):
                print(f"| {name} | {well} | " + " | ".join(f"{f[well][0]:.2f} um" for f in found) + " |")
