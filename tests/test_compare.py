import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import characterise as ch  # noqa: E402
from oscvsl import compare as cp  # noqa: E402
from oscvsl import measure  # noqa: E402
from oscvsl import sizing as sz  # noqa: E402

pytestmark = pytest.mark.benches

EXTRACTED = ROOT / "build" / "extracted"
CHARACTERISED = ROOT / "build" / "char" / "tt"
VDD = 1.2
INTERVAL_NS = cp.INTERVAL_NS["tt"]
EDGES = sz.sequence(cp.DRIVE)
DELAY_NS = 0.1
LEAKAGE_A = 1e-9
SUPPLY_A = 1e-6
ENERGY_TOLERANCE = 0.30   # the characteriser's internal energies are averages over side states


def built(path):
    assert path.exists(), f"{path} is missing: run `make` and `signoff extract signoff/oscvsl.toml " \
                          f"{' '.join(cp.KIT_CELLS)}` first"
    return path


# KIT ROW
KIT_FUNCTIONS = {"sg13g2_xor2_1": lambda pins: {"X": pins["A"] != pins["B"]},
                 "sg13g2_a22oi_1": lambda pins: {"Y": not (pins["A1"] and pins["A2"] or pins["B1"] and pins["B2"])},
                 "sg13g2_inv_1": lambda pins: {"Y": not pins["A"]}}


def kit_instances(lines):
    """(cell, {port: net}) of every instance of the kit row's subcircuit text."""
    header, *body, end = lines
    assert header.split() == [".subckt", cp.KIT_SUBCKT] + list(cp.SINGLE_PORTS)
    assert end.split()[0] == ".ends"
    found = []
    for line in body:
        name, *nets, cell = line.split()
        assert name.startswith("X") and cell in cp.KIT_CELLS
        found.append((cell, dict(zip(cp.KIT_CELLS[cell], nets, strict=True))))
    return found


def evaluate_kit(lines, a, b, c):
    """S and CO of the kit row's text at one vector, each instance taken as its kit cell's function."""
    instances = kit_instances(lines)
    nets = {"A": a, "B": b, "C": c}
    for _ in instances:
        for cell, pins in instances:
            inputs = {port: net for port, net in pins.items() if port not in ("X", "Y", "VDD", "VSS")}
            if all(net in nets for net in inputs.values()):
                for port, value in KIT_FUNCTIONS[cell]({port: nets[net] for port, net in inputs.items()}).items():
                    nets[pins[port]] = value
    return nets.get("S"), nets.get("CO")


def test_kit_row_wires_two_xor2_an_a22oi_and_an_inverter():
    instances = kit_instances(cp.kit_subckt())
    assert sorted(cell for cell, _ in instances) == ["sg13g2_a22oi_1", "sg13g2_inv_1", "sg13g2_xor2_1",
                                                     "sg13g2_xor2_1"]
    for _, pins in instances:
        assert (pins["VDD"], pins["VSS"]) == ("VDD", "VSS")
    xors = [pins for cell, pins in instances if cell == "sg13g2_xor2_1"]
    first = next(pins for pins in xors if {pins["A"], pins["B"]} == {"A", "B"})
    p = first["X"]
    second = next(pins for pins in xors if pins is not first)
    assert {second["A"], second["B"]} == {p, "C"} and second["X"] == "S"
    aoi = next(pins for cell, pins in instances if cell == "sg13g2_a22oi_1")
    assert {aoi["A1"], aoi["A2"]} == {"A", "B"} and {aoi["B1"], aoi["B2"]} == {p, "C"}
    inverter = next(pins for cell, pins in instances if cell == "sg13g2_inv_1")
    assert inverter["A"] == aoi["Y"] and inverter["Y"] == "CO"
    assert len({p, aoi["Y"], "A", "B", "C", "S", "CO"}) == 7


@pytest.mark.parametrize("change, adds", [(None, True), (("P C VDD", "P A VDD"), False),
                                           (("XS S P C", "XS S P B"), False)])
