"""Tap distance of a placed block and the kit's LU.a rule on its GDS, and a tap floorplan to run both on."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

import klayout.rdb as rdb
import numpy as np

from oscvsl import template as tp
from oscvsl.routecheck import ROW_CELLS, RouteCheckError, merge_gds

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "taps"
PLATFORM = ROOT / "platform" / "oscvsl"
LU_A_SCRIPT = ROOT / "scripts" / "lu_a.drc"
DESIGN = "taps"
OPENROAD_SECONDS = 300
KLAYOUT_SECONDS = 600

# FLOORPLAN
# A quarter distance past three tap distances keeps the last interior tap of
# the edge rows clear of the row-end tap.
ROWS = 4
ROW_DISTANCES = 3.25
MARGIN = (4.8, 3.36)              # die edge to core, um: ten sites and one row

Placement = namedtuple("Placement", "block dbu rows taps")   # rows (x0, y, x1, orient), taps (x, y, orient)


class TapError(Exception):
    pass


def tech_lef():
    if not os.environ.get("PDK_ROOT"):
        raise TapError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def openroad(script, folder, name, environment=None):
    """Run a Tcl script in OpenROAD on one thread; its output, or an error when it fails."""
    folder = Path(folder).resolve()
    path = folder / f"{name}.tcl"
    path.write_text(script)
    try:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(path)], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=OPENROAD_SECONDS)
    except subprocess.TimeoutExpired:
        raise TapError(f"{name}: OpenROAD took over {OPENROAD_SECONDS} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\[ERROR ", output, re.M):
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise TapError(f"{name}: OpenROAD failed (exit {result.returncode})\n{tail}")
    return result.stdout


# FLOORPLAN
def floorplan(out=OUT):
    """Rows of tap_1 and fill_1 placed by the platform's scripts, written as DEF, odb and merged GDS."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    missing = [str(ROOT / "build" / "gds" / f"{cell}.gds") for cell in ROW_CELLS
               if not (ROOT / "build" / "gds" / f"{cell}.gds").exists()]
    if missing:
        raise TapError(f"{', '.join(missing)}: missing (make gds)")

    sites = math.ceil(round(ROW_DISTANCES * tp.TAP_DISTANCE / tp.SITE_WIDTH, 6))
    core = (MARGIN[0], MARGIN[1], MARGIN[0] + sites * tp.SITE_WIDTH, MARGIN[1] + ROWS * tp.HEIGHT)
    die = (0, 0, core[2] + MARGIN[0], core[3] + MARGIN[1])
    (out / f"{DESIGN}.v").write_text(f"module {DESIGN} ();\nendmodule\n")
    script = f"""\
read_lef {{{tech_lef()}}}
read_lef {{{ROOT / 'lef' / 'site.lef'}}}
read_lef {{{ROOT / 'lef' / 'tap_1.lef'}}}
read_lef {{{ROOT / 'lef' / 'fill_1.lef'}}}
read_verilog {{{out / f'{DESIGN}.v'}}}
link_design {DESIGN}
initialize_floorplan -site {tp.SITE_NAME} -die_area {{{' '.join(f'{v:.2f}' for v in die)}}} \\
    -core_area {{{' '.join(f'{v:.2f}' for v in core)}}}
source {{{PLATFORM / 'make_tracks.tcl'}}}
source {{{PLATFORM / 'tapcell.tcl'}}}
filler_placement fill_1
check_placement
write_def {{{out / f'{DESIGN}.def'}}}
write_db {{{out / f'{DESIGN}.odb'}}}
"""
    environment = dict(os.environ, OSCVSL_TAP_DISTANCE=f"{tp.TAP_DISTANCE:.2f}")
    openroad(script, out, "floorplan", environment)
    try:
        merge_gds(DESIGN, out)
    except RouteCheckError as error:
        raise TapError(str(error)) from None
    return {suffix: out / f"{DESIGN}.{suffix}" for suffix in ("def", "odb", "gds")}


# PLACEMENT
ROW_LINE = re.compile(r"ROW (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)")
INST_LINE = re.compile(r"INST (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)")
FLIPS = {"R0": ("R0", "MY"), "MX": ("MX", "R180")}   # row orientation, cell orientations allowed in it


def read_placement(path):
    """Rows and tap_1 instances of a placed database (.odb, or .def on the project's LEF views)."""
    path = Path(path)
    if not path.is_file():
        raise TapError(f"{path}: no such database")
    if path.suffix == ".odb":
        reading = f"read_db {{{path.resolve()}}}\n"
    elif path.suffix == ".def":
        views = [tech_lef(), ROOT / "lef" / "site.lef"] + sorted(p for p in (ROOT / "lef").glob("*.lef")
                                                                 if p.name != "site.lef")
        reading = "".join(f"read_lef {{{view}}}\n" for view in views) + f"read_def {{{path.resolve()}}}\n"
    else:
        raise TapError(f"{path}: neither .odb nor .def")
    script = reading + """\
set block [ord::get_db_block]
puts "BLOCK [$block getName] [$block getDbUnitsPerMicron]"
foreach row [$block getRows] {
    set box [$row getBBox]
    puts "ROW [$row getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] [$row getOrient]"
}
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    puts "INST [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]\
 [$inst getOrient]"
}
puts "END [llength [$block getRows]] [llength [$block getInsts]]"
"""
    with tempfile.TemporaryDirectory() as folder:
        output = openroad(script, folder, "placement")
    return parse_placement(output, str(path))


