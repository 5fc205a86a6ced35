import os
import re
import shutil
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
CASES = ROOT / "tests" / "cases"
BOUNDARY = (0, 0, 1440, 3360)
VSS_RAIL = (0, -150, 1440, 150)
PIN_A = (640, 970, 800, 1550)
PIN_A_RECT = "        RECT 0.64 0.97 0.8 1.55 ;\n"
ADDER = "fa_mirror_1"             # a cell that may draw Metal3, here a renamed copy of inv_1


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


def symbol(cell):
    return SYMBOLS / f"{cell}.sym"


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_follows_template(cell):
    assert check_cell(*built(cell), symbol(cell), cell) == []


def edited_gds(path, changes, name="inv_1"):
    """Write inv_1, renamed to name, to path after changes of (layer, old box or None, new box or None).

    A layer is a name of LAYERS or a (layer, datatype) pair.
    """
    layout = db.Layout()
    layout.read(str(built("inv_1")[0]))
    cell = layout.cell("inv_1")
    cell.name = name
    for layer, old, new in changes:
        shapes = cell.shapes(layout.layer(*LAYERS.get(layer, layer)))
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
    layout.write(str(path))
    return layout, cell


def edited(tmp_path, changes, lef_edit=None, renames=None, name="inv_1"):
    """Check inv_1, renamed to name, after changes as in edited_gds, its LEF rewritten.

    Label renames reach the GDS only after its LEF is written, as the LEF writer
    refuses labels that differ from the symbol.
    """
    gds, sym = tmp_path / f"{name}.gds", tmp_path / f"{name}.sym"
    layout, cell = edited_gds(gds, changes, name)
    shutil.copyfile(symbol("inv_1"), sym)
    view = Path(lef.write_cell(name, tmp_path, tmp_path, tmp_path))
    if lef_edit:
        view.write_text(lef_edit(view.read_text()))
    if renames:
        labels = cell.shapes(layout.layer(*LAYERS["Metal1.text"]))
        texts = [s for s in labels.each() if s.text_string in renames]
        assert len(texts) == len(renames), f"no label among {sorted(renames)} in inv_1"
        for text in texts:
            text.text_string = renames[text.text_string]
        layout.write(str(gds))
    return check_cell(gds, view, sym, name)


def replaced(text, old, new):
    assert old in text, f"no {old!r} in the LEF"
    return text.replace(old, new)


def pin_block(text, name):
    return re.search(rf"^  PIN {name}\n.*?^  END {name}\n", text, re.M | re.S).group(0)


def without_pin_a(text):
    return replaced(text, pin_block(text, "A"), "")


def with_pin_b(text):
    block = pin_block(text, "A")
    return replaced(text, block, block + block.replace("PIN A", "PIN B").replace("END A", "END B"))


def on_pin_a(layer, box):
    rect = " ".join(lef.um(v) for v in box)
    port = f"{PIN_A_RECT}      LAYER {layer} ;\n        RECT {rect} ;\n"
    return lambda text: replaced(text, PIN_A_RECT, port)


