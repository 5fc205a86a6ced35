import json
import math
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
from oscvsl import measure  # noqa: E402
from oscvsl import sizing as sz  # noqa: E402
from oscvsl.logic import cell_logic  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "build" / "char" / "tt"
FAULTS = ROOT / "tests" / "faults"
DELAY_TOLERANCE = 0.25    # bench against characteriser, a factor of 2 lies well outside
ENERGY_TOLERANCE = 0.30   # the characteriser's entries are averages over side states


def built(path):
    assert path.exists(), f"{path} is missing: run `make` first"
    return path


def schematic_text():
    return built(SCHEMATIC / "fa_cvsl_1.spice").read_text()


def devices(text):
    return sz.mos_devices(sz.joined_lines(text))


# NETLIST
def test_netlist_at_sets_every_device_and_keeps_the_rest():
    text = schematic_text()
    sized = sz.netlist_at(text, 0.8, 0.2, 0.18)
    before, after = devices(text), devices(sized)
    assert len(after) == len(before) == 22
    for old, new in zip(before, after):
        assert (new.name, new.nodes, new.model) == (old.name, old.nodes, old.model)
        if new.model == "sg13_lv_nmos":
            assert (new.parameters["w"], new.parameters["l"]) == ("0.8u", old.parameters["l"])
        else:
            assert (new.parameters["w"], new.parameters["l"]) == ("0.2u", "0.18u")
    assert [line for line in sized.splitlines() if not line.startswith("MM")] == \
        [line for line in text.splitlines() if not line.startswith("MM")]


def test_netlist_with_a_device_line_short_of_a_node_fails():
    text = schematic_text()
    garbled = text.replace("MMN7 S_N A_N sy1 VSS", "MMN7 S_N A_N sy1", 1)
    assert garbled != text
    with pytest.raises(sz.SizingError, match="cannot read"):
        sz.netlist_at(garbled, 0.8, 0.2, 0.18)


def test_netlist_with_a_device_without_width_fails():
    garbled = schematic_text().replace("w=1.0u ", "", 1)
    with pytest.raises(sz.SizingError, match="no w or l"):
        sz.netlist_at(garbled, 0.8, 0.2, 0.18)


def test_netlist_without_pmos_or_without_devices_fails():
    lines = schematic_text().splitlines()
    without_pmos = "\n".join(line for line in lines if "sg13_lv_pmos" not in line)
    with pytest.raises(sz.SizingError, match="no sg13_lv_pmos"):
        sz.netlist_at(without_pmos, 0.8, 0.2, 0.18)
    without_devices = "\n".join(line for line in lines if not line.startswith("MM"))
    with pytest.raises(sz.SizingError, match="no sg13_lv_nmos and no sg13_lv_pmos"):
        sz.netlist_at(without_devices, 0.8, 0.2, 0.18)


# MISMATCH
def test_sigma_from_the_kit_file():
    nmos = sz.Mos("XM1", ["d", "g", "s", "b"], "sg13_lv_nmos", {"w": "0.5u", "l": "0.13u"}, 0)
    assert sz.sigma_v(nmos, sz.delvto_mm()) == pytest.approx(0.0039 / math.sqrt(0.065), rel=1e-9)
    pmos = sz.Mos("XM2", ["d", "g", "s", "b"], "sg13_lv_pmos", {"w": "0.3u", "l": "0.13u", "m": "2"}, 0)
    assert sz.sigma_v(pmos, sz.delvto_mm()) == pytest.approx(0.0022 / math.sqrt(2 * 0.039), rel=1e-9)


def test_missing_delvto_parameter_fails(tmp_path):
    library = ch.kit_paths()[0].parent / sz.MISMATCH_LIB
    copy = tmp_path / sz.MISMATCH_LIB
    text = library.read_text()
    copy.write_text(re.sub(r"(?m)^\.param sg13g2_lv_pmos_delvto_mm.*\n", "", text))
    assert copy.read_text() != text
    with pytest.raises(sz.SizingError, match="0 definitions of sg13g2_lv_pmos_delvto_mm"):
        sz.delvto_mm(copy)
    with pytest.raises(sz.SizingError):
        sz.delvto_mm(tmp_path / "none.lib")


