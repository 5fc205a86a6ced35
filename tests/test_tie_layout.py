import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import grid, sizing  # noqa: E402
from oscvsl.cells import tiehi_1, tielo_1  # noqa: E402
from oscvsl.layout import CellBuilder  # noqa: E402
from oscvsl.schematic import netlist_devices  # noqa: E402

NETLISTS = ROOT / "build" / "netlist"
KIND = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BODY = {"n": "VSS", "p": "VDD"}
# each tie cell: module, the inner net on both gates, its diode, and netlist lines to edit
TIES = {
    "tiehi_1": {"module": tiehi_1, "inner": "n1", "diode": "MN1", "output_line": "MMP1 H n1 VDD VDD",
                "swapped": "MMP1 VDD n1 H VDD", "diode_line": "MMN1 n1 n1 VSS VSS",
                "edits": [("MMN1 n1 n1 VSS VSS", "MMN1 n1 VSS VSS VSS", "MN1"),
                          ("MMP1 H n1 VDD VDD", "MMP1 H n1 VDD VSS", "MP1"),
                          ("MMP1 H n1 VDD VDD sg13_lv_pmos w=0.3u", "MMP1 H n1 VDD VDD sg13_lv_pmos w=0.31u", "MP1"),
                          ("MMN1 n1 n1 VSS VSS sg13_lv_nmos w=0.15u", "MMN1 n1 n1 VSS VSS sg13_lv_nmos w=0.14u",
                           "MN1")]},
    "tielo_1": {"module": tielo_1, "inner": "p1", "diode": "MP1", "output_line": "MMN1 L p1 VSS VSS",
                "swapped": "MMN1 VSS p1 L VSS", "diode_line": "MMP1 p1 p1 VDD VDD",
                "edits": [("MMP1 p1 p1 VDD VDD", "MMP1 p1 VDD VDD VDD", "MP1"),
                          ("MMN1 L p1 VSS VSS", "MMN1 L p1 VSS VDD", "MN1"),
                          ("MMP1 p1 p1 VDD VDD sg13_lv_pmos w=0.3u", "MMP1 p1 p1 VDD VDD sg13_lv_pmos w=0.29u", "MP1"),
                          ("MMN1 L p1 VSS VSS sg13_lv_nmos w=0.15u", "MMN1 L p1 VSS VSS sg13_lv_nmos w=0.16u",
                           "MN1")]},
}
EDITS = [(cell, *edit) for cell, tie in TIES.items() for edit in tie["edits"]]


def planned(plan):
    """Model, gate, diffusion nets, body and width of each device of the plan, by name."""
    return {device.name: (KIND[strip.kind], device.gate, frozenset((device.left, device.right)),
                          BODY[strip.kind], round(strip.width, 4))
            for strip in plan.strips for device in strip.devices}


def netlisted(path, cell):
    """The same of each device of an xschem netlist, whose instance names carry xschem's M prefix."""
    netlist_devices(str(path), cell)
    found = {}
    for device in sizing.mos_devices(sizing.joined_lines(Path(path).read_text())):
        drain, gate, source, body = device.nodes
        width = round(sizing.spice_number(device.parameters["w"]) * 1e6, 4)
        found[device.name[1:]] = (device.model, gate, frozenset((drain, source)), body, width)
    return found


def mismatches(plan, netlist):
    return [f"{name}: plan {plan.get(name)}, netlist {netlist.get(name)}"
            for name in sorted(plan.keys() | netlist.keys()) if plan.get(name) != netlist.get(name)]


def edited(tmp_path, cell, old, new):
    text = (NETLISTS / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new))
    return path


def placed(cell):
    plan = TIES[cell]["module"].grid_plan()
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    return plan, builder


def devices(cell):
    return [device for strip in TIES[cell]["module"].grid_plan().strips for device in strip.devices]


# PLAN
@pytest.mark.parametrize("cell", TIES)
def test_plan_has_one_nmos_and_one_pmos(cell):
    kinds = [strip.kind for strip in TIES[cell]["module"].grid_plan().strips for _ in strip.devices]
    assert sorted(kinds) == ["n", "p"] and sorted(device.name for device in devices(cell)) == ["MN1", "MP1"]