def test_kit_row_text_is_a_full_adder_and_a_miswired_one_is_not(change, adds):
    lines = cp.kit_subckt()
    if change:
        lines = [line.replace(*change) for line in lines]
        assert lines != cp.kit_subckt()
    vectors = [(a, b, c) for a in (False, True) for b in (False, True) for c in (False, True)]
    found = [evaluate_kit(lines, *vector) for vector in vectors]
    expected = [((a != b) != c, a and b or c and (a != b)) for a, b, c in vectors]
    assert (found == expected) == adds


def test_deck_cells_hold_the_kit_cells_and_the_row():
    lines = cp.netlist_lines([cp.KIT], built(EXTRACTED / "sg13g2_xor2_1.spice").parent)
    subckts = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    assert subckts == ["inv_1", "sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1", cp.KIT_SUBCKT]
    assert lines[-len(cp.kit_subckt()):] == cp.kit_subckt()


def test_kit_area_is_the_sum_of_the_kit_lef_sizes():
    assert cp.kit_area_um2() == pytest.approx((2 * 3.84 + 2.88 + 1.44) * 3.78, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (None, "No such file"),
    (lambda text: text.replace("MACRO sg13g2_a22oi_1", "MACRO sg13g2_a22oi_2"), "no MACRO sg13g2_a22oi_1"),
    (lambda text: text.replace("  SIZE 1.44 BY 3.78 ;", "  SIZE 1.44 BY 3.78 ;\n  SIZE 1.44 BY 3.78 ;"),
     "2 SIZE lines in sg13g2_inv_1"),
])
def test_missing_or_garbled_kit_lef_fails(tmp_path, change, message):
    lef = tmp_path / "kit.lef"
    if change:
        text = (Path(os.environ["PDK_ROOT"]) / cp.KIT_LEF).read_text()
        lef.write_text(change(text))
    with pytest.raises(cp.CompareError, match=message):
        cp.kit_area_um2(lef)


# EXTRACTED NETLISTS
def extracted_copy(tmp_path, cells):
    for cell in cells:
        shutil.copy(built(EXTRACTED / f"{cell}.spice"), tmp_path / f"{cell}.spice")
    return tmp_path


ALL_CELLS = ["inv_1", "fa_cvsl_1", *cp.KIT_CELLS]


@pytest.mark.parametrize("cell, change, message", [
    ("sg13g2_a22oi_1", None, "extracted sg13g2_a22oi_1: .*extracted netlist is missing"),
    ("fa_cvsl_1", None, "extracted fa_cvsl_1: .*extracted netlist is missing"),
    ("inv_1", None, "extracted inv_1: .*extracted netlist is missing"),
    ("sg13g2_xor2_1", lambda text: text.replace(".subckt sg13g2_xor2_1 X A B", ".subckt sg13g2_xor2_1 A B X"),
     "ports"),
    ("fa_cvsl_1", lambda text: text.replace("sg13_lv_nmos", "sg13_lv_nmoz", 1), "unknown model"),
    ("sg13g2_inv_1", lambda text: re.sub(r"(?m)^X\d.*\n", "", text), "holds no device"),
    ("sg13g2_xor2_1", lambda text: text.replace("Cw0 A B", "Cw0 A"), "cannot parse device line"),
])
def test_missing_or_garbled_extracted_netlist_fails(tmp_path, cell, change, message):
    folder = extracted_copy(tmp_path, ALL_CELLS)
    path = folder / f"{cell}.spice"
    if change is None:
        path.unlink()
    else:
        text = path.read_text()
        assert change(text) != text
        path.write_text(change(text))
    with pytest.raises(cp.CompareError, match=message):
        cp.netlist_lines(["fa_cvsl_1", cp.KIT], folder)


def test_all_cells_of_a_copy_read(tmp_path):
    folder = extracted_copy(tmp_path, ALL_CELLS)
    assert cp.netlist_lines(["fa_cvsl_1", cp.KIT], folder)


# SIGNOFF SETTINGS
def signoff_environment(monkeypatch, folder, **changes):
    settings = {"CORNER": "tt", "VDD": "1.2", "HEADER": str(folder / "header.spice"), "DIR": str(folder / "run"),
                "NETLIST": str(ROOT / "build" / "extracted" / "fa_mirror_1.spice")}
    settings.update(changes)
    for name, value in settings.items():
        if value is None:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)