@pytest.mark.parametrize("true_stronger", [True, False])
def test_gate_offsets_make_nmos_weaker_and_one_pmos_side_stronger(true_stronger):
    constants = sz.delvto_mm()
    text = schematic_text()
    shifted = sz.with_offsets(text, constants, true_stronger)
    offsets = {name: float(volts) for name, volts in
               re.findall(r"(?m)^V(\w+)_offset \S+ \S+ (\S+)$", shifted)}
    for device in devices(text):
        four = sz.SIGMAS * sz.sigma_v(device, constants)
        if device.model == "sg13_lv_nmos":
            expected = -four
        else:
            on_true_rail = {device.nodes[0], device.nodes[2]} & {"S", "CO"}
            expected = -four if bool(on_true_rail) == true_stronger else four
        assert offsets.pop(device.name) == pytest.approx(expected, rel=1e-5)
    assert not offsets


# SEQUENCE
def test_sequence_toggles_every_input_from_every_vector_and_back():
    logic = cell_logic("fa_cvsl_1")
    edges = sz.sequence(logic)
    assert len(edges) == 48
    states = sz.states_around(logic, edges)
    assert states[0] == states[-1]
    for edge, before in zip(edges, states):
        assert {pin: before[pin] for pin in logic.free_inputs} == edge.before
        assert edge.rising != edge.before[edge.pin]
    pairs = {}
    for edge in edges:
        key = tuple(edge.before.values()), edge.pin
        pairs[key] = pairs.get(key, 0) + 1
    assert len(pairs) == 24 and set(pairs.values()) == {2}


