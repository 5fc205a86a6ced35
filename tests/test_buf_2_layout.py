import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import sizing  # noqa: E402
from oscvsl.cells import buf_2  # noqa: E402
from oscvsl.layout import CellBuilder, Device  # noqa: E402
from oscvsl.schematic import netlist_devices  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "buf_2.spice"
KIND = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BODY = {"n": "VSS", "p": "VDD"}
LENGTH = 0.13              # um, the placer's only gate length


def planned(plan):
    """Model, gate, diffusion nets, body, length, total width and fingers of each schematic device, by name.

    A drawn device named MN2_1 is the first finger of MN2.
    """
    fingers = {}
    for strip in plan.strips:
        for device in strip.devices:
            fingers.setdefault(device.name.split("_")[0], []).append(
                (KIND[strip.kind], device.gate, frozenset((device.left, device.right)), BODY[strip.kind], LENGTH,
                 strip.width))
    found = {}
    for name, drawn in fingers.items():
        kinds = {finger[:5] for finger in drawn}
        if len(kinds) > 1:
            found[name] = ("fingers differ", len(drawn))
            continue
        found[name] = (*kinds.pop(), round(sum(finger[5] for finger in drawn), 4), len(drawn))
    return found


def netlisted(path):
    """The same of each device of an xschem netlist, whose instance names carry xschem's M prefix."""
    netlist_devices(str(path), "buf_2")
    found = {}
    for device in sizing.mos_devices(sizing.joined_lines(Path(path).read_text())):
        drain, gate, source, body = device.nodes
        length = round(sizing.spice_number(device.parameters["l"]) * 1e6, 4)
        width = round(sizing.spice_number(device.parameters["w"]) * 1e6, 4)
        found[device.name[1:]] = (device.model, gate, frozenset((drain, source)), body, length, width,
                                  int(device.parameters.get("ng", "1")))
    return found


def mismatches(plan, netlist):
    return [f"{name}: plan {plan.get(name)}, netlist {netlist.get(name)}"
            for name in sorted(plan.keys() | netlist.keys()) if plan.get(name) != netlist.get(name)]


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "buf_2.spice"
    path.write_text(text.replace(old, new))
    return path


# PLAN
def test_plan_draws_six_fingers_with_unique_names():
    names = [device.name for device in buf_2.devices(buf_2.grid_plan())]
    assert len(names) == 6 and len(set(names)) == 6


def test_plan_has_four_devices_two_of_them_in_two_fingers():
    fingers = {name: found[-1] for name, found in planned(buf_2.grid_plan()).items()}
    assert fingers == {"MN1": 1, "MP1": 1, "MN2": 2, "MP2": 2}


def test_plan_has_three_nmos_and_three_pmos_fingers():
    kinds = [strip.kind for strip in buf_2.grid_plan().strips for _ in strip.devices]
    assert kinds.count("n") == 3 and kinds.count("p") == 3


def test_each_pmos_shares_the_poly_line_of_its_nmos():
    plan = buf_2.grid_plan()
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    devices = {device.name: device for device in buf_2.devices(plan)}
    for name in ("1", "2_1", "2_2"):
        nmos, pmos = devices[f"MN{name}"], devices[f"MP{name}"]
        assert nmos.gate == pmos.gate
        assert builder.gate_x[nmos.name][1] == builder.gate_x[pmos.name][1]


def test_order_holds_every_net_of_the_plan():
    plan = buf_2.grid_plan()
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    builder.gate_columns(plan)
    builder.rail_taps()
    assert sorted(buf_2.ORDER) == sorted(builder.terminals)


def test_fingers_on_other_nets_are_found():
    plan = buf_2.grid_plan()
    plan.strips[1].devices[2] = Device("MP2_2", "A", "X", "VDD")
    assert planned(plan)["MP2"] == ("fingers differ", 2)


# SCHEMATIC NETLIST
@pytest.mark.netlists
def test_every_device_has_the_nets_of_the_schematic():
    assert mismatches(planned(buf_2.grid_plan()), netlisted(NETLIST)) == []


@pytest.mark.netlists
def test_drain_and_source_in_either_order_match(tmp_path):
    path = edited(tmp_path, "MMN2 X n1 VSS VSS", "MMN2 VSS n1 X VSS")
    assert mismatches(planned(buf_2.grid_plan()), netlisted(path)) == []


@pytest.mark.netlists
@pytest.mark.parametrize("old, new, name", [
    ("MMN1 n1 A VSS VSS", "MMN1 X A VSS VSS", "MN1"),
    ("MMP2 X n1 VDD VDD", "MMP2 X A VDD VDD", "MP2"),
    ("MMP1 n1 A VDD VDD", "MMP1 n1 A VDD VSS", "MP1"),
    ("sg13_lv_nmos w=1.0u l=0.13u ng=2", "sg13_lv_nmos w=1.01u l=0.13u ng=2", "MN2"),
    ("sg13_lv_pmos w=1.6u l=0.13u ng=2", "sg13_lv_pmos w=1.6u l=0.13u ng=1", "MP2"),
    ("sg13_lv_nmos w=0.5u l=0.13u ng=1", "sg13_lv_nmos w=0.5u l=0.14u ng=1", "MN1"),
])
def test_one_device_on_another_net_or_size_is_found(tmp_path, old, new, name):
    found = mismatches(planned(buf_2.grid_plan()), netlisted(edited(tmp_path, old, new)))
    assert len(found) == 1 and found[0].startswith(f"{name}: ")


@pytest.mark.netlists
def test_missing_device_is_found(tmp_path):
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("MMP2 "))
    found = mismatches(planned(buf_2.grid_plan()), netlisted(edited(tmp_path, line + "\n", "")))
    assert found == [f"MP2: plan {planned(buf_2.grid_plan())['MP2']}, netlist None"]


@pytest.mark.netlists
def test_garbled_device_line_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot parse device line"):
        netlisted(edited(tmp_path, "MMN2 X n1 VSS VSS", "MMN2 X n1"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        netlisted(tmp_path / "buf_2.spice")