def in_obs(layer, box):
    rect = " ".join(lef.um(v) for v in box)
    end = "  END\nEND "
    return lambda text: replaced(text, end, f"    LAYER {layer} ;\n      RECT {rect} ;\n{end}")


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
    "pin crossing": ([("Metal1.pin", PIN_A, (645, 970, 795, 1550))], None, "pin A"),
    "beyond": ([("Metal2", None, (1000, 1000, 1445, 1200))], None, "beyond"),
    "lef pin missing": ([], without_pin_a, "LEF lacks pin A of the symbol"),
    "lef pin extra": ([], with_pin_b, "LEF has pin B, which the symbol lacks"),
    "lef metal2 sheet": ([], on_pin_a("Metal2", BOUNDARY), "LEF PIN A Metal2 leaves the track lanes"),
    "lef pin metal4": ([], on_pin_a("Metal4", PIN_A), "LEF PIN A names Metal4"),
    "lef obs metal4": ([], in_obs("Metal4", PIN_A), "LEF OBS names Metal4"),
    "lef garbled rect": ([], lambda t: replaced(t, " 0.8 1.55 ;", " 0.8 ;"), "cannot read"),
    "gds via3": ([((49, 0), None, (700, 1500, 710, 1510))], None, "GDS draws on Via3"),
    "gds metal4": ([((50, 0), None, (700, 1500, 710, 1510))], None, "GDS draws on Metal4"),
    "gds unknown layer": ([((99, 0), None, (700, 1500, 710, 1510))], None, "GDS draws on 99/0"),
    "gds metal3 outside the adders": ([("Metal3", None, (0, 950, 1440, 1150))], None,
                                      "GDS draws Metal3 at (0, 0.95; 1.44, 1.15), which only "
                                      f"{', '.join(tp.METAL3_CELLS)} may use"),
    "gds via2 outside the adders": ([("Via2", None, (145, 1795, 335, 1985))], None, "GDS draws Via2"),
    "lef pin metal3 outside the adders": ([], on_pin_a("Metal3", (0, 950, 1440, 1150)), "LEF PIN A draws Metal3"),
    "lef obs metal3 outside the adders": ([], in_obs("Metal3", (0, 950, 1440, 1150)), "LEF OBS draws Metal3"),
}


def test_unedited_copy_passes(tmp_path):
    assert edited(tmp_path, []) == []


@pytest.mark.parametrize("name", FAULTS)
def test_fault_just_past_limit_fails(name, tmp_path):
    changes, lef_edit, word = FAULTS[name]
    found = edited(tmp_path, changes, lef_edit)
    assert any(word in line for line in found), found


def test_gds_pin_label_renamed_fails(tmp_path):
    found = edited(tmp_path, [], renames={"A": "B"})
    assert "inv_1: GDS lacks pin A of the symbol" in found
    assert "inv_1: GDS has pin B, which the symbol lacks" in found


def lef_or_gds(tmp_path, source, layer, box, name="inv_1"):
    """Check a copy of inv_1 with box drawn on layer in the GDS, in the LEF PIN A or in the LEF OBS."""
    if source == "GDS":
        return edited(tmp_path, [(layer, None, box)], name=name)
    edit = on_pin_a(layer, box) if source == "LEF PIN A" else in_obs(layer, box)
    return edited(tmp_path, [], edit, name=name)


@pytest.mark.parametrize("shift", [-5, 0, 5])
@pytest.mark.parametrize("source", ["GDS", "LEF PIN A", "LEF OBS"])
def test_metal2_lane_on_track(source, shift, tmp_path):
    centre, half = round(tp.tracks_x(1.44)[1] * 1000), round(tp.METAL2_LANE * 1000) // 2
    found = lef_or_gds(tmp_path, source, "Metal2", (centre - half + shift, 1900, centre + half + shift, 2900))
    if shift:
        assert any(line.startswith(f"inv_1: {source} Metal2 leaves the track lanes") for line in found), found
    else:
        assert found == []


# The Metal3 tracks lie clear of the keep-out, so the Metal3 cases near a
# rail also leave the track lanes.
@pytest.mark.parametrize("gap", [350, 360])
@pytest.mark.parametrize("rail_name", ["VSS", "VDD"])
@pytest.mark.parametrize("source", ["GDS", "LEF PIN A", "LEF OBS"])
@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
def test_rail_keepout(layer, source, rail_name, gap, tmp_path):
    name, (x0, x1), length = ("inv_1", (140, 340), 500) if layer == "Metal2" else (ADDER, (0, 1440), 200)
    low = gap if rail_name == "VSS" else 3360 - gap - length
    found = lef_or_gds(tmp_path, source, layer, (x0, low, x1, low + length), name)
    keepout = f"{name}: {source} {layer} comes within 0.36 um of a rail centre"
    assert any(line.startswith(keepout) for line in found) == (gap < 360), found
    if layer == "Metal2" and gap == 360:
        assert found == []