def parse_placement(output, name="placement"):
    block = re.findall(r"^BLOCK (\S+) (\d+)$", output, re.M)
    end = re.findall(r"^END (\d+) (\d+)$", output, re.M)
    if len(block) != 1 or len(end) != 1:
        raise TapError(f"{name}: OpenROAD printed no block or no end line")
    dbu = int(block[0][1])
    rows, taps, instances = [], [], 0
    for line in output.splitlines():
        if line.startswith("ROW "):
            found = ROW_LINE.fullmatch(line)
            if not found:
                raise TapError(f"{name}: unparsed line {line!r}")
            _, x0, y0, x1, y1, orient = found.groups()
            if int(y1) - int(y0) != round(tp.HEIGHT * dbu) or orient not in FLIPS:
                raise TapError(f"{name}: row {line!r} is not a {tp.HEIGHT} um row in R0 or MX")
            rows.append((int(x0), int(y0), int(x1), orient))
        elif line.startswith("INST "):
            found = INST_LINE.fullmatch(line)
            if not found:
                raise TapError(f"{name}: unparsed line {line!r}")
            instances += 1
            instance, master, x0, y0, x1, y1, orient = found.groups()
            if master == "tap_1":
                if (int(x1) - int(x0), int(y1) - int(y0)) != (round(tp.TAP_WIDTH * dbu), round(tp.HEIGHT * dbu)):
                    raise TapError(f"{name}: {instance} is not the size of tap_1")
                taps.append((int(x0), int(y0), orient))
    if (len(rows), instances) != tuple(int(n) for n in end[0]):
        raise TapError(f"{name}: {len(rows)} rows and {instances} instances read of {end[0][0]} and {end[0][1]}")
    if not rows:
        raise TapError(f"{name}: no rows")
    return Placement(block[0][0], dbu, rows, taps)


# TAP DISTANCE
# Rows are taken as filled, so that every row's wells run its whole length,
# and every site that no tap takes may hold diffusion of either well.
def row_taps(placement):
    """Taps of each row as (left edge, tie left, tie right) in database units, keyed by row."""
    width = round(tp.TAP_WIDTH * placement.dbu)
    tie = [round(x * placement.dbu) for x in tp.TIE_X]
    found = {row: [] for row in placement.rows}
    for x, y, orient in placement.taps:
        rows = [row for row in placement.rows if row[1] == y and row[0] <= x and x + width <= row[2]]
        if not rows or orient not in FLIPS[rows[0][3]]:
            raise TapError(f"{placement.block}: tap_1 at ({x}, {y}) {orient} stands in no row of its orientation")
        columns = (x + tie[0], x + tie[1]) if orient in ("R0", "MX") else (x + width - tie[1], x + width - tie[0])
        found[rows[0]].append((x, *columns))
    return found


def neighbours(placement, row, well):
    """Rows that share the well of row: its NWell lies at the top of an R0 row, its rail VSS at the bottom."""
    height = round(tp.HEIGHT * placement.dbu)
    upward = (row[3] == "R0") == (well == "nwell")
    y = row[1] + height if upward else row[1] - height
    return [other for other in placement.rows if other[1] == y and other[3] != row[3]]


def free_spans(row, taps, width):
    """Parts of a row that no tap takes."""
    spans = []
    start = row[0]
    for left, *_ in sorted(taps):
        if left > start:
            spans.append((start, left))
        start = max(start, left + width)
    if start < row[2]:
        spans.append((start, row[2]))
    return spans


def farthest(spans, ties):
    """Largest distance from a point of the spans to its nearest tie, and that point.

    ties are (left, right, rise): a tie column and the height between it and
    the farthest diffusion.  The distance to one tie falls up to its column and
    rises after it, so the farthest point of the nearest ties lies at a span
    end, a column edge, where a falling and a rising distance meet, or where a
    sloping one meets a level one.
    """
    if not spans:
        return 0.0, None
    if not ties:
        return math.inf, spans[0][0]
    left, right, rise = (np.array(values, float) for values in zip(*ties))
    gap = left[None, :] - right[:, None]
    with np.errstate(divide="ignore", invalid="ignore"):
        meet = (left[None, :] ** 2 - right[:, None] ** 2 + rise[None, :] ** 2 - rise[:, None] ** 2) / (2 * gap)
    level = rise[:, None] ** 2 - rise[None, :] ** 2
    across = np.sqrt(np.where(level > 0, level, 0))
    candidates = np.concatenate([meet[gap > 0], (right[None, :] + across)[level > 0],
                                 (left[None, :] - across)[level > 0], left, right])
    best, where = -1.0, None
    for start, end in spans:
        points = np.concatenate([[start, end], candidates[(candidates > start) & (candidates < end)]])
        dx = np.maximum(np.maximum(left[None, :] - points[:, None], points[:, None] - right[None, :]), 0)
        nearest = np.hypot(dx, rise[None, :]).min(axis=1)
        k = int(nearest.argmax())
        if nearest[k] > best:
            best, where = float(nearest[k]), float(points[k])
    return best, where


