import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import grid, sizing  # noqa: E402
from oscvsl.cells import tielo_1 as tie  # noqa: E402
from oscvsl.layout import CellBuilder  # noqa: E402
from oscvsl.schematic import netlist_devices  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "tielo_1.spice"
KIND = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BODY = {"n": "VSS", "p": "VDD"}


def planned(plan):
    """Model, gate, diffusion nets, body and width of each device of the plan, by name."""
    return {device.name: (KIND[strip.kind], device.gate, frozenset((device.left, device.right)),
                          BODY[strip.kind], round(strip.width, 4))
            for strip in plan.strips for device in strip.devices}


def netlisted(path):
    """The same of each device of an xschem netlist, whose instance names carry xschem's M prefix."""
    netlist_devices(str(path), "tielo_1")
    found = {}
    for device in sizing.mos_devices(sizing.joined_lines(Path(path).read_text())):
        drain, gate, source, body = device.nodes
        width = round(sizing.spice_number(device.parameters["w"]) * 1e6, 4)
        found[device.name[1:]] = (device.model, gate, frozenset((drain, source)), body, width)
    return found


def mismatches(plan, netlist):
    return [f"{name}: plan {plan.get(name)}, netlist {netlist.get(name)}"
            for name in sorted(plan.keys() | netlist.keys()) if plan.get(name) != netlist.get(name)]


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "tielo_1.spice"
    path.write_text(text.replace(old, new))
    return path


def placed():
    plan = tie.grid_plan()
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    return plan, builder


# PLAN
def test_plan_has_one_nmos_and_one_pmos():
    kinds = [strip.kind for strip in tie.grid_plan().strips for _ in strip.devices]
    names = [device.name for device in tie.devices(tie.grid_plan())]
    assert sorted(kinds) == ["n", "p"] and sorted(names) == ["MN1", "MP1"]


def test_no_gate_is_on_a_rail():
    assert {device.gate for device in tie.devices(tie.grid_plan())} == {"p1"}


def test_pmos_is_diode_connected():
    pmos = next(device for device in tie.devices(tie.grid_plan()) if device.name == "MP1")
    assert pmos.gate in (pmos.left, pmos.right)


def test_pmos_stands_on_the_poly_line_of_the_nmos():
    _, builder = placed()
    assert builder.gate_x["MN1"][1] == builder.gate_x["MP1"][1]


def test_cell_is_three_sites_wide():
    _, builder = placed()
    assert builder.width == pytest.approx(1.44)


def test_order_holds_every_net_of_the_plan():
    plan, builder = placed()
    builder.gate_columns(plan)
    builder.rail_taps()
    assert sorted(tie.ORDER) == sorted(builder.terminals)


# DRAWING
def test_draw_wires_without_metal3(tmp_path):
    builder = tie.draw(str(tmp_path))
    assert (tmp_path / "tielo_1.gds").is_file() and grid.metal3_tracks(builder) == []


def test_metal3_fails_the_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "metal3_tracks", lambda builder: [1.05])
    with pytest.raises(grid.WiringError, match="wired on Metal3"):
        tie.draw(str(tmp_path))
    assert not (tmp_path / "tielo_1.gds").exists()


# SCHEMATIC NETLIST
@pytest.mark.netlists
def test_every_device_has_the_nets_of_the_schematic():
    assert mismatches(planned(tie.grid_plan()), netlisted(NETLIST)) == []


@pytest.mark.netlists
def test_drain_and_source_in_either_order_match(tmp_path):
    path = edited(tmp_path, "MMN1 L p1 VSS VSS", "MMN1 VSS p1 L VSS")
    assert mismatches(planned(tie.grid_plan()), netlisted(path)) == []


@pytest.mark.netlists
@pytest.mark.parametrize("old, new, name", [
    ("MMP1 p1 p1 VDD VDD", "MMP1 p1 VDD VDD VDD", "MP1"),
    ("MMN1 L p1 VSS VSS", "MMN1 L p1 VSS VDD", "MN1"),
    ("MMP1 p1 p1 VDD VDD sg13_lv_pmos w=0.3u", "MMP1 p1 p1 VDD VDD sg13_lv_pmos w=0.29u", "MP1"),
    ("MMN1 L p1 VSS VSS sg13_lv_nmos w=0.15u", "MMN1 L p1 VSS VSS sg13_lv_nmos w=0.16u", "MN1"),
])
def test_one_device_on_another_net_or_size_is_found(tmp_path, old, new, name):
    found = mismatches(planned(tie.grid_plan()), netlisted(edited(tmp_path, old, new)))
    assert len(found) == 1 and found[0].startswith(f"{name}: ")


# with one device of each kind, a missing one leaves the netlist without that kind
@pytest.mark.netlists
def test_missing_device_fails(tmp_path):
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("MMP1 "))
    with pytest.raises(sizing.SizingError, match="netlist has no sg13_lv_pmos device"):
        netlisted(edited(tmp_path, line + "\n", ""))


@pytest.mark.netlists
def test_garbled_device_line_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot parse device line"):
        netlisted(edited(tmp_path, "MMN1 L p1 VSS VSS", "MMN1 L p1"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        netlisted(tmp_path / "tielo_1.spice")
