import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import sizing  # noqa: E402
from oscvsl.cells import fa_mirror_1 as mirror  # noqa: E402
from oscvsl.layout import CellBuilder  # noqa: E402
from oscvsl.schematic import netlist_devices  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "fa_mirror_1.spice"
KIND = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BODY = {"n": "VSS", "p": "VDD"}


def planned(plan):
    """Model, gate, diffusion nets, body and width of each device of the plan, by name."""
    return {device.name: (KIND[strip.kind], device.gate, frozenset((device.left, device.right)),
                          BODY[strip.kind], round(strip.width, 4))
            for strip in plan.strips for device in strip.devices}


def netlisted(path):
    """The same of each device of an xschem netlist, whose instance names carry xschem's M prefix."""
    netlist_devices(str(path), "fa_mirror_1")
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
    path = tmp_path / "fa_mirror_1.spice"
    path.write_text(text.replace(old, new))
    return path


# PLAN
def test_plan_has_twenty_eight_devices_with_unique_names():
    names = [device.name for device in mirror.devices(mirror.grid_plan())]
    assert len(names) == 28 and len(set(names)) == 28


def test_plan_has_fourteen_nmos_and_fourteen_pmos():
    kinds = [strip.kind for strip in mirror.grid_plan().strips for _ in strip.devices]
    assert kinds.count("n") == 14 and kinds.count("p") == 14


def test_each_pmos_shares_the_poly_line_of_its_nmos():
    plan = mirror.grid_plan()
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    devices = {device.name: device for device in mirror.devices(plan)}
    for k in range(1, 15):
        nmos, pmos = devices[f"MN{k}"], devices[f"MP{k}"]
        assert nmos.gate == pmos.gate
        assert builder.gate_x[nmos.name][1] == builder.gate_x[pmos.name][1]


def test_order_holds_every_net_of_the_plan():
    plan = mirror.grid_plan()
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    builder.gate_columns(plan)
    builder.rail_taps()
    assert sorted(mirror.ORDER) == sorted(builder.terminals)


# SCHEMATIC NETLIST
@pytest.mark.netlists
def test_every_device_has_the_nets_of_the_schematic():
    assert mismatches(planned(mirror.grid_plan()), netlisted(NETLIST)) == []


@pytest.mark.netlists
def test_drain_and_source_in_either_order_match(tmp_path):
    path = edited(tmp_path, "MMN4 CO_N A nc2 VSS", "MMN4 nc2 A CO_N VSS")
    assert mismatches(planned(mirror.grid_plan()), netlisted(path)) == []


@pytest.mark.netlists
@pytest.mark.parametrize("old, new, name", [
    ("MMN4 CO_N A nc2 VSS", "MMN4 CO_N A nc1 VSS", "MN4"),
    ("MMP9 ps2 B ps3 VDD", "MMP9 ps2 C ps3 VDD", "MP9"),
    ("MMN11 S_N CO_N ns1 VSS", "MMN11 S_N CO_N ns1 VDD", "MN11"),
    ("MMN5 nc2 B VSS VSS sg13_lv_nmos w=0.64u", "MMN5 nc2 B VSS VSS sg13_lv_nmos w=0.5u", "MN5"),
])
def test_one_device_on_another_net_or_size_is_found(tmp_path, old, new, name):
    found = mismatches(planned(mirror.grid_plan()), netlisted(edited(tmp_path, old, new)))
    assert len(found) == 1 and found[0].startswith(f"{name}: ")


@pytest.mark.netlists
def test_missing_device_is_found(tmp_path):
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("MMP14 "))
    found = mismatches(planned(mirror.grid_plan()), netlisted(edited(tmp_path, line + "\n", "")))
    assert found == [f"MP14: plan {planned(mirror.grid_plan())['MP14']}, netlist None"]


@pytest.mark.netlists
def test_garbled_device_line_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot parse device line"):
        netlisted(edited(tmp_path, "MMN4 CO_N A nc2 VSS", "MMN4 CO_N A"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        netlisted(tmp_path / "fa_mirror_1.spice")