@pytest.mark.parametrize("shift", [-5, 0, 5])
@pytest.mark.parametrize("source", ["GDS", "LEF PIN A", "LEF OBS"])
def test_metal3_lane_on_track(source, shift, tmp_path):
    found = lef_or_gds(tmp_path, source, "Metal3", (0, 950 + shift, 1440, 1150 + shift), ADDER)
    if shift:
        assert any(line.startswith(f"{ADDER}: {source} Metal3 leaves the track lanes") for line in found), found
    else:
        assert found == []


METAL3_ASTRAY = {
    "track 0.63": (0, 530, 1440, 730),
    "vertical": (620, 1000, 820, 1800),
    "5 nm past the right edge": (0, 950, 1445, 1150),
    "5 nm past the left edge": (-5, 950, 1440, 1150),
}


@pytest.mark.parametrize("source", ["GDS", "LEF PIN A", "LEF OBS"])
@pytest.mark.parametrize("name", METAL3_ASTRAY)
def test_metal3_off_track_fails(name, source, tmp_path):
    found = lef_or_gds(tmp_path, source, "Metal3", METAL3_ASTRAY[name], ADDER)
    assert any(line.startswith(f"{ADDER}: {source} Metal3 leaves the track lanes") for line in found), found


VIA2 = {
    "on the crossing": ((145, 1795, 335, 1985), True),
    "5 nm right": ((150, 1795, 340, 1985), False),
    "5 nm left": ((140, 1795, 330, 1985), False),
    "5 nm up": ((145, 1800, 335, 1990), False),
    "0.20 um square": ((140, 1790, 340, 1990), False),
    "0.18 um square": ((150, 1800, 330, 1980), False),
    "track 0.63": ((145, 535, 335, 725), False),
}


@pytest.mark.parametrize("name", VIA2)
def test_via2_on_crossing(name, tmp_path):
    box, passes = VIA2[name]
    found = edited(tmp_path, [("Via2", None, box)], name=ADDER)
    if passes:
        assert found == []
    else:
        assert f"{ADDER}: GDS Via2 at {lef.scaled_box(db.Box(*box))} is not a 0.19 um cut centred on a " \
               "vertical track and a Metal3 track" in found, found


def test_pins_follow_symbol(tmp_path):
    gds, view = built("inv_1")
    text = symbol("inv_1").read_text()
    (tmp_path / "inv_1.sym").write_text(replaced(text, "{name=A dir=in}\n", "{name=A dir=in}\n"
                                                 "B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}\n"))
    found = check_cell(gds, view, tmp_path / "inv_1.sym", "inv_1")
    assert found == ["inv_1: GDS lacks pin C of the symbol", "inv_1: LEF lacks pin C of the symbol"]


def psd_check(root, tmp_path):
    command = [sys.executable, "-m", "oscvsl.check_template", str(tmp_path), str(tmp_path), "inv_1",
               "--symbols", str(SYMBOLS)]
    return subprocess.run(command, cwd=root, env={**os.environ, "PYTHONPATH": str(root)},
                          capture_output=True, text=True)


def test_psd_tie_span_comes_from_template(tmp_path):
    low, high = (round(v * 1000) for v in tp.PSD_TIE_Y)
    assert edited(tmp_path, [("pSD", None, (0, low, 1440, high))]) == []
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "oscvsl", copy / "oscvsl", ignore=shutil.ignore_patterns("__pycache__"))
    source = copy / "oscvsl" / "template.py"
    text, count = re.subn(r"^PSD_TIE_Y = \([^)]*\)", f"PSD_TIE_Y = ({lef.um(low + 20)}, {lef.um(high)})",
                          source.read_text(), flags=re.M)
    assert count == 1
    source.write_text(text)

    real, moved = psd_check(ROOT, tmp_path), psd_check(copy, tmp_path)
    assert real.returncode == 0, real.stdout + real.stderr
    assert moved.returncode == 1, moved.stdout + moved.stderr
    assert f"inv_1: pSD at the left edge spans {lef.um(low)}..{lef.um(high)} um" in moved.stdout