@pytest.mark.parametrize("changes, message", [
    ({"CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"VDD": ""}, "SIGNOFF_VDD is not set"),
    ({"VDD": "1.2V"}, "not a number"),
    ({"VDD": "1.08"}, "the corner tt of the limits 1.2 V"),
    ({"CORNER": "ff"}, "no corner 'ff'"),
    ({"HEADER": "/nonexistent/header.spice"}, "corner header is missing"),
    ({"NETLIST": None}, "SIGNOFF_NETLIST is not set"),
])
def test_signoff_bench_refuses_a_wrong_setting(monkeypatch, tmp_path, changes, message):
    (tmp_path / "header.spice").write_text("* tt\n")
    signoff_environment(monkeypatch, tmp_path, **changes)
    with pytest.raises((cp.CompareError, sz.SizingError), match=message):
        cp.signoff_bench(["kit"])
    assert not (tmp_path / "run").exists()


def test_signoff_bench_fails_on_a_missing_adder_netlist_before_any_run(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    signoff_environment(monkeypatch, tmp_path)
    (tmp_path / "cells").mkdir()
    monkeypatch.setattr(cp, "EXTRACTED", extracted_copy(tmp_path / "cells", ["inv_1"]))
    with pytest.raises(cp.CompareError, match="extracted fa_cvsl_1: .*extracted netlist is missing"):
        cp.signoff_bench(["fa_cvsl_1"])
    assert not (tmp_path / "run").exists()


def test_signoff_bench_fails_when_a_measure_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(cp, "run", lambda *args, **kwargs: ({}, ["kit: no vector v(kit_fo4_s)"], 1.0))
    with pytest.raises(cp.CompareError, match="kit: no vector"):
        cp.signoff_bench(["kit"])


def test_an_unknown_adder_or_corner_fails(tmp_path):
    with pytest.raises(cp.CompareError, match="adders fa_cvsl_2"):
        cp.run(["fa_cvsl_2"], "tt", VDD, [], tmp_path)
    with pytest.raises(cp.CompareError, match="no interval for corner 'ff'"):
        cp.run(["kit"], "ff", VDD, [], tmp_path)


# WRITTEN WAVEFORMS
def write_raw(path, vectors, plot="Transient Analysis"):
    vectors = {name: np.atleast_1d(value) for name, value in vectors.items()}
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: written by test_compare", "Date: none", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def written_copy(logic, delays=None, ends=None):
    """Ideal waveforms of one copy on the walk under its own pin names: each output that switches crosses
    half of VDD DELAY_NS after its input unless delays gives (edge, output): ns, ends gives (edge, output):
    the level at which it stays after that edge, and the supply draws SUPPLY_A throughout."""
    delays, ends = delays or {}, ends or {}
    drive = sz.states_around(cp.DRIVE, EDGES)
    states = sz.states_around(logic, EDGES)
    first = logic.output_values(states[0])
    points = {pin: [(0.0, VDD if drive[0][pin] else 0.0)] for pin in cp.DRIVE.inputs}
    points.update({output: [(0.0, VDD if first[output] else 0.0)] for output in logic.outputs})
    for k in range(len(EDGES)):
        t0 = sz.start_ns(k, INTERVAL_NS) + sz.EDGE_AT_NS
        for pin in cp.DRIVE.inputs:
            if drive[k][pin] != drive[k + 1][pin]:
                points[pin] += [(t0, points[pin][-1][1]), (t0 + sz.RAMP_NS, VDD if drive[k + 1][pin] else 0.0)]
        old, new = logic.output_values(states[k]), logic.output_values(states[k + 1])
        for output in logic.outputs:
            if old[output] != new[output]:
                middle = t0 + sz.RAMP_NS / 2 + delays.get((k, output), DELAY_NS)
                level = ends.get((k, output), VDD if new[output] else 0.0)
                points[output] += [(middle - 0.01, points[output][-1][1]), (middle + 0.01, level)]
    stop = sz.start_ns(len(EDGES), INTERVAL_NS) + sz.EDGE_AT_NS / 2
    grid = np.array(sorted({t for values in points.values() for t, _ in values} | set(np.linspace(0, stop, 4001))))
    vectors = {"time": grid * 1e-9, "i(vdd)": np.full(grid.size, -SUPPLY_A)}
    for pin, values in points.items():
        t, v = zip(*values)
        vectors[f"v({pin.lower()})"] = np.interp(grid, t, v)
    return vectors


def switching(logic, k, rising=None):
    """An output that switches on edge k, rising when asked."""
    states = sz.states_around(logic, EDGES)
    old, new = logic.output_values(states[k]), logic.output_values(states[k + 1])
    return next(output for output in logic.outputs if old[output] != new[output]
                and (rising is None or new[output] == rising))


def written_run(folder, adders, leakage=None, **waves):
    """compare.raw with both copies of every adder on the same written waveforms, and an operating point file
    a vector, each adder drawing leakage[code] A there (LEAKAGE_A unless given)."""
    folder.mkdir(parents=True, exist_ok=True)
    leakage = leakage or {}
    vectors = {}
    for adder in adders:
        logic = cp.adder_logic(adder)
        copy = written_copy(logic, **waves)
        vectors["time"] = copy["time"]
        vectors.update({f"v({pin.lower()})": copy[f"v({pin.lower()})"] for pin in cp.DRIVE.inputs})
        for load in cp.LOADS:
            vectors.update({f"v({cp.output_net(adder, load, output).lower()})": copy[f"v({output.lower()})"]
                            for output in logic.outputs})
            vectors[f"{cp.supply(adder, load).lower()}#branch"] = copy["i(vdd)"]
    write_raw(folder / "compare.raw", vectors)
    for state in cp.DRIVE.states():
        code = cp.vector_code(state)
        point = {}
        for adder in adders:
            logic = cp.adder_logic(adder)
            levels = logic.output_values({pin: state[pin] for pin in logic.inputs})
            for load in cp.LOADS:
                point.update({f"v({cp.output_net(adder, load, output).lower()})": VDD if high else 0.0
                              for output, high in levels.items()})
                point[f"{cp.supply(adder, load).lower()}#branch"] = -leakage.get(code, LEAKAGE_A)
        write_raw(folder / f"op_{code}.raw", point, "Operating Point")
    return folder


def measured_copy(adder, **waves):
    logic = cp.adder_logic(adder)
    tops = cp.thresholds(adder, logic, "tt", VDD)
    return cp.measure_copy(written_copy(logic, **waves), adder, "fo4", logic, EDGES, VDD, INTERVAL_NS, tops)


def test_written_delays_energies_and_no_function_error():
    result = measured_copy("fa_cvsl_1")
    assert len(result["edges"]) == 48 and not result["errors"]
    for row in result["edges"]:
        assert list(row["delays_ns"].values()) == pytest.approx([DELAY_NS] * len(row["delays_ns"]), abs=1e-9)
        assert row["energy_fJ"] == pytest.approx(VDD * SUPPLY_A * INTERVAL_NS * 1e-9 * 1e15, rel=1e-9)
    assert result["energy_fJ"] == pytest.approx(VDD * SUPPLY_A * INTERVAL_NS * 1e-9 * 1e15, rel=1e-9)


@pytest.mark.parametrize("adder", ["kit", "fa_cvsl_1"])
@pytest.mark.parametrize("order", [(0.30, 0.20), (0.20, 0.30)])
def test_worst_arc_is_the_greater_delay_in_either_order(adder, order):
    logic = cp.adder_logic(adder)
    first, second = (5, switching(logic, 5)), (30, switching(logic, 30))
    result = measured_copy(adder, delays={first: order[0], second: order[1]})
    k, output = first if order[0] > order[1] else second
    worst = result["worst"]
    edge = EDGES[k]
    assert worst["delay_ns"] == pytest.approx(max(order), abs=1e-9)
    assert (worst["pin"], worst["edge"], worst["output"]) == (edge.pin, "rise" if edge.rising else "fall", output)
    assert worst["side"] == {pin: int(level) for pin, level in edge.before.items() if pin != edge.pin}


def test_reduced_swing_outputs_are_timed_at_half_the_stated_swing():
    logic = cp.adder_logic("fa_lscvsl_1")
    assert cp.thresholds("fa_lscvsl_1", logic, "tt", VDD) == {output: ch.STATED_SWING_V["tt"]
                                                               for output in logic.outputs}
    assert cp.thresholds("fa_lscvsl_1", logic, "ss", 1.08) == {output: ch.STATED_SWING_V["ss"]
                                                                for output in logic.outputs}
    assert set(cp.thresholds("fa_cvsl_1", cp.adder_logic("fa_cvsl_1"), "tt", VDD).values()) == {VDD}
    assert set(cp.thresholds("kit", cp.adder_logic("kit"), "tt", VDD).values()) == {VDD}

    # a written rising edge crosses half of 0.67 V before half of VDD
    k, output = 12, switching(logic, 12, rising=True)
    found = measured_copy("fa_lscvsl_1")["edges"][k]["delays_ns"][output]
    assert found == pytest.approx(DELAY_NS - 0.02 * (0.5 - ch.STATED_SWING_V["tt"] / 2 / VDD), abs=1e-6)


@pytest.mark.parametrize("adder", ["kit", "fa_cvsl_1"])
@pytest.mark.parametrize("share, errors", [(1.001, 0), (0.999, 1)])
def test_function_error_just_past_half_of_vdd_is_counted_and_just_inside_is_not(adder, share, errors):
    logic = cp.adder_logic(adder)
    k = 20
    output = switching(logic, k, rising=True)
    written = written_copy(logic, ends={(k, output): share * VDD / 2})
    found = cp.function_errors(written, logic, EDGES, VDD, INTERVAL_NS)
    assert [(j, name) for j, name, _ in found] == [(k + 1, output)] * errors


@pytest.mark.parametrize("share, fails", [(0.999, False), (1.001, True)])
def test_full_swing_output_just_past_two_percent_of_vdd_fails_as_an_interval_too_short(share, fails):
    logic = cp.adder_logic("kit")
    k = 20
    output = switching(logic, k, rising=True)
    ends = {(k, output): VDD - share * sz.SETTLED * VDD}
    if fails:
        with pytest.raises(cp.CompareError, match=f"kit fo4: {output} at .* interval {k + 1}, .*too short"):
            measured_copy("kit", ends=ends)
    else:
        assert not measured_copy("kit", ends=ends)["errors"]


def test_output_that_never_crosses_fails_the_delay():
    logic = cp.adder_logic("fa_cvsl_1")
    k = 20
    output = switching(logic, k, rising=True)
    with pytest.raises(cp.SwingError, match=f"{output} after edge {k + 1}: no rising crossing"):
        measured_copy("fa_cvsl_1", ends={(k, output): 0.4 * VDD})


# RUN ON WRITTEN FILES
@pytest.mark.parametrize("order", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_worst_leakage_vector_in_either_order(tmp_path, order):
    folder = written_run(tmp_path, ["kit", "fa_cvsl_1"], leakage={"010": order[0], "101": order[1]})
    results, failures = cp.measure_run(folder, ["kit", "fa_cvsl_1"], VDD, INTERVAL_NS, "tt")
    assert not failures
    worst = "010" if order[0] > order[1] else "101"
    lines = dict(line.split(" = ") for line in cp.figure_lines(results))
    for adder in ("kit", "fa_cvsl_1"):
        assert results[adder]["leakage_nW"]["000"] == pytest.approx(LEAKAGE_A * VDD * 1e9)
        assert float(lines[f"{adder}_leakage_worst_nW"]) == pytest.approx(max(order) * VDD * 1e9)
        assert f"{adder} worst leakage vector: A {worst[0]} B {worst[1]} C {worst[2]}" in cp.note_lines(results,
                                                                                                         "tt")


def test_figure_names_of_a_written_run(tmp_path):
    folder = written_run(tmp_path, ["kit"])
    results, failures = cp.measure_run(folder, ["kit"], VDD, INTERVAL_NS, "tt")
    assert not failures
    names = [line.split(" = ")[0] for line in cp.figure_lines(results)]
    assert names == ["kit_area_um2", "kit_fo4_worst_delay_ns", "kit_fo4_energy_fJ", "kit_fo4_function_errors",
                     "kit_100f_worst_delay_ns", "kit_100f_energy_fJ", "kit_100f_function_errors",
                     "kit_function_errors"] + [f"kit_leakage_{a}{b}{c}_nW" for a in "01" for b in "01" for c in "01"] \
        + ["kit_leakage_worst_nW"]


def test_negative_leakage_fails(tmp_path):
    folder = written_run(tmp_path, ["kit"], leakage={"011": -1e-12})
    _, failures = cp.measure_run(folder, ["kit"], VDD, INTERVAL_NS, "tt")
    assert len(failures) == 1 and "expected a positive leakage" in failures[0]


def truncate(path):
    path.write_bytes(path.read_bytes()[:-8])


def rewritten(path, plot, change):
    """A written rawfile with its vectors changed in place; source currents keep their #branch names."""
    vectors = {key: value for key, value in measure.read_raw(path).items() if not key.startswith("i(")}
    change(vectors)
    write_raw(path, vectors, plot)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "compare.raw").unlink(), "compare.raw: cannot read the rawfile"),
    (lambda folder: truncate(folder / "compare.raw"), "compare.raw: truncated"),
    (lambda folder: (folder / "compare.raw").write_text("Title: x\nValues:\n"), "ASCII data"),
    (lambda folder: (folder / "op_110.raw").unlink(), "kit: .*op_110.raw: cannot read the rawfile"),
    (lambda folder: truncate(folder / "op_001.raw"), "kit: .*op_001.raw: truncated"),
    (lambda folder: rewritten(folder / "op_001.raw", "Operating Point", lambda data: data.pop("v(kit_fo4_co)")),
     r"kit: .*op_001.raw: no vector v\(kit_fo4_co\)"),
    (lambda folder: rewritten(folder / "compare.raw", "Transient Analysis", lambda data: data.pop("v(kit_100f_s)")),
     r"kit: .*compare.raw: no vector v\(kit_100f_s\)"),
])
def test_missing_or_garbled_rawfile_fails(tmp_path, damage, message):
    folder = written_run(tmp_path, ["kit"])
    damage(folder)
    results, failures = cp.measure_run(folder, ["kit"], VDD, INTERVAL_NS, "tt")
    assert not results and len(failures) == 1 and re.search(message, failures[0])


