import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import check_template, grid, lef  # noqa: E402
from oscvsl.cells import fa_cvsl_1  # noqa: E402
from oscvsl.cells import fa_lscvsl_1 as ls  # noqa: E402
from oscvsl.layout import CellPlan, Device, Pin, Strip  # noqa: E402

OUTPUTS = ("S", "S_N", "CO", "CO_N")
OPPOSITE = {"S": "S_N", "S_N": "S", "CO": "CO_N", "CO_N": "CO"}
PAIR = {"S": "sum", "S_N": "sum", "CO": "carry", "CO_N": "carry"}
ARRANGEMENTS = ("reference", "reference_outputs", "shared_leaker")


def by_name(plan):
    return {device.name: device for device in ls.devices(plan)}


def diffusions(device):
    return sorted((device.left, device.right))


def reference_node(arrangement, output):
    return f"ref_{PAIR[output]}" if arrangement == "shared_leaker" else f"ref_{output}"


# NETS
@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_plan_has_thirty_devices_with_unique_names(arrangement):
    names = [device.name for device in ls.devices(ls.grid_plan(arrangement))]
    assert len(names) == ls.DEVICES == 30 and len(set(names)) == 30


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_trees_are_those_of_fa_cvsl_1(arrangement):
    devices = by_name(ls.grid_plan(arrangement))
    for name, gate, left, right in fa_cvsl_1.CARRY + fa_cvsl_1.SUM:
        assert devices[name] == Device(name, gate, left, right)


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_each_pmos_pulls_its_inner_node_from_vdd(arrangement):
    pmos = [device for strip in ls.grid_plan(arrangement).strips if strip.kind == "p" for device in strip.devices]
    assert len(pmos) == 4
    drains = {}
    for device in pmos:
        inner = next(net for net in (device.left, device.right) if net != "VDD")
        assert diffusions(device) == sorted(("VDD", inner))
        drains[inner] = device
    assert sorted(drains) == sorted(f"x_{output}" for output in OUTPUTS)
    for output in OUTPUTS:
        gate = drains[f"x_{output}"].gate
        assert gate == (OPPOSITE[output] if arrangement == "reference_outputs" else f"x_{OPPOSITE[output]}")


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_each_series_device_joins_inner_node_and_output_under_its_reference(arrangement):
    devices = by_name(ls.grid_plan(arrangement))
    for k, output in enumerate(OUTPUTS, 1):
        series = devices[f"MS{k}"]
        assert diffusions(series) == sorted((f"x_{output}", output))
        assert series.gate == reference_node(arrangement, output)


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_diodes_have_drain_and_gate_on_vdd_and_charge_the_reference_nodes(arrangement):
    devices = [device for device in ls.devices(ls.grid_plan(arrangement)) if device.name.startswith("MD")]
    nodes = sorted({reference_node(arrangement, output) for output in OUTPUTS})
    assert len(devices) == len(nodes)
    assert sorted(next(net for net in diffusions(d) if net != "VDD") for d in devices) == nodes
    for device in devices:
        assert device.gate == "VDD" and "VDD" in (device.left, device.right)


def test_shared_reference_nodes_have_an_off_leaker_each():
    leakers = [device for device in ls.devices(ls.grid_plan("shared_leaker")) if device.name.startswith("ML")]
    assert sorted(diffusions(device) for device in leakers) == [["VSS", "ref_carry"], ["VSS", "ref_sum"]]
    assert all(device.gate == "VSS" for device in leakers)


@pytest.mark.parametrize("arrangement", ARRANGEMENTS[:2])
def test_unshared_arrangements_have_no_leaker(arrangement):
    assert not [device for device in ls.devices(ls.grid_plan(arrangement)) if device.name.startswith("ML")]


def test_wrong_arrangement_name_fails():
    with pytest.raises(ValueError, match="no arrangement 'reference_shared'"):
        ls.grid_plan("reference_shared")
    with pytest.raises(ValueError, match="no arrangement"):
        ls.layout_verdict("", 1.0, 0.3, 0.3, 0.13)