def test_missing_and_garbled_files_fail(tmp_path):
    gds, view = built("inv_1")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[:1500])
    assert check_cell(tmp_path / "missing.gds", view, symbol("inv_1"), "inv_1")
    assert check_cell(gds, tmp_path / "missing.lef", symbol("inv_1"), "inv_1")
    assert check_cell(garbled, view, symbol("inv_1"), "inv_1")
    assert any("symbol" in line and "no such file" in line
               for line in check_cell(gds, view, tmp_path / "missing.sym", "inv_1"))
    assert any("symbol" in line and "malformed" in line
               for line in check_cell(gds, view, CASES / "schematic_garbled.sym", "inv_1"))


# PIN ACCESS
# Crossing (0.72, 1.47) of pin A has its Metal2 landing at 0.62..0.82 by
# 1.325..1.615 and its Metal1 landings at 0.575..0.865 by 1.365..1.575 and
# 0.615..0.825 by 1.325..1.615.
VIA_ON_A = (640, 1180, 800, 1340)
WIRE_ON_A = (620, 1000, 820, 1600)
WIRE_ON_A_RECT = "      LAYER Metal2 ;\n        RECT 0.62 1 0.82 1.6 ;\n"
OWN_WIRE = [("Via1", None, VIA_ON_A), ("Metal2", None, WIRE_ON_A)]
BRIDGE = [("Via1", None, VIA_ON_A), ("Via1", None, (1130, 1180, 1290, 1340)),
          ("Metal2", None, (620, 1180, 1310, 1340))]
ONE_LEFT = "pin A has 1 free track crossing, fewer than 2, and "
UPPER = ONE_LEFT + "at (0.72, 1.47) the Via1's "


def pin_a(box):
    return [("Metal1", PIN_A, box), ("Metal1.pin", PIN_A, box)]


def near(layer, distance):
    return f"{UPPER}{layer} landing comes within {distance} um of another net's {layer}"


ACCESS = {
    "as built": ([], None),
    "pin 5 nm short": (pin_a((640, 970, 800, 1545)), ONE_LEFT + "no other crossing lies 0.08 um inside its shape"),
    "metal2 above at 0.21": ([("Metal2", None, (620, 1825, 820, 2825))], None),
    "metal2 above at 0.205": ([("Metal2", None, (620, 1820, 820, 2820))], near("Metal2", 0.205)),
    "metal1 above at 0.18": ([("Metal1", None, (640, 1755, 800, 1915))], None),
    "metal1 above at 0.175": ([("Metal1", None, (640, 1750, 800, 1910))], near("Metal1", 0.175)),
    "metal1 above at 0.17": ([("Metal1", None, (640, 1745, 800, 1905))], near("Metal1", 0.17)),
    "metal1 right at 0.18": ([("Metal1", None, (1005, 1390, 1065, 1550))], None),
    "metal1 right at 0.175": ([("Metal1", None, (1000, 1390, 1060, 1550))], near("Metal1", 0.175)),
    "metal2 nearer right": ([("Metal2", None, (620, 1820, 820, 2820)), ("Metal2", None, (970, 1450, 1170, 1615))],
                            near("Metal2", 0.15)),
    "metal2 nearer above": ([("Metal2", None, (620, 1765, 820, 2765)), ("Metal2", None, (1025, 1450, 1225, 1615))],
                            near("Metal2", 0.15)),
    "own metal2 over crossings": (OWN_WIRE, None),
    "other metal2 over crossings": ([("Metal2", None, WIRE_ON_A)],
                                    "pin A has 0 free track crossings, fewer than 2, and at (0.72, 1.05) "
                                    "the Via1's Metal2 landing touches another net's Metal2"),
}