@pytest.mark.parametrize("cell", TIES)
def test_no_gate_is_on_a_rail(cell):
    assert {device.gate for device in devices(cell)} == {TIES[cell]["inner"]}


@pytest.mark.parametrize("cell", TIES)
def test_diode_is_diode_connected(cell):
    diode = next(device for device in devices(cell) if device.name == TIES[cell]["diode"])
    assert diode.gate in (diode.left, diode.right)


@pytest.mark.parametrize("cell", TIES)
def test_pmos_stands_on_the_poly_line_of_the_nmos(cell):
    _, builder = placed(cell)
    assert builder.gate_x["MN1"][1] == builder.gate_x["MP1"][1]


@pytest.mark.parametrize("cell", TIES)
def test_cell_is_three_sites_wide(cell):
    _, builder = placed(cell)
    assert builder.width == pytest.approx(1.44)


@pytest.mark.parametrize("cell", TIES)
def test_order_holds_every_net_of_the_plan(cell):
    plan, builder = placed(cell)
    builder.gate_columns(plan)
    builder.rail_taps()
    assert sorted(TIES[cell]["module"].ORDER) == sorted(builder.terminals)


# DRAWING
@pytest.mark.parametrize("cell", TIES)
def test_draw_wires_without_metal3(tmp_path, cell):
    builder = TIES[cell]["module"].draw(str(tmp_path))
    assert (tmp_path / f"{cell}.gds").is_file() and grid.metal3_tracks(builder) == []


@pytest.mark.parametrize("cell", TIES)
def test_metal3_fails_the_draw(tmp_path, monkeypatch, cell):
    monkeypatch.setattr(grid, "metal3_tracks", lambda builder: [1.05])
    with pytest.raises(grid.WiringError, match="wired on Metal3"):
        TIES[cell]["module"].draw(str(tmp_path))
    assert not (tmp_path / f"{cell}.gds").exists()


# SCHEMATIC NETLIST
@pytest.mark.netlists
@pytest.mark.parametrize("cell", TIES)
def test_every_device_has_the_nets_of_the_schematic(cell):
    assert mismatches(planned(TIES[cell]["module"].grid_plan()), netlisted(NETLISTS / f"{cell}.spice", cell)) == []


@pytest.mark.netlists
@pytest.mark.parametrize("cell", TIES)
def test_drain_and_source_in_either_order_match(tmp_path, cell):
    path = edited(tmp_path, cell, TIES[cell]["output_line"], TIES[cell]["swapped"])
    assert mismatches(planned(TIES[cell]["module"].grid_plan()), netlisted(path, cell)) == []


@pytest.mark.netlists
@pytest.mark.parametrize("cell, old, new, name", EDITS)
def test_one_device_on_another_net_or_size_is_found(tmp_path, cell, old, new, name):
    found = mismatches(planned(TIES[cell]["module"].grid_plan()), netlisted(edited(tmp_path, cell, old, new), cell))
    assert len(found) == 1 and found[0].startswith(f"{name}: ")


# with one device of each kind, a missing one leaves the netlist without that kind
@pytest.mark.netlists
@pytest.mark.parametrize("cell", TIES)
def test_missing_device_fails(tmp_path, cell):
    kind = KIND["n" if TIES[cell]["diode"] == "MN1" else "p"]
    line = TIES[cell]["diode_line"]
    with pytest.raises(sizing.SizingError, match=f"netlist has no {kind} device"):
        netlisted(edited(tmp_path, cell, line, "*"), cell)


@pytest.mark.netlists
@pytest.mark.parametrize("cell", TIES)
def test_garbled_device_line_fails(tmp_path, cell):
    line = TIES[cell]["output_line"]
    with pytest.raises(ValueError, match="cannot parse device line"):
        netlisted(edited(tmp_path, cell, line, " ".join(line.split()[:3])), cell)


@pytest.mark.parametrize("cell", TIES)
def test_missing_netlist_fails(tmp_path, cell):
    with pytest.raises(ValueError, match="no such file"):
        netlisted(tmp_path / f"{cell}.spice", cell)