def test_leaker_size_only_for_shared_leaker():
    with pytest.raises(ValueError, match="takes no leaker"):
        ls.layout_verdict("reference", 1.0, 0.3, 0.3, 0.13, leaker=(0.15, 0.13))
    with pytest.raises(ValueError, match="needs leaker"):
        ls.layout_verdict("shared_leaker", 1.0, 0.3, 0.3, 0.13)


# DRAWABILITY
@pytest.mark.parametrize("arrangement", ARRANGEMENTS[:2])
def test_diode_gates_are_tied_to_vdd(arrangement):
    assert ls.rail_gates(ls.grid_plan(arrangement)) == []


def test_leaker_gates_on_vss_are_not_drawn():
    verdict = ls.layout_verdict("shared_leaker", 1.0, 0.3, 0.3, 0.13, leaker=(0.15, 0.13))
    assert verdict["wired"] is False and verdict["tracks"] == []
    assert verdict["why"] == "not drawn: the placer cannot tie a gate to a rail (ML2, ML1)"
    assert verdict["area_um2"] > 0 and verdict["sites"] > 0


def test_plan_without_gates_on_a_rail_passes_the_rail_check():
    assert ls.rail_gates(fa_cvsl_1.grid_plan()) == []


def test_long_leaker_and_long_pmos_are_not_drawn():
    verdict = ls.layout_verdict("shared_leaker", 1.0, 0.3, 0.3, 0.25, leaker=(0.15, 1.0))
    assert "no PMOS of L = 0.25 um" in verdict["why"] and "no NMOS of L = 1 um for the leakers" in verdict["why"]
    drawn_length = ls.layout_verdict("shared_leaker", 1.0, 0.3, 0.3, 0.13, leaker=(0.15, 0.13))
    assert "L = " not in drawn_length["why"]


def test_narrow_pmos_contacts_crowd_the_vdd_rail():
    narrow = ls.placed(ls.grid_plan("reference", w_p=0.18))
    assert ls.crowded_terminals(narrow) == ["x_CO", "x_CO_N", "x_S_N", "x_S"]
    assert ls.crowded_terminals(ls.placed(ls.grid_plan("reference", w_p=0.19))) == []


def diode_under_pmos(shift):
    return CellPlan(name="strap_case", strips=[
        Strip("n", 0.3, [Device("MD", "r", "VDD", "r")], x=1.0),
        Strip("p", 0.3, [Device("MP", "a", "b", "VDD")], over=(0, 0, shift)),
    ], width_sites=6)


@pytest.mark.parametrize("shift", [0.33, -0.84])
def test_vdd_strap_within_spacing_of_a_pmos_is_found(shift):
    plan = diode_under_pmos(shift)
    assert ls.straps_under_pmos(plan, ls.placed(plan)) == [f"MD at x = {1.15:g} um"]


@pytest.mark.parametrize("shift", [0.34, -0.85])
def test_vdd_strap_at_spacing_from_a_pmos_passes(shift):
    plan = diode_under_pmos(shift)
    assert ls.straps_under_pmos(plan, ls.placed(plan)) == []


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_diode_straps_stay_clear_of_the_pmos_pairs(arrangement):
    plan = ls.grid_plan(arrangement)
    assert ls.straps_under_pmos(plan, ls.placed(plan)) == []


def columns_of(plan, builder):
    nets = {}
    for (index, column), x in builder.strap_x.items():
        strip = plan.strips[index]
        nets.setdefault(([strip.devices[0].left] + [device.right for device in strip.devices])[column], []).append(x)
    return nets


def test_each_pull_up_group_stands_at_its_own_end():
    plan = ls.grid_plan()
    builder = ls.placed(plan)
    nets = columns_of(plan, builder)
    trees = {name: [x for (index, _), x in builder.strap_x.items() if plan.strips[index].devices[0].name == name]
             for name in ("MN15", "MN2")}
    assert max(trees["MN15"]) < min(trees["MN2"])
    for output in ("CO", "CO_N"):
        assert max(nets[f"x_{output}"] + nets[f"ref_{output}"]) < min(trees["MN15"])
    for output in ("S", "S_N"):
        assert min(nets[f"x_{output}"] + nets[f"ref_{output}"]) > max(trees["MN2"])