@pytest.mark.parametrize("name", ACCESS)
def test_pin_access(name, tmp_path):
    changes, message = ACCESS[name]
    found = edited(tmp_path, changes)
    if message is None:
        assert found == []
    else:
        assert f"inv_1: GDS {message}" in found, found
        assert f"inv_1: LEF {message}" in found, found


# WAY OUT
# The crossing (0.72, 1.47) of pin A keeps its Via1 landings clear; a Via2
# above it has its Metal3 pad at 0.575..0.865 by 1.37..1.57, and its Metal2
# track runs from the landing to either edge.  The crossing (0.72, 1.05) stays
# free, so one blocked way out leaves pin A one crossing.
BELOW_A = ("Metal2", None, (620, 360, 820, 600))
ABOVE_A = ("Metal2", None, (620, 1825, 820, 2825))


def metal3_right(gap):
    return ("Metal3", None, (865 + gap, 1370, 1440, 1570))


def metal3_left(gap):
    return ("Metal3", None, (0, 1370, 575 - gap, 1570))


# Pin Y's own wire on x = 1.20, up through a Via2 to Metal3 that reaches
# towards pin A on the track y = 1.47
METAL3_OF_Y = [("Via1", None, (1130, 1180, 1290, 1340)), ("Metal2", None, (1100, 1000, 1300, 1600)),
               ("Via2", None, (1105, 1375, 1295, 1565)), ("Metal3", None, (1070, 1370, 1300, 1570))]


def no_way_out(distance):
    return (f"{ONE_LEFT}at (0.72, 1.47) the landing has no way out, as a Via2's Metal3 pad comes within "
            f"{distance} um of another net's Metal3 and other nets' Metal2 blocks its track above and below")


WAY_OUT = {
    "via2 and track blocked": ([BELOW_A, ABOVE_A, metal3_right(205)], no_way_out(0.205)),
    "via2 clear at 0.21": ([BELOW_A, ABOVE_A, metal3_right(210)], None),
    "track open below": ([ABOVE_A, metal3_right(205)], None),
    "track open above": ([BELOW_A, metal3_right(205)], None),
    "via2 blocked by pin Y": ([BELOW_A, ABOVE_A] + METAL3_OF_Y, no_way_out(0.205)),
    "metal3 nearer left": ([BELOW_A, ABOVE_A, metal3_left(150), metal3_right(200)], no_way_out(0.15)),
    "metal3 nearer right": ([BELOW_A, ABOVE_A, metal3_left(200), metal3_right(150)], no_way_out(0.15)),
}


@pytest.mark.parametrize("name", WAY_OUT)
def test_way_out(name, tmp_path):
    changes, message = WAY_OUT[name]
    found = edited(tmp_path, changes, name=ADDER)
    if message is None:
        assert found == []
    else:
        assert f"{ADDER}: GDS {message}" in found, found
        assert f"{ADDER}: LEF {message}" in found, found


# Metal2 beside the track leaves the track lanes, so these cases look at pin
# access alone.
@pytest.mark.parametrize("gap, blocked", [(205, True), (210, False)])
def test_way_out_track_spacing(gap, blocked, tmp_path):
    beside = ("Metal2", None, (820 + gap, 1700, 1020 + gap, 2800))
    found = edited(tmp_path, [BELOW_A, beside, metal3_right(205)], name=ADDER)
    access = [line for line in found if "free track" in line]
    if blocked:
        assert access == [f"{ADDER}: {source} {no_way_out(0.205)}" for source in ("GDS", "LEF")], found
    else:
        assert access == [], found


# OWN-NET METAL2
def moved_to_obs(text):
    return in_obs("Metal2", WIRE_ON_A)(replaced(text, WIRE_ON_A_RECT, ""))


