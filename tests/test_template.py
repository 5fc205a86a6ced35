import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import lef  # noqa: E402
from oscvsl import template as tp  # noqa: E402
from oscvsl.cells import CELLS  # noqa: E402
from oscvsl.check_template import check_cell  # noqa: E402
from oscvsl.layout import LAYERS  # noqa: E402

GDS = ROOT / "build" / "gds"
LEF = ROOT / "build" / "lef"
SYMBOLS = ROOT / "xschem"
BOUNDARY = (0, 0, 1440, 3360)
VSS_RAIL = (0, -150, 1440, 150)
PIN_A = (640, 990, 800, 1600)


def run(*args):
    result = subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def built(cell):
    gds, view = GDS / f"{cell}.gds", LEF / f"{cell}.lef"
    if not gds.exists():
        run("oscvsl.build", cell)
    if not view.exists() or view.stat().st_mtime < gds.stat().st_mtime:
        run("oscvsl.lef", cell)
    return gds, view


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_follows_template(cell):
    assert check_cell(*built(cell), cell) == []


# EDITED COPIES OF inv_1
def edited(tmp_path, changes, lef_edit=None):
    """Check inv_1 after changes of (layer, old box or None, new box or None), its LEF rewritten."""
    layout = db.Layout()
    layout.read(str(built("inv_1")[0]))
    cell = layout.cell("inv_1")
    for layer, old, new in changes:
        shapes = cell.shapes(layout.layer(*LAYERS[layer]))
        if old is None:
            shapes.insert(db.Box(*new))
            continue
        hits = [s for s in shapes.each() if s.is_box() and s.box == db.Box(*old)]
        assert hits, f"no {layer} box {old} in inv_1"
        for shape in hits:
            if new is None:
                shapes.erase(shape)
            else:
                shape.box = db.Box(*new)
    layout.write(str(tmp_path / "inv_1.gds"))
    view = Path(lef.write_cell("inv_1", tmp_path, tmp_path, SYMBOLS))
    if lef_edit:
        view.write_text(lef_edit(view.read_text()))
    return check_cell(tmp_path / "inv_1.gds", view, "inv_1")


def rail(box):
    return [("Metal1", VSS_RAIL, box), ("Metal1.pin", VSS_RAIL, box)]


FAULTS = {
    "height": ([("prBoundary", BOUNDARY, (0, 0, 1440, 3365))], None, "height"),
    "width": ([("prBoundary", BOUNDARY, (0, 0, 1445, 3360))], None, "sites"),
    "origin": ([("prBoundary", BOUNDARY, (-480, 0, 960, 3360))], None, "origin"),
    "lef size": ([], lambda t: t.replace("SIZE 1.44 BY", "SIZE 1.92 BY"), "SIZE"),
    "lef site": ([], lambda t: t.replace(f"SITE {tp.SITE_NAME} ;", "SITE core ;"), "SITE"),
    "rail width": (rail((0, -150, 1440, 155)), None, "VSS rail"),
    "rail centre": (rail((0, -145, 1440, 155)), None, "VSS rail"),
    "nwell edge": ([("NWell", (0, 1890, 1440, 3360), (0, 1885, 1440, 3360))], None, "NWell"),
    "psd edge": ([("pSD", (0, 1890, 1440, 3360), (0, 1885, 1440, 3360))], None, "pSD"),
    "psd patch": ([("pSD", None, (0, 0, 1440, 705))], None, "pSD"),
    "pin crossing": ([("Metal1.pin", PIN_A, (645, 990, 795, 1600))], None, "pin A"),
    "beyond": ([("Metal2", None, (1000, 1000, 1445, 1200))], None, "beyond"),
}


def test_unedited_copy_passes(tmp_path):
    assert edited(tmp_path, []) == []


@pytest.mark.parametrize("name", FAULTS)
def test_fault_just_past_limit_fails(name, tmp_path):
    changes, lef_edit, word = FAULTS[name]
    found = edited(tmp_path, changes, lef_edit)
    assert any(word in line for line in found), found


def test_psd_tie_patch_needs_template_constant(tmp_path, monkeypatch):
    patch = [("pSD", None, (0, round(tp.PSD_TIE_Y[0] * 1000), 1440, round(tp.PSD_TIE_Y[1] * 1000)))]
    assert edited(tmp_path, patch) == []
    monkeypatch.delattr(tp, "PSD_TIE_Y")
    assert any("PSD_TIE_Y" in line for line in edited(tmp_path, patch))


def test_missing_and_garbled_files_fail(tmp_path):
    gds, view = built("inv_1")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[:1500])
    assert check_cell(tmp_path / "missing.gds", view, "inv_1")
    assert check_cell(gds, tmp_path / "missing.lef", "inv_1")
    assert check_cell(garbled, view, "inv_1")


# LEF WRITER
def test_lef_writer_names_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, "-m", "oscvsl.lef", "inv_1", "--gds", str(tmp_path),
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("changes, message", [
    ([("prBoundary", BOUNDARY, None)], "prBoundary"),
    ([("Metal1.pin", PIN_A, None)], "has no Metal1.pin shape"),
    ([("Metal1.pin", None, (300, 1900, 460, 2100))], "has no label"),
])
def test_lef_writer_rejects_broken_cell(changes, message, tmp_path):
    with pytest.raises(lef.LefError, match=message):
        edited(tmp_path, changes)


def test_lef_writer_needs_symbol_directions(tmp_path):
    with pytest.raises(lef.LefError, match="symbol"):
        lef.write_cell("inv_1", GDS, tmp_path, tmp_path)
    text = (SYMBOLS / "inv_1.sym").read_text().replace("{name=A dir=in}", "{name=A}")
    (tmp_path / "inv_1.sym").write_text(text)
    with pytest.raises(lef.LefError, match="no dir"):
        lef.write_cell("inv_1", GDS, tmp_path, tmp_path)


# TEMPLATE
def test_tracks_y_leave_rails_free():
    assert tp.tracks_y() == [0.63, 1.05, 1.47, 1.89, 2.31, 2.73]


def exact_worst(distance, row_offset):
    if row_offset >= distance:
        return distance
    return (distance ** 2 + row_offset ** 2) / (2 * distance)


@pytest.mark.parametrize("distance, row_offset", [(10, 0), (10, 5), (5, 10), (12, 5), (5, 0)])
def test_worst_tie_distance(distance, row_offset):
    found = tp.worst_tie_distance(distance, row_offset, tap_width=0)
    assert found == pytest.approx(exact_worst(distance, row_offset), abs=distance / 400)


@pytest.mark.parametrize("row_offset", [0.0, 5.0, tp.tap_row_offset()])
def test_tapcell_distance_is_largest_within_limit(row_offset):
    distance = tp.tapcell_distance(row_offset)
    worst = tp.worst_tie_distance(distance, row_offset)
    assert worst <= tp.LATCHUP_UM
    assert tp.worst_tie_distance(distance + tp.SITE_WIDTH, row_offset) > tp.LATCHUP_UM
    assert tp.tapcell_distance(row_offset, limit=worst - 0.001) < distance


def test_tap_distance_meets_latchup():
    distance, row_offset = tp.TAP_DISTANCE, tp.tap_row_offset()
    sampled = tp.worst_tie_distance(distance, row_offset)
    assert sampled <= tp.LATCHUP_UM
    tap_width = sampled - tp.worst_tie_distance(distance, row_offset, tap_width=0)
    assert exact_worst(distance, row_offset) + tap_width <= tp.LATCHUP_UM