def test_draw_refuses_a_cell_it_cannot_draw(monkeypatch, tmp_path):
    plan = ls.grid_plan("shared_leaker")
    monkeypatch.setattr(ls, "grid_plan", lambda: plan)
    with pytest.raises(grid.WiringError, match="not drawn: the placer cannot tie a gate to a rail"):
        ls.draw(tmp_path)
    assert not list(tmp_path.iterdir())


# WIRING VERDICT
def test_wiring_failure_is_reported(monkeypatch):
    def refuse(plan, attempts=3):
        raise grid.WiringError("fa_lscvsl_1: 4 of 25 nets still in conflict")
    monkeypatch.setattr(grid, "wire", refuse)
    verdict = ls.wired_verdict(ls.grid_plan())
    assert verdict == {"wired": False, "tracks": [], "why": "fa_lscvsl_1: 4 of 25 nets still in conflict"}


def test_generator_failure_is_not_wired(monkeypatch):
    def crash(plan, attempts=3):
        raise RuntimeError("fa_lscvsl_1: terminal of x_CO has no legal grid node")
    monkeypatch.setattr(grid, "wire", crash)
    verdict = ls.wired_verdict(ls.grid_plan())
    assert verdict["wired"] is False and verdict["why"].startswith("the generator fails: ")


def inverter():
    return CellPlan(name="fa_lscvsl_1", strips=[
        Strip("n", 0.5, [Device("MN1", "A", "VSS", "Y")]),
        Strip("p", 0.5, [Device("MP1", "A", "VDD", "Y")], over=(0, 0, 0.51)),
    ], pins=[Pin("A", None, None), Pin("Y", None, None)], width_sites=5,
        layers=("GatPoly", "Metal1", "Metal2", "Metal3"), align=True)


@pytest.fixture(scope="module")
def wired_inverter():
    return grid.wire(inverter())


def symbols(folder, pins_of):
    shutil.copy(ROOT / "xschem" / f"{pins_of}.sym", folder / "fa_lscvsl_1.sym")
    return str(folder)


def test_wired_cell_clean_in_the_template_check(monkeypatch, tmp_path, wired_inverter):
    monkeypatch.setattr(grid, "wire", lambda plan, attempts=3: wired_inverter)
    monkeypatch.setattr(ls, "SYMBOLS", symbols(tmp_path, "inv_1"))
    verdict = ls.wired_verdict(inverter(), gds_dir=tmp_path)
    assert verdict == {"wired": True, "tracks": grid.metal3_tracks(wired_inverter[0]),
                       "why": "wired on the grid and clean in the template check"}
    assert (tmp_path / "fa_lscvsl_1.gds").is_file()


def test_wired_cell_with_template_faults_is_not_wired(monkeypatch, tmp_path, wired_inverter):
    monkeypatch.setattr(grid, "wire", lambda plan, attempts=3: wired_inverter)
    monkeypatch.setattr(ls, "SYMBOLS", symbols(tmp_path, "inv_1"))
    monkeypatch.setattr(ls.check_template, "check_cell", lambda *args: ["fa_lscvsl_1: one", "fa_lscvsl_1: two"])
    verdict = ls.wired_verdict(inverter())
    assert verdict["wired"] is False
    assert verdict["why"] == "wired, but the template check finds 2 faults: fa_lscvsl_1: one"


def test_wired_cell_with_pins_other_than_its_symbol_is_not_wired(monkeypatch, tmp_path, wired_inverter):
    monkeypatch.setattr(grid, "wire", lambda plan, attempts=3: wired_inverter)
    monkeypatch.setattr(ls, "SYMBOLS", symbols(tmp_path, "fa_cvsl_1"))
    verdict = ls.wired_verdict(inverter())
    assert verdict["wired"] is False
    assert verdict["why"].startswith("wired, but no LEF is written") and "differ from labelled pins" in verdict["why"]


def test_wired_cell_without_a_symbol_is_not_wired(monkeypatch, tmp_path, wired_inverter):
    monkeypatch.setattr(grid, "wire", lambda plan, attempts=3: wired_inverter)
    monkeypatch.setattr(ls, "SYMBOLS", str(tmp_path))
    verdict = ls.wired_verdict(inverter())
    assert verdict["wired"] is False and verdict["why"].startswith("wired, but no LEF is written")