OWN_METAL2 = {
    "in port": (None, []),
    "moved to obs": (moved_to_obs, ["LEF PIN A lacks its net's Metal2 at (0.62, 1; 0.82, 1.6)",
                                    "LEF OBS holds Metal2 of pin A at (0.62, 1; 0.82, 1.6)"]),
    "part in obs": (in_obs("Metal2", (620, 1000, 820, 1100)),
                    ["LEF OBS holds Metal2 of pin A at (0.62, 1; 0.82, 1.1)"]),
    "port 5 nm short": (lambda t: replaced(t, "RECT 0.62 1 0.82 1.6", "RECT 0.62 1.005 0.82 1.6"),
                        ["LEF PIN A lacks its net's Metal2 at (0.62, 1; 0.82, 1.005)"]),
}


@pytest.mark.parametrize("name", OWN_METAL2)
def test_own_metal2_in_port(name, tmp_path):
    lef_edit, messages = OWN_METAL2[name]
    found = edited(tmp_path, OWN_WIRE, lef_edit)
    if messages:
        assert all(f"inv_1: {message}" in found for message in messages), found
    else:
        assert found == []


def test_metal2_joining_two_pins_fails(tmp_path):
    edited_gds(tmp_path / "inv_1.gds", BRIDGE)
    found = check_cell(tmp_path / "inv_1.gds", built("inv_1")[1], symbol("inv_1"), "inv_1")
    assert "inv_1: GDS Metal2 at (0.62, 1.18; 1.31, 1.34) joins pins A and Y" in found


# OWN-NET METAL3
# Pin A's wire climbs through a Via2 at (0.72, 1.47) to Metal3 and down
# through a second Via2 to Metal2 on the track x = 0.24, which has no Via1.
VIA2_ON_A = (625, 1375, 815, 1565)
OWN_METAL3 = OWN_WIRE + [("Via2", None, VIA2_ON_A), ("Metal3", None, (140, 1370, 820, 1570)),
                         ("Via2", None, (145, 1375, 335, 1565)), ("Metal2", None, (140, 1300, 340, 1700))]
OWN_METAL3_RECTS = ("      LAYER Metal2 ;\n        RECT 0.62 1 0.82 1.6 ;\n        RECT 0.14 1.3 0.34 1.7 ;\n"
                    "      LAYER Metal3 ;\n        RECT 0.14 1.37 0.82 1.57 ;\n")
BRIDGE3 = OWN_WIRE + [("Via2", None, VIA2_ON_A), ("Via1", None, (1130, 1180, 1290, 1340)),
                      ("Metal2", None, (1100, 1000, 1300, 1600)), ("Via2", None, (1105, 1375, 1295, 1565)),
                      ("Metal3", None, (620, 1370, 1300, 1570))]


def metal3_to_obs(text):
    text = replaced(text, "      LAYER Metal3 ;\n        RECT 0.14 1.37 0.82 1.57 ;\n", "")
    return in_obs("Metal3", (140, 1370, 820, 1570))(text)


def joined_metal2_to_obs(text):
    return in_obs("Metal2", (140, 1300, 340, 1700))(replaced(text, "        RECT 0.14 1.3 0.34 1.7 ;\n", ""))


OWN_METAL3_CASES = {
    "in port": (None, []),
    "metal3 moved to obs": (metal3_to_obs, ["LEF PIN A lacks its net's Metal3 at (0.14, 1.37; 0.82, 1.57)",
                                            "LEF OBS holds Metal3 of pin A at (0.14, 1.37; 0.82, 1.57)"]),
    "metal3 part in obs": (in_obs("Metal3", (140, 1370, 240, 1570)),
                           ["LEF OBS holds Metal3 of pin A at (0.14, 1.37; 0.24, 1.57)"]),
    "metal3 port 5 nm short": (lambda t: replaced(t, "RECT 0.14 1.37 0.82 1.57", "RECT 0.145 1.37 0.82 1.57"),
                               ["LEF PIN A lacks its net's Metal3 at (0.14, 1.37; 0.145, 1.57)"]),
    "metal2 beyond metal3 moved to obs": (joined_metal2_to_obs,
                                          ["LEF PIN A lacks its net's Metal2 at (0.14, 1.3; 0.34, 1.7)",
                                           "LEF OBS holds Metal2 of pin A at (0.14, 1.3; 0.34, 1.7)"]),
    "metal3 layer garbled": (lambda t: replaced(t, "      LAYER Metal3 ;\n", "      LAYER Metal3\n"),
                             ["PIN A: cannot read 'LAYER Metal3"]),
}