# CHOICE
def point(w_n, delay, area, wired=True, flips=True):
    return {"w_n": w_n, "w_p": 0.2, "l_p": 0.18, "delay_tt_ns": delay, "area_um2": area,
            "wired": wired, "flips": flips}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_area_near_the_best_delay_is_chosen_in_either_order(order):
    points = [point(1.2, 0.40, 30.0), point(0.8, 0.42, 25.0)]
    assert sz.choose([points[k] for k in order]) is points[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_delay_wins_when_the_smaller_area_is_far(order):
    points = [point(1.2, 0.40, 30.0), point(0.8, 0.50, 25.0)]
    assert sz.choose([points[k] for k in order]) is points[0]


def test_just_inside_ten_percent_is_a_candidate_and_just_past_is_not():
    inside = [point(1.2, 0.400, 30.0), point(0.8, 0.4399, 25.0)]
    past = [point(1.2, 0.400, 30.0), point(0.8, 0.4401, 25.0)]
    assert sz.choose(inside) is inside[1]
    assert sz.choose(past) is past[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ties_go_to_the_lower_delay_then_the_lower_nmos_width(order):
    delays = [point(1.0, 0.41, 25.0), point(0.8, 0.42, 25.0)]
    assert sz.choose([delays[k] for k in order]) is delays[0]
    widths = [point(1.0, 0.41, 25.0), point(0.8, 0.41, 25.0)]
    assert sz.choose([widths[k] for k in order]) is widths[1]


def test_unwired_or_failing_points_are_passed_over_even_when_fastest():
    points = [point(1.2, 0.30, 20.0, wired=False), point(1.0, 0.31, 20.0, flips=False), point(0.8, 0.40, 30.0)]
    assert sz.choose(points) is points[2]


def test_no_candidate_or_a_missing_field_fails():
    with pytest.raises(sz.SizingError, match="none of 2 points"):
        sz.choose([point(1.2, 0.30, 20.0, wired=False), point(1.0, 0.31, 20.0, flips=False)])
    incomplete = point(0.8, 0.40, 30.0)
    del incomplete["area_um2"]
    with pytest.raises(sz.SizingError, match="point 1 has no area_um2"):
        sz.choose([point(1.2, 0.30, 20.0), incomplete])


# LAYOUT VERDICT OF A SIZE
def trial(gap, wired, area=50.0, why="wired on the grid and clean in the template check"):
    return {"gap_um": gap, "area_um2": area + 3.36 * gap, "wired": wired, "why": why,
            "tracks": [1.05, 1.47] if wired else []}


@pytest.mark.parametrize("wired", [(True, False), (False, True)])
def test_the_first_wired_gap_in_trial_order_is_the_verdict(wired):
    trials = [trial(0.48, wired[0]), trial(0.96, wired[1])]
    assert sz.first_wired(trials) is trials[wired.index(True)]
    both = [trial(0.48, True), trial(0.96, True)]
    assert sz.first_wired(both) is both[0]
    assert sz.first_wired(both[::-1]) is both[1]


def test_no_wired_gap_says_why_and_has_no_gap():
    trials = [trial(0.0, False, why="2 of 17 nets still in conflict"), trial(0.48, False, why="pin B holds 1")]
    verdict = sz.first_wired(trials)
    assert verdict["wired"] is False and verdict["gap_um"] is None and verdict["tracks"] == []
    assert verdict["why"] == "not wired at any gap of 0 to 0.48 um; at gap 0 um: 2 of 17 nets still in conflict"
    same = [trial(0.0, False, why="not drawn"), trial(0.48, False, why="not drawn")]
    assert sz.first_wired(same)["why"] == "not wired at any gap of 0 to 0.48 um; not drawn"


def test_no_trial_or_a_trial_short_of_a_field_fails():
    with pytest.raises(sz.SizingError, match="no layout trial"):
        sz.first_wired([])
    short = trial(0.48, True)
    del short["tracks"]
    with pytest.raises(sz.SizingError, match="has no tracks"):
        sz.first_wired([trial(0.0, False), short])


def test_a_verdict_short_of_a_field_fails(monkeypatch):
    monkeypatch.setattr(sz, "layout_judge", lambda: (lambda w_n, w_p, l_p, gap: {"area_um2": 1.0, "wired": False,
                                                                                 "why": "x"}, (0.0,)))
    with pytest.raises(sz.SizingError, match="gap 0.96 um: layout_verdict gave no tracks"):
        sz.layout_trial(1.0, 0.3, 0.13, 0.96)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_arc_is_the_greatest_delay_in_either_order(order):
    rows = [{"pin": "A", "edge": "rise", "side": {"B": 0, "C": 1}, "outputs": {"S": "fall", "CO": "rise"},
             "delays_ns": {"S": 0.20, "CO": 0.51}},
            {"pin": "C", "edge": "fall", "side": {"A": 1, "B": 0}, "outputs": {"S_N": "fall"},
             "delays_ns": {"S_N": 0.50}}]
    worst = sz.worst_arc([rows[k] for k in order])
    assert (worst["pin"], worst["edge"], worst["output"], worst["delay_ns"]) == ("A", "rise", "CO", 0.51)
    assert worst["side"] == {"B": 0, "C": 1} and worst["output_edge"] == "rise"


# MEASUREMENT ON A WRITTEN RAWFILE
VDD = 1.2
INTERVAL_NS = sz.INTERVAL_NS["tt"]
SUPPLY_A = 1e-6


def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: written by test_sizing", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def written_bench(path, off=None):
    """Ideal waveforms of the sequence: output (k, output) crosses 50 % at 0.1 + 0.002 k ns after the
    input, a constant supply current, and off = (k, output, volts) leaving one output short of its rail."""
    logic = cell_logic("fa_cvsl_1")
    edges = sz.sequence(logic)
    states = sz.states_around(logic, edges)
    levels = {**states[0], **logic.output_values(states[0])}
    points = {pin: [(0.0, VDD if levels[pin] else 0.0)] for pin in logic.inputs + logic.outputs}
    delays = {}
    for k, edge in enumerate(edges):
        t0 = sz.start_ns(k, INTERVAL_NS) + sz.EDGE_AT_NS
        for pin in logic.inputs:
            if states[k][pin] != states[k + 1][pin]:
                points[pin] += [(t0, points[pin][-1][1]), (t0 + sz.RAMP_NS, VDD if states[k + 1][pin] else 0.0)]
        old, new = logic.output_values(states[k]), logic.output_values(states[k + 1])
        for output in logic.outputs:
            if old[output] != new[output]:
                delays[k, output] = 0.1 + 0.002 * k
                middle = t0 + sz.RAMP_NS / 2 + delays[k, output]
                level = VDD if new[output] else 0.0
                if off and off[:2] == (k, output):
                    level += -off[2] if new[output] else off[2]
                points[output] += [(middle - 0.01, points[output][-1][1]), (middle + 0.01, level)]
    stop = sz.start_ns(len(edges), INTERVAL_NS) + sz.EDGE_AT_NS / 2
    grid = sorted({t for values in points.values() for t, _ in values} | set(np.linspace(0, stop, 2001)))
    time = np.array(grid)
    vectors = {"time": time * 1e-9, "i(vdd)": np.full(time.size, -SUPPLY_A)}
    for pin, values in points.items():
        t, v = zip(*values)
        vectors[f"v({pin.lower()})"] = np.interp(time, t, v)
    write_raw(path, vectors)
    return logic, edges, delays


def test_delays_energies_and_worst_arc_of_a_written_rawfile(tmp_path):
    logic, edges, delays = written_bench(tmp_path / "bench.raw")
    result = sz.measure_delays(tmp_path / "bench.raw", logic, edges, VDD, INTERVAL_NS)
    for k, row in enumerate(result["edges"]):
        assert row["delays_ns"] == pytest.approx({o: d for (j, o), d in delays.items() if j == k}, abs=1e-9)
        assert row["energy_fJ"] == pytest.approx(VDD * SUPPLY_A * INTERVAL_NS * 1e-9 * 1e15, rel=1e-9)
    assert result["energy_fJ"] == pytest.approx(VDD * SUPPLY_A * INTERVAL_NS * 1e-9 * 1e15, rel=1e-9)
    assert result["worst"]["delay_ns"] == pytest.approx(max(delays.values()), abs=1e-9)


def switching_output(logic, edges, k):
    states = sz.states_around(logic, edges)
    old, new = logic.output_values(states[k]), logic.output_values(states[k + 1])
    return next(output for output in logic.outputs if old[output] != new[output])


@pytest.mark.parametrize("share, fails", [(0.999, False), (1.001, True)])
def test_output_just_past_two_percent_of_vdd_fails_the_delay_run(tmp_path, share, fails):
    logic = cell_logic("fa_cvsl_1")
    edges = sz.sequence(logic)
    output = switching_output(logic, edges, 20)
    written_bench(tmp_path / "bench.raw", off=(20, output, share * sz.SETTLED * VDD))
    if fails:
        with pytest.raises(sz.SizingError, match=f"{output} at .* after edge 21 .*too short"):
            sz.measure_delays(tmp_path / "bench.raw", logic, edges, VDD, INTERVAL_NS)
    else:
        sz.measure_delays(tmp_path / "bench.raw", logic, edges, VDD, INTERVAL_NS)


@pytest.mark.parametrize("share, misses", [(0.999, 0), (1.001, 1)])
def test_output_just_past_ten_percent_of_vdd_is_a_flip_failure(tmp_path, share, misses):
    logic = cell_logic("fa_cvsl_1")
    edges = sz.sequence(logic)
    output = switching_output(logic, edges, 20)
    written_bench(tmp_path / "bench.raw", off=(20, output, share * sz.FLIPPED * VDD))
    data = sz.read_bench(tmp_path / "bench.raw", logic)
    found = sz.misses(data, logic, sz.states_around(logic, edges), VDD, INTERVAL_NS, sz.FLIPPED)
    assert [(k, name) for k, name, _ in found] == [(21, output)] * misses


def test_garbled_rawfile_fails(tmp_path):
    logic, edges, _ = written_bench(tmp_path / "bench.raw")
    raw = tmp_path / "bench.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match="truncated"):
        sz.measure_delays(raw, logic, edges, VDD, INTERVAL_NS)


# CONFIRM DECK AGAINST THE CHARACTERISER
def confirm(folder, **changes):
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
    environment.update(changes)
    return subprocess.run([sys.executable, "-m", "oscvsl.sizing", "confirm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def signoff_folder(folder):
    """The files that signoff hands a command bench at tt."""
    models, _ = ch.kit_paths()
    corner = ch.corner("tt")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* tt\n.lib {models} mos_{corner['process']}\n.option seed=1\n"
                                         f".temp {corner['temp']:g}\n.param vdd={corner['vdd']:g}\n")
    shutil.copy(built(EXTRACTED / "fa_cvsl_1.spice"), folder / "cells.spice")
    return folder


@pytest.fixture(scope="module")
def confirmed(tmp_path_factory):
    folder = signoff_folder(tmp_path_factory.mktemp("confirm"))
    result = confirm(folder)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    logic = cell_logic("fa_cvsl_1")
    bench = sz.measure_delays(folder / "delay" / "bench.raw", logic, sz.sequence(logic), 1.2, INTERVAL_NS)
    return figures, bench


def characterised(name):
    return json.loads(built(RESULTS / f"{name}.json").read_text())


def at_bench_point(record, table):
    """A characteriser table at the bench's input slew and FO4 load of inv_1."""
    load = sz.FANOUT * characterised("inv_1")["pins"]["A"]["capacitance"]
    slew = sz.RAMP_NS * (ch.HIGH - ch.LOW)
    rows = [np.interp(load, record["loads"], row) for row in np.array(table)]
    return float(np.interp(slew, record["slews"], rows))


@pytest.mark.benches
def test_confirm_prints_the_bench_figures_with_the_corner(confirmed):
    figures, bench = confirmed
    assert set(figures) == {"worst_arc_tt_ns", "energy_tt_fJ", "flip_failures_tt"}
    assert float(figures["worst_arc_tt_ns"]) == pytest.approx(bench["worst"]["delay_ns"], abs=1e-4)
    assert float(figures["energy_tt_fJ"]) == pytest.approx(bench["energy_fJ"], abs=1e-3)
    assert int(figures["flip_failures_tt"]) >= 0


@pytest.mark.benches
def test_one_arc_delay_agrees_with_the_characteriser_and_the_other_edge_does_not(confirmed):
    _, bench = confirmed
    record = characterised("fa_cvsl_1")
    logic = cell_logic("fa_cvsl_1")
    arc = next(a for a in logic.arcs() if (a.pin, a.output, a.sense) == ("A", "S", "negative_unate"))
    entry = next(e for e in record["arcs"] if (e["pin"], e["output"], e["sense"]) == ("A", "S", "negative_unate"))
    sides = [{pin: int(level) for pin, level in side.items()} for side in arc.side_states]
    delays = [row["delays_ns"]["S"] for row in bench["edges"]
              if row["pin"] == "A" and row["edge"] == "fall" and row["side"] in sides]
    assert len(delays) == 2 * len(sides)

    # A falls and S rises, the slowest side state as in the characteriser
    delay = max(delays)
    assert delay == pytest.approx(at_bench_point(record, entry["cell_rise"]), rel=DELAY_TOLERANCE)
    assert delay != pytest.approx(at_bench_point(record, entry["cell_fall"]), rel=DELAY_TOLERANCE)


@pytest.mark.benches
def test_one_edge_energy_agrees_with_the_characteriser(confirmed):
    _, bench = confirmed
    record = characterised("fa_cvsl_1")
    rows = [row for row in bench["edges"] if row["pin"] == "A" and row["edge"] == "fall"
            and row["side"] == {"B": 0, "C": 1}]
    assert len(rows) == 2 and len(rows[0]["outputs"]) == 4
    energy = sum(row["energy_fJ"] for row in rows) / len(rows)

    # internal energy of every output on both rails, and the FO4 load of each rising output
    load_pf = sz.FANOUT * characterised("inv_1")["pins"]["A"]["capacitance"]
    expected = 0.0
    for output, direction in rows[0]["outputs"].items():
        for rail in ("A", "A_N"):
            expected += at_bench_point(record, record["internal_power"][output][rail][f"{direction}_power"]) * 1e3
        if direction == "rise":
            expected += load_pf * 1.2 ** 2 * 1e3
    assert energy == pytest.approx(expected, rel=ENERGY_TOLERANCE)
    assert 2 * energy != pytest.approx(expected, rel=ENERGY_TOLERANCE)
    assert energy / 2 != pytest.approx(expected, rel=ENERGY_TOLERANCE)


@pytest.mark.benches
def test_confirm_without_netlist_or_with_a_garbled_setting_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "cells.spice").unlink()
    result = confirm(folder)
    assert result.returncode != 0 and "netlist of fa_cvsl_1 is missing" in result.stderr
    shutil.copy(EXTRACTED / "fa_cvsl_1.spice", folder / "cells.spice")
    result = confirm(folder, SIGNOFF_VDD="1.2V")
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
    result = confirm(folder, SIGNOFF_HEADER=str(folder / "none.spice"))
    assert result.returncode != 0 and "header is missing" in result.stderr
    assert not (folder / "delay").exists()


# PLANTED FAULT
def patched_sizes(tmp_path, fault):
    assert "deliberate test bug" in fault.read_text().splitlines()[0]
    shutil.copytree(ROOT / "oscvsl", tmp_path / "oscvsl", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(fault)], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, "-c", "from oscvsl.cells.fa_cvsl_1 import W_N, W_P; "
                             "print(W_N, W_P)"], cwd=tmp_path, capture_output=True, text=True, check=True)
    return [float(word) for word in result.stdout.split()]