def test_operating_point_on_the_wrong_side_fails(tmp_path):
    folder = written_run(tmp_path, ["kit"])
    rewritten(folder / "op_111.raw", "Operating Point",
              lambda data: data.update({"v(kit_100f_co)": np.array([0.499 * VDD])}))
    _, failures = cp.measure_run(folder, ["kit"], VDD, INTERVAL_NS, "tt")
    assert len(failures) == 1 and "kit 100f CO at 0.599 V at the operating point of vector 111" in failures[0]


# TABLE
def test_table_of_written_runs(tmp_path):
    folder = written_run(tmp_path / "run", ["kit"])
    results, _ = cp.measure_run(folder, ["kit"], VDD, INTERVAL_NS, "tt")
    (tmp_path / "figures.json").write_text(json.dumps(cp.record(results, "tt", VDD)))
    lines = cp.table([tmp_path / "figures.json"]).splitlines()
    assert len(lines) == 3 and lines[2].startswith("| kit | tt | 45.36 | 0.100 | 0.100 |")


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("{", "Expecting"),
                                           ('{"corner": "tt", "adders": {"kit": {}}}', "not a record")])
def test_table_of_a_missing_or_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "figures.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cp.CompareError, match=message):
        cp.table([path])


# RUN IN NGSPICE
def signoff_folder(folder):
    """The files that signoff hands a command bench at tt."""
    models, _ = ch.kit_paths()
    corner = ch.corner("tt")
    (folder / "header.spice").write_text(f"* tt\n.lib {models} mos_{corner['process']}\n.option seed=1\n"
                                         f".temp {corner['temp']:g}\n.param vdd={corner['vdd']:g}\n")
    return folder


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = signoff_folder(tmp_path_factory.mktemp("compare"))
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(ROOT / "build" / "extracted" / "fa_mirror_1.spice"))
    result = subprocess.run([sys.executable, "-m", "oscvsl.compare", "bench", "--adders", "fa_cvsl_1", "kit"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    results, failures = cp.measure_run(folder / "compare", ["fa_cvsl_1", "kit"], VDD, INTERVAL_NS, "tt")
    assert not failures
    return figures, results, result.stdout


def test_simulated_figures_and_the_kit_row_switches(simulated):
    figures, results, stdout = simulated
    assert figures["fa_cvsl_1_fo4_worst_delay_ns"] == f"{results['fa_cvsl_1']['fo4']['worst']['delay_ns']:.4f}"
    assert figures["kit_100f_energy_fJ"] == f"{results['kit']['100f']['energy_fJ']:.3f}"
    assert {figures[f"{adder}_function_errors"] for adder in ("fa_cvsl_1", "kit")} == {"0"}
    assert float(figures["kit_area_um2"]) == pytest.approx(45.36)
    assert "fa_cvsl_1 fo4 worst arc: " in stdout and "kit worst leakage vector: " in stdout
    for adder in ("fa_cvsl_1", "kit"):
        assert float(figures[f"{adder}_100f_worst_delay_ns"]) > float(figures[f"{adder}_fo4_worst_delay_ns"])


def test_energy_at_100_fF_is_c_v_squared_and_the_cell_own_share(simulated):
    _, results, _ = simulated
    rows = [row for row in results["fa_cvsl_1"]["100f"]["edges"]
            if row["pin"] == "A" and row["edge"] == "fall" and row["side"] == {"B": 0, "C": 1}]
    assert len(rows) == 2 and rows[0]["outputs"] == {"S": "rise", "S_N": "fall", "CO": "fall", "CO_N": "rise"}
    energy = sum(row["energy_fJ"] for row in rows) / len(rows)

    # the cell's own share from the characteriser at the bench's slew and 100 fF, on both rails of A
    record = json.loads(built(CHARACTERISED / "fa_cvsl_1.json").read_text())
    slew = sz.RAMP_NS * (ch.HIGH - ch.LOW)
    own = 0.0
    for output, direction in rows[0]["outputs"].items():
        for rail in ("A", "A_N"):
            table = np.array(record["internal_power"][output][rail][f"{direction}_power"])
            at_load = [np.interp(cp.CAPACITANCE_F * 1e12, record["loads"], row) for row in table]
            own += float(np.interp(slew, record["slews"], at_load)) * 1e3
    rising = sum(direction == "rise" for direction in rows[0]["outputs"].values())
    expected = rising * cp.CAPACITANCE_F * VDD ** 2 * 1e15 + own
    assert energy == pytest.approx(expected, rel=ENERGY_TOLERANCE)
    assert 2 * energy != pytest.approx(expected, rel=ENERGY_TOLERANCE)
    assert energy / 2 != pytest.approx(expected, rel=ENERGY_TOLERANCE)


def test_own_netlist_of_a_cell_is_read_in_place_of_the_folder(tmp_path):
    with pytest.raises(cp.CompareError, match="own.spice"):
        cp.extracted("inv_1", ["A", "Y", "VDD", "VSS"], ROOT / "build" / "extracted", {"inv_1": tmp_path / "own.spice"})


def test_reference_lines_beside_ours():
    def adder(area, energy, delay):
        return {"area_um2": area, **{load: {"energy_fJ": energy, "worst": {"delay_ns": delay}} for load in cp.LOADS}}

    lines = cp.reference_lines({"fa_cvsl_1": adder(50.0, 100.0, 1.0), "fa_lscvsl_1": adder(60.0, 80.0, 0.5)})
    assert lines[0].startswith("reference Table 1, low-swing against plain CVSL: area +14.2 %")
    assert lines[1] == ("ours at fo4, fa_lscvsl_1 against fa_cvsl_1: area +20.0 %, energy -20.0 %, delay -50.0 %, "
                        "energy-delay product -60.0 %")
    assert cp.reference_lines({"fa_cvsl_1": adder(50.0, 100.0, 1.0)}) == []