@pytest.mark.parametrize("name", OWN_METAL3_CASES)
def test_own_metal3_in_port(name, tmp_path):
    lef_edit, messages = OWN_METAL3_CASES[name]
    found = edited(tmp_path, OWN_METAL3, lef_edit, name=ADDER)
    if messages:
        assert all(any(message in line for line in found) for message in messages), found
    else:
        assert found == []


def test_metal3_joining_two_pins_fails(tmp_path):
    edited_gds(tmp_path / f"{ADDER}.gds", BRIDGE3, ADDER)
    view = tmp_path / f"{ADDER}.lef"
    view.write_text(built("inv_1")[1].read_text().replace("inv_1", ADDER))
    found = check_cell(tmp_path / f"{ADDER}.gds", view, symbol("inv_1"), ADDER)
    assert f"{ADDER}: GDS Metal3 at (0.62, 1.37; 1.3, 1.57) joins pins A and Y" in found, found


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
    (BRIDGE, r"Metal2 at \(0.62, 1.18; 1.31, 1.34\) joins pins A and Y"),
    ([("Via1", None, (635, 1180, 795, 1340)), ("Metal2", None, WIRE_ON_A)],
     r"Via1 at \(0.635, 1.18; 0.795, 1.34\) joins Metal2 of pin A to Metal1 outside its Metal1.pin"),
    (OWN_WIRE + [("Via1", None, (385, 500, 545, 660)), ("Metal2", None, (385, 500, 820, 1000))],
     r"Via1 at \(0.385, 0.5; 0.545, 0.66\) joins Metal2 of pin A"),
])
def test_lef_writer_rejects_broken_cell(changes, message, tmp_path):
    with pytest.raises(lef.LefError, match=message):
        edited(tmp_path, changes)


def test_lef_writer_puts_own_metal2_in_port(tmp_path):
    assert edited(tmp_path, OWN_WIRE) == []
    text = (tmp_path / "inv_1.lef").read_text()
    assert WIRE_ON_A_RECT in pin_block(text, "A")
    assert text.count("LAYER Metal2") == 1


def test_lef_writer_puts_own_metal3_in_port(tmp_path):
    assert edited(tmp_path, OWN_METAL3, name=ADDER) == []
    text = (tmp_path / f"{ADDER}.lef").read_text()
    assert OWN_METAL3_RECTS in pin_block(text, "A")
    assert text.count("LAYER Metal2") == 1
    assert text.count("LAYER Metal3") == 1


@pytest.mark.parametrize("changes, message", [
    (BRIDGE3, "joins pins A and Y"),
    (OWN_WIRE + [("Via2", None, VIA2_ON_A), ("Metal3", None, (370, 1370, 820, 1570)),
                 ("Via2", None, (370, 1375, 560, 1565)), ("Metal2", None, (365, 500, 565, 1600)),
                 ("Via1", None, (385, 500, 545, 660))],
     r"Via1 at \(0.385, 0.5; 0.545, 0.66\) joins Metal2 of pin A to Metal1 outside its Metal1.pin"),
])
def test_lef_writer_rejects_broken_metal3_wiring(changes, message, tmp_path):
    with pytest.raises(lef.LefError, match=message):
        edited(tmp_path, changes, name=ADDER)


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