def pmos_length():
    lengths = {device.parameters["l"] for device in sz.mos_devices(sz.joined_lines(schematic_text()))
               if device.model == "sg13_lv_pmos"}
    assert len(lengths) == 1, lengths
    return sz.spice_number(lengths.pop()) * 1e6


def hot_sf_failures(folder, w_n, w_p):
    corner = dict(sz.SF_CORNERS[0])
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("sf", 1.08, 125.0)
    cell_text = sz.netlist_at(schematic_text(), w_n, w_p, pmos_length())
    failures = sz.flip_check(folder, corner["name"], sz.model_lines(corner), cell_text,
                             built(SCHEMATIC / "inv_1.spice").read_text(), corner["vdd"], sz.delvto_mm())
    return sum(failures.values())


@pytest.mark.netlists
def test_present_sizes_flip_at_four_sigma(tmp_path):
    from oscvsl.cells.fa_cvsl_1 import W_N, W_P
    assert hot_sf_failures(tmp_path / "runs", W_N, W_P) == 0


@pytest.mark.netlists
@pytest.mark.xfail(strict=True, reason="listed miss: at NMOS 1.0 um a PMOS of twice the width still flips at "
                                       "mos_sf with 4-sigma thresholds, so this fault is not caught")
def test_doubled_pmos_width_fails_the_flip_check(tmp_path):
    from oscvsl.cells.fa_cvsl_1 import W_P
    w_n, w_p = patched_sizes(tmp_path, FAULTS / "pmos_double_width.patch")
    assert w_p == pytest.approx(2 * W_P)
    assert hot_sf_failures(tmp_path / "runs", w_n, w_p) > 0


@pytest.mark.netlists
def test_tripled_pmos_width_fails_the_flip_check(tmp_path):
    from oscvsl.cells.fa_cvsl_1 import W_P
    w_n, w_p = patched_sizes(tmp_path, FAULTS / "pmos_triple_width.patch")
    assert w_p == pytest.approx(3 * W_P)
    assert hot_sf_failures(tmp_path / "runs", w_n, w_p) > 0