def tap_distances(placement, offsets=None):
    """Farthest point of every row from a tie of each well: (distance, well, row y, x), in um."""
    offsets = offsets or tp.tie_offsets()
    dbu = placement.dbu
    width = round(tp.TAP_WIDTH * dbu)
    taps = row_taps(placement)
    found = []
    for row in placement.rows:
        spans = free_spans(row, taps[row], width)
        for well, (own, neighbour) in offsets.items():
            ties = [(left, right, own * dbu) for _, left, right in taps[row]]
            ties += [(left, right, neighbour * dbu) for other in neighbours(placement, row, well)
                     for _, left, right in taps[other]]
            distance, x = farthest(spans, ties)
            if x is not None:
                found.append((distance / dbu, well, row[1] / dbu, x / dbu))
    if not found:
        raise TapError(f"{placement.block}: no row has a free site")
    return found


def worst(found):
    return max(found, key=lambda item: item[0])


# LU.a
def lu_a(gds, top, report):
    """Markers of the kit's LU.a rule on a GDS, as polygons in um."""
    gds, report = Path(gds), Path(report)
    if not gds.is_file():
        raise TapError(f"{gds}: no such GDS")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(LU_A_SCRIPT), "-rd", f"input={gds.resolve()}", "-rd", f"topcell={top}",
               "-rd", f"report={report.resolve()}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=KLAYOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise TapError(f"{gds}: LU.a took over {KLAYOUT_SECONDS} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^ERROR", output, re.M):
        errors = [line for line in output.splitlines() if line.startswith("ERROR")] or output.strip().splitlines()[-3:]
        raise TapError(f"{gds}: LU.a run failed (exit {result.returncode})\n" + "\n".join(errors[:2]))
    return lu_a_markers(report, top)


def lu_a_markers(report, top=None):
    """Polygons of the LU.a category of a report database; a report without that category is an error."""
    report = Path(report)
    if not report.is_file():
        raise TapError(f"{report}: no report")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise TapError(f"{report}: not a report database ({error})") from None
    if top is not None and database.top_cell_name != top:
        raise TapError(f"{report}: report of {database.top_cell_name!r}, not of {top!r}")
    categories = [c for c in database.each_category() if c.name() == "LU.a"]
    if len(categories) != 1:
        raise TapError(f"{report}: no LU.a category")
    polygons = []
    for item in database.each_item_per_category(categories[0].rdb_id()):
        values = [value for value in item.each_value() if value.is_polygon()]
        if not values:
            raise TapError(f"{report}: an LU.a item has no polygon")
        polygons += [value.polygon() for value in values]
    return polygons


# CHECK
def verdict(distance, markers):
    """Failures of the two checks, none when both pass."""
    failures = []
    if not distance <= tp.LATCHUP_UM:
        failures.append(f"tap distance {distance:.3f} um is above {tp.LATCHUP_UM} um")
    if markers:
        failures.append(f"LU.a flags {markers} places")
    return failures


def check(placed, gds, top, report):
    placement = read_placement(placed)
    if placement.block != top:
        raise TapError(f"{placed}: block {placement.block!r}, not {top!r}")
    return worst(tap_distances(placement)), lu_a(gds, top, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oscvsl.taps", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("floorplan", help="place the tap floorplan")
    build.add_argument("--out", default=str(OUT))
    run = commands.add_parser("check", help="tap distance on a placed database and LU.a on its GDS")
    run.add_argument("--placed", required=True, help=".odb, or .def on the project's LEF views")
    run.add_argument("--gds", required=True)
    run.add_argument("--top", required=True)
    run.add_argument("--report", help=f"LU.a report database, by default {OUT}/TOP.lu_a.lyrdb")
    args = parser.parse_args(argv)
    try:
        if args.command == "floorplan":
            for path in floorplan(args.out).values():
                print(f"wrote {path}")
            return 0
        report = args.report or OUT / f"{args.top}.lu_a.lyrdb"
        (distance, well, y, x), markers = check(args.placed, args.gds, args.top, report)
    except TapError as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    print(f"tap_distance_um = {distance:.3f}")
    print(f"lu_a_markers = {len(markers)}")
    failures = verdict(distance, len(markers))
    if failures:
        parser.exit(1, f"{parser.prog}: {'; '.join(failures)} (farthest point in the {well} of the row at "
                       f"y = {y:.2f} um, x = {x:.2f} um; LU.a report {report})\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
