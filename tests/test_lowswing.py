import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import lowswing as ls  # noqa: E402
from oscvsl import sizing as sz  # noqa: E402
from oscvsl.logic import cell_logic  # noqa: E402

pytestmark = pytest.mark.benches

CASES = ROOT / "tests" / "cases" / "lowswing"
SCHEMATIC = ROOT / "build" / "netlist" / "fa_cvsl_1.spice"
SIZES = {"reference": ls.Sizes(1.0, 0.3, 0.15, 0.25),
         "reference_outputs": ls.Sizes(0.5, 0.15, 0.3, 0.13),
         "shared_leaker": ls.Sizes(1.0, 0.3, 0.15, 0.25, (0.15, 4.0))}
VDD = 1.2
INTERVAL_NS = 4.0


def base_text():
    assert SCHEMATIC.exists(), f"{SCHEMATIC} is missing: run `make` first"
    return SCHEMATIC.read_text()


def devices(text):
    return sz.mos_devices(sz.joined_lines(text))


def built(name):
    return ls.candidate(base_text(), ls.ARRANGEMENTS[name], SIZES[name])


def on(found, node):
    """Devices with a drain, gate or source on node."""
    return [device for device in found if node in device.nodes[:3]]


# CANDIDATES
@pytest.mark.parametrize("name", list(ls.ARRANGEMENTS))
def test_every_candidate_has_30_devices(name):
    found = devices(built(name))
    assert len(devices(base_text())) == 22
    assert len(found) == 30
    assert sum(device.model == "sg13_lv_pmos" for device in found) == 4


def test_a_candidate_of_31_devices_fails():
    lines = base_text().splitlines()
    spare = next(line for line in lines if line.startswith("MMN1 "))
    text = "\n".join(lines[:-1] + [spare.replace("MMN1 ", "MMN99 ", 1), lines[-1]]) + "\n"
    with pytest.raises(ls.SwingError, match="31 devices, expected 30"):
        ls.candidate(text, ls.ARRANGEMENTS["reference"], SIZES["reference"])


@pytest.mark.parametrize("name", list(ls.ARRANGEMENTS))
def test_series_device_between_each_pullup_and_its_output(name):
    arrangement = ls.ARRANGEMENTS[name]
    found = devices(built(name))
    for output in ls.OUTPUTS:
        inner = ls.inner_node(output)
        pullups = [device for device in found if device.model == "sg13_lv_pmos" and device.nodes[0] == inner]
        series = [device for device in found if device.model == "sg13_lv_nmos" and device.nodes[0] == inner]
        assert len(pullups) == 1 and pullups[0].nodes[2:] == ["VDD", "VDD"]
        assert len(series) == 1
        assert series[0].nodes == [inner, ls.reference_node(arrangement, output), output, "VSS"]
        assert not [device for device in found if device.model == "sg13_lv_pmos" and output in device.nodes[::2]]
        gate = ls.inner_node(ls.OPPOSITE[output]) if arrangement.pmos_gates == "inner" else ls.OPPOSITE[output]
        assert pullups[0].nodes[1] == gate


@pytest.mark.parametrize("name", ["reference", "reference_outputs"])
def test_one_diode_per_series_device(name):
    found = devices(built(name))
    nodes = ls.reference_nodes(ls.ARRANGEMENTS[name])
    assert nodes == ["ref_S", "ref_S_N", "ref_CO", "ref_CO_N"]
    for node in nodes:
        diodes = [device for device in on(found, node) if device.nodes[:2] == ["VDD", "VDD"]]
        gates = [device for device in found if device.nodes[1] == node]
        assert len(diodes) == 1 and diodes[0].nodes == ["VDD", "VDD", node, "VSS"]
        assert len(gates) == 1 and len(on(found, node)) == 2


def test_shared_reference_nodes_with_leakers():
    arrangement = ls.ARRANGEMENTS["shared_leaker"]
    found = devices(built("shared_leaker"))
    assert ls.reference_nodes(arrangement) == ["ref_sum", "ref_carry"]
    for node, pair in (("ref_sum", ("S", "S_N")), ("ref_carry", ("CO", "CO_N"))):
        diodes = [device for device in found if device.nodes == ["VDD", "VDD", node, "VSS"]]
        leakers = [device for device in found if device.nodes == [node, "VSS", "VSS", "VSS"]]
        gates = [device for device in found if device.nodes[1] == node]
        assert len(diodes) == 1 and len(leakers) == 1 and len(on(found, node)) == 4
        assert sorted(device.nodes[2] for device in gates) == sorted(pair)
        assert (leakers[0].parameters["w"], leakers[0].parameters["l"]) == ("0.15u", "4u")


@pytest.mark.parametrize("name", list(ls.ARRANGEMENTS))
def test_sizes_go_to_the_added_devices_and_pullups_only(name):
    sizes = SIZES[name]
    before = {device.name: device for device in devices(base_text())}
    for device in devices(built(name)):
        w, l = device.parameters["w"], device.parameters["l"]
        if device.name.startswith("MMS"):
            assert (w, l) == (f"{sizes.series:g}u", "0.13u")
        elif device.name.startswith("MMD"):
            assert (w, l) == (f"{sizes.diode:g}u", "0.13u")
        elif device.name.startswith("MML"):
            assert (w, l) == (f"{sizes.leaker[0]:g}u", f"{sizes.leaker[1]:g}u")
        elif device.model == "sg13_lv_pmos":
            assert (w, l) == (f"{sizes.w_p:g}u", f"{sizes.l_p:g}u")
        else:
            old = before[device.name]
            assert (device.nodes, w, l) == (old.nodes, old.parameters["w"], old.parameters["l"])


def test_candidate_is_a_subcircuit_of_its_own_name():
    lines = built("reference").splitlines()
    assert lines[0].startswith(".subckt fa_lscvsl_1 A A_N B B_N C C_N S S_N CO CO_N VDD VSS")
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("change, message", [
    (("MMP1 S S_N VDD VDD", "MMP1 S S VDD VDD"), "not the cross-coupled pull-up of S"),
    (("MMP1 S S_N VDD VDD", "MMP1 CO S_N VDD VDD"), "PMOS drains"),
    (("MMN7 S_N A_N sy1 VSS", "MMN7 S_N A_N sy1"), "cannot read"),
    ((".ends", "* no end"), "0 .ends"),
])
def test_garbled_base_netlist_fails(change, message):
    text = base_text()
    garbled = text.replace(*change, 1)
    assert garbled != text
    with pytest.raises(ls.SwingError, match=message):
        ls.candidate(garbled, ls.ARRANGEMENTS["reference"], SIZES["reference"])


def test_leaker_size_only_with_shared_references():
    with pytest.raises(ls.SwingError, match="needs leaker"):
        ls.candidate(base_text(), ls.ARRANGEMENTS["shared_leaker"], SIZES["reference"])
    with pytest.raises(ls.SwingError, match="takes no leaker"):
        ls.candidate(base_text(), ls.ARRANGEMENTS["reference"], SIZES["shared_leaker"])


def test_study_points_are_every_arrangement_size_and_corner():
    points = ls.study_points()
    assert len(points) == 2 * (8 + 8 + 16)
    assert len(set(points)) == len(points)
    for name, sizes, _ in points:
        assert len(devices(ls.candidate(base_text(), ls.ARRANGEMENTS[name], sizes))) == 30


# DECK
def test_deck_writes_every_rawfile_and_holds_every_free_net():
    arrangement = ls.ARRANGEMENTS["reference"]
    cell_text = built("reference")
    deck = ls.bench_deck(arrangement, SIZES["reference"], {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25},
                         cell_text, base_text())
    written = [line.split()[1] for line in deck if line.startswith("write ")]
    assert sorted(written) == sorted(ls.rawfiles(cell_logic("fa_cvsl_1")))
    assert written.index("op_010.raw") == 7
    held = next(line for line in deck if line.startswith(".ic "))
    for net in ["S", "next_CO_N", "restore_S", "xdut.x_S", "xdut.ref_CO_N", "xdut.sy1", "xnext.ref_S",
                "xrestore.cp2"]:
        assert f" v({net})=" in held
    assert " v(A)=" not in held and " v(side_B)=" not in held
    assert deck[0].startswith("* ") and deck[-1] == ".end"


def test_ramp_inputs_stand_at_full_swing_from_before_the_ramp():
    arrangement = ls.ARRANGEMENTS["reference"]
    deck = ls.bench_deck(arrangement, SIZES["reference"], {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25},
                         built("reference"), base_text())
    ramp = deck[deck.index("alterparam start0 = 0"):]
    shares = [line for line in ramp if line.startswith("alter E")]
    assert shares and all(line.endswith("gain = 0") for line in shares)
    first = ramp[:ramp.index(next(line for line in ramp if line.startswith("tran ")))]
    assert f"alter @VA[pwl] = [ 0 {VDD:g} 1 {VDD:g} ]" in first or f"alter @VA_N[pwl] = [ 0 {VDD:g} 1 {VDD:g} ]" in first
    assert f"alter @VVDD[pwl] = [ 0 0 1e-06 {VDD:g} 1 {VDD:g} ]" in first


def test_models_replace_the_corner_lines():
    arrangement = ls.ARRANGEMENTS["reference"]
    corner_ = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    deck = ls.swing_deck("* t", arrangement, corner_, built("reference"), base_text(), models=[".include h.spice"])
    assert deck[1] == ".include h.spice" and not any(line.startswith(".lib ") for line in deck)


# LEVELS
@pytest.mark.parametrize("values", [{"dc_S": 0.7, "ramp_S": 0.9}, {"ramp_S": 0.9, "dc_S": 0.7}])
def test_extremes_in_both_orders(values):
    assert ls.extremes(values) == (("dc_S", 0.7), ("ramp_S", 0.9))


def test_extremes_of_nothing_fail():
    with pytest.raises(ls.SwingError):
        ls.extremes({})


@pytest.mark.parametrize("top", [VDD, 0.8])
@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("offset, expected", [(1e-6, True), (-1e-6, False)])
def test_switched_at_ten_percent(top, high, offset, expected):
    edge = top - 0.1 * VDD if high else 0.1 * VDD
    level = edge + offset if high else edge - offset
    assert ls.switched(level, high, top, VDD) == expected


def rail_levels(logic, state, dut_high, next_high):
    """Every output net of the bench at its rail: the DUT and the next stage at their own highs."""
    levels = {}
    for net, high in ls.expected_outputs(logic, state).items():
        top = VDD if net.startswith("restore_") else next_high if net.startswith("next_") else dut_high
        levels[net] = top if high else 0.0
    return levels


@pytest.mark.parametrize("net", ["next_CO", "next_S", "restore_S", "restore_CO"])
@pytest.mark.parametrize("offset, misses", [(1e-6, 0), (-1e-6, 1)])
def test_next_stage_just_inside_and_just_past_its_threshold(net, offset, misses):
    logic = cell_logic("fa_cvsl_1")
    state = ls.vectors_of(logic)["010"]
    dut = logic.output_values(state)
    now = rail_levels(logic, state, 0.8, 0.8)
    high = ls.expected_outputs(logic, state)[net]
    top = VDD if net.startswith("restore_") else 0.8
    now[net] = top - 0.1 * VDD + offset if high else 0.1 * VDD - offset
    found = ls.stage_misses(logic, dut, now, VDD, "test")
    assert len(found) == misses
    if misses:
        assert found[0][1] == net


def test_next_low_swing_stage_is_held_to_the_lower_dut_high():
    logic = cell_logic("fa_cvsl_1")
    state = ls.vectors_of(logic)["010"]
    now = rail_levels(logic, state, 0.9, 0.75)
    now["CO_N"] = 0.8
    assert ls.stage_misses(logic, logic.output_values(state), now, VDD, "test") == []
    now["CO_N"] = 0.9
    found = ls.stage_misses(logic, logic.output_values(state), now, VDD, "test")
    assert [miss[1] for miss in found] == ["next_S_N", "next_CO"]


def test_running_toggles_switch_both_pairs(monkeypatch):
    logic = cell_logic("fa_cvsl_1")
    states = ls.running_toggles(logic)
    assert len(states) == ls.TOGGLES + 1 and states[0] == states[-1]
    monkeypatch.setattr(ls, "RUNNING_SIDE", {"B": False, "C": False})
    with pytest.raises(ls.SwingError, match="leaves CO, CO_N unswitched"):
        ls.running_toggles(logic)


@pytest.mark.parametrize("top", [0.7, 1.2])
def test_half_swing_delay_on_straight_edges(top):
    t = np.linspace(0, 4e-9, 4001)
    v_in = np.interp(t, [1e-9, 1.1e-9], [0, VDD])
    v_out = np.interp(t, [1.4e-9, 1.6e-9], [0, top])
    delay = ls.half_swing_delay(t, v_in, v_out, VDD, top, True, True, 0, 4e-9, "test")
    assert delay == pytest.approx(0.45, abs=1e-6)


def test_half_swing_delay_fails_without_a_swing_or_a_crossing():
    t = np.linspace(0, 4e-9, 4001)
    v_in = np.interp(t, [1e-9, 1.1e-9], [0, VDD])
    flat = np.full_like(t, 0.05)
    with pytest.raises(ls.SwingError, match="not more than 10% of VDD"):
        ls.half_swing_delay(t, v_in, flat, VDD, 0.1 * VDD, True, True, 0, 4e-9, "test")
    late = np.interp(t, [4.5e-9, 5e-9], [0, 0.8])
    with pytest.raises(ls.SwingError, match="no rising crossing"):
        ls.half_swing_delay(t, v_in, late, VDD, 0.8, True, True, 0, 4e-9, "test")


def test_beside_vth():
    lines = ls.beside_vth({"dc_000_S_N": 0.98}, VDD, 0.45)
    assert lines == ["vdd_minus_vthn = 0.7500", "vdd_minus_2vthn = 0.3000", "dc_000_S_N_over_vdd_minus_vthn = 0.2300"]
    # VDD - 2 VTHn is a reference figure and may be negative: at ss VTHn of the series device exceeds VDD / 2
    assert ls.beside_vth({}, 1.08, 0.5433)[1] == "vdd_minus_2vthn = -0.0066"
    for vthn in (0.0, VDD, 1.3):
        with pytest.raises(ls.SwingError):
            ls.beside_vth({}, VDD, vthn)


# SYNTHETIC RUNS
def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: * synthetic", "Date: none", "Plotname: synthetic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


class Synthetic:
    """The rawfiles of one run with ideal waveforms: every output on its rail at a chosen high level."""

    def __init__(self, arrangement):
        self.arrangement = ls.ARRANGEMENTS[arrangement]
        self.logic = cell_logic("fa_cvsl_1")
        self.refs = ls.reference_nodes(self.arrangement)
        self.dc_high = {code: 0.95 for code in ls.vectors_of(self.logic)}
        self.running_high = 1.0
        self.hold_high = 1.1
        self.ramp_high = {code: 0.75 for code in ls.vectors_of(self.logic)}
        self.ref_dc, self.ref_peak, self.ref_dip, self.ref_hold, self.ref_ramp = 1.15, 1.9, 0.6, 1.8, 1.0
        self.delays_ns = [0.3] * ls.TOGGLES
        self.drop = {}          # net: level that replaces its running level from the last toggle on
        self.ramp_drop = {}     # net: level that replaces its level after every supply ramp
        self.ramp_reference = {}   # vector: reference level after its ramp, in place of ref_ramp

    def levels(self, state, dut_high, next_high, ref):
        now = ls.input_levels(self.logic, {pin: state[pin] for pin in self.logic.free_inputs}, VDD)
        now.update(rail_levels(self.logic, state, dut_high, next_high))
        now.update({f"xdut.{node}": ref for node in self.refs})
        return now

    def point(self, levels):
        return {f"v({net.lower()})": level for net, level in levels.items()}

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("ngspice-45 done\n")
        vectors = ls.vectors_of(self.logic)
        for code, state in vectors.items():
            end = self.point(self.levels(state, self.dc_high[code], self.dc_high[code], self.ref_dc))
            write_raw(folder / f"op_{code}.raw", dict({"v(vdd)": [0, VDD], "v(step)": [0, 2]},
                                                      **{name: [0, level] for name, level in end.items()}))

        # running bench: each net moves 0.1 ns after its delay from every edge of A
        states = ls.running_toggles(self.logic)
        stop = ls.running_stop_ns(INTERVAL_NS)
        t = np.linspace(0, stop * 1e-9, int(stop * 200) + 1)
        start = self.levels(states[0], self.dc_high["010"], self.dc_high["010"], self.ref_dc)
        corners = {net: [(0.0, level)] for net, level in start.items()}
        for k, state in enumerate(states[1:], 1):
            edge = (ls.LEAD_NS + (k - 1) * INTERVAL_NS + ls.EDGE_AT_NS) * 1e-9
            ref = self.ref_peak if k == 5 else self.ref_dip if k == 6 else self.ref_dc
            after = self.levels(state, self.running_high, self.running_high, ref)
            if k == ls.TOGGLES:
                after.update(self.drop)
            for net, level in after.items():
                if net in self.logic.inputs:
                    begin, length = edge, ls.INPUT_RAMP_NS * 1e-9
                else:
                    begin, length = edge + self.delays_ns[k - 1] * 1e-9, 1e-10
                corners[net] += [(begin, corners[net][-1][1]), (begin + length, level)]
        running = {"time": t}
        for net, points in corners.items():
            times, values = zip(*points)
            running[f"v({net.lower()})"] = np.interp(t, times, values)
        write_raw(folder / "running.raw", running)

        # hold: the running bench's end, then its own levels after HOLD_US
        last = {name: values[-1] for name, values in running.items() if name != "time"}
        held = self.point(self.levels(states[-1], self.hold_high, self.hold_high, self.ref_hold))
        write_raw(folder / "hold.raw", dict({"time": [0, stop * 1e-9, stop * 1e-9 + ls.HOLD_US * 1e-6]},
                                            **{name: [last[name], last[name], held[name]] for name in last}))

        # supply ramps
        wait = (ls.SUPPLY_RAMP_US + ls.WAIT_US) * 1e-6
        for code, state in vectors.items():
            reference = self.ramp_reference.get(code, self.ref_ramp)
            end = self.point(dict(self.levels(state, self.ramp_high[code], self.ramp_high[code], reference),
                                  **self.ramp_drop))
            write_raw(folder / f"ramp_{code}.raw", dict({"time": [0, wait / 2, wait]},
                                                        **{name: [0, level, level] for name, level in end.items()}))
        return folder

    def measure(self, folder):
        return ls.measure_bench(self.write(folder), self.arrangement, VDD, INTERVAL_NS)


@pytest.mark.parametrize("arrangement", ["reference", "shared_leaker"])
def test_synthetic_run_gives_its_levels(tmp_path, arrangement):
    result = Synthetic(arrangement).measure(tmp_path)
    figures = result["figures"]
    assert figures["dc_010_S"] == pytest.approx(0.95) and figures["dc_010_S_N"] == 0
    assert figures["running_S"] == pytest.approx(1.0) and figures["running_CO"] == pytest.approx(1.0)
    assert figures["hold_CO_N"] == pytest.approx(1.1) and figures["ramp_111_CO"] == pytest.approx(0.75)
    assert (figures["high_min"], figures["high_max"]) == (pytest.approx(0.75), pytest.approx(1.1))
    assert result["high_max_at"] == "hold_S"
    for node in ls.reference_nodes(ls.ARRANGEMENTS[arrangement]):
        assert figures[f"{node}_min"] == pytest.approx(0.6) and figures[f"{node}_max"] == pytest.approx(1.9)
    assert figures["running_delay_worst_ns"] == pytest.approx(0.3 + 0.05 - 0.025, abs=1e-3)
    assert figures["next_misses"] == figures["restore_misses"] == 0


@pytest.mark.parametrize("order", [("000", "111"), ("111", "000")])
def test_highest_and_lowest_high_level_in_both_orders(tmp_path, order):
    synthetic = Synthetic("reference")
    low, high = order
    synthetic.ramp_high[low] = 0.70
    synthetic.ramp_high[high] = 1.15
    result = synthetic.measure(tmp_path)
    assert result["high_min_at"].startswith(f"ramp_{low}_") and result["figures"]["high_min"] == pytest.approx(0.70)
    assert result["high_max_at"].startswith(f"ramp_{high}_") and result["figures"]["high_max"] == pytest.approx(1.15)


@pytest.mark.parametrize("order", [("hold", "dc"), ("dc", "hold")])
def test_in_use_maximum_leaves_the_ramp_out_in_both_orders(tmp_path, order):
    synthetic = Synthetic("reference")
    synthetic.ramp_high["101"] = 1.15
    higher, lower = order
    if higher == "dc":
        synthetic.dc_high = {code: 1.12 for code in synthetic.dc_high}
    result = synthetic.measure(tmp_path)
    figures = result["figures"]
    assert figures["high_max"] == pytest.approx(1.15)
    assert figures["in_use_high_max"] == pytest.approx(1.12 if higher == "dc" else 1.1)
    assert result["in_use_high_max_at"].startswith(higher)
    assert figures["in_use_high_min"] == pytest.approx(0.95 if higher == "hold" else 1.0)


@pytest.mark.parametrize("order", [("000", "110"), ("110", "000")])
def test_ramp_minimum_in_both_orders(tmp_path, order):
    synthetic = Synthetic("reference")
    low, high = order
    synthetic.ramp_high[low] = 0.62
    synthetic.ramp_high[high] = 0.9
    result = synthetic.measure(tmp_path)
    assert result["figures"]["ramp_high_min"] == pytest.approx(0.62)
    assert result["figures"]["ramp_high_max"] == pytest.approx(0.9)
    assert result["ramp_high_min_at"].startswith(f"ramp_{low}_")


@pytest.mark.parametrize("order", [("011", "100"), ("100", "011")])
def test_highest_reference_after_the_ramp_in_both_orders(tmp_path, order):
    synthetic = Synthetic("reference")
    higher, lower = order
    synthetic.ramp_reference = {higher: 1.16, lower: 1.02}
    result = synthetic.measure(tmp_path)
    assert result["figures"]["ramp_reference_max"] == pytest.approx(1.16)
    assert result["figures"]["ramp_reference_headroom"] == pytest.approx(VDD - 1.16)
    assert result["ramp_reference_max_at"].startswith(f"ramp_{higher}_ref_")


def test_ramp_misses_are_counted_apart(tmp_path):
    synthetic = Synthetic("reference")
    synthetic.ramp_drop = {"restore_CO": 0.5, "restore_CO_N": 0.5}
    figures = synthetic.measure(tmp_path)["figures"]
    assert figures["restore_misses"] == figures["next_misses"] == figures["ramp_next_misses"] == 0
    assert figures["ramp_restore_misses"] == 2 * len(ls.vectors_of(cell_logic("fa_cvsl_1")))   # high and low rail


@pytest.mark.parametrize("slow", [2, 19])
def test_worst_delay_is_the_slowest_toggle(tmp_path, slow):
    synthetic = Synthetic("reference")
    synthetic.delays_ns[slow - 1] = 1.3
    result = synthetic.measure(tmp_path)
    fast = Synthetic("reference").measure(tmp_path / "fast")["figures"]["running_delay_worst_ns"]
    assert result["figures"]["running_delay_worst_ns"] == pytest.approx(fast + 1.0, abs=1e-3)
    assert result["delay_at"].startswith(f"toggle {slow} to ")


@pytest.mark.parametrize("offset, misses", [(1e-3, 0), (-1e-3, 1)])
def test_restoring_stage_just_inside_and_just_past_at_the_end_of_the_bench(tmp_path, offset, misses):
    synthetic = Synthetic("reference")
    synthetic.drop = {"restore_S": 0.9 * VDD + offset}
    figures = synthetic.measure(tmp_path)["figures"]
    assert figures["restore_misses"] == misses and figures["next_misses"] == 0


def test_output_that_never_rises_fails(tmp_path):
    synthetic = Synthetic("reference")
    synthetic.running_high = 0.1
    with pytest.raises(ls.SwingError, match="not more than 10% of VDD"):
        synthetic.measure(tmp_path)


def test_low_output_left_high_at_the_end_of_a_toggle_fails(tmp_path):
    synthetic = Synthetic("reference")
    synthetic.drop = {"S_N": 0.1 * VDD + 1e-3}
    with pytest.raises(ls.SwingError, match="S_N at .* the end of toggle 20"):
        synthetic.measure(tmp_path)


# MISSING AND GARBLED RUNS
@pytest.mark.parametrize("name", ["op_101.raw", "running.raw", "hold.raw", "ramp_011.raw", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = Synthetic("reference").write(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ls.SwingError):
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


@pytest.mark.parametrize("name", ["op_000.raw", "running.raw", "hold.raw", "ramp_110.raw"])
def test_garbled_rawfile_fails(tmp_path, name):
    folder = Synthetic("reference").write(tmp_path)
    shutil.copy(CASES / "garbled_header.txt", folder / name)
    with pytest.raises(ls.SwingError, match="header line"):
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


@pytest.mark.parametrize("name", ["op_000.raw", "running.raw", "ramp_110.raw"])
def test_rawfile_without_a_reference_node_fails(tmp_path, name):
    folder = Synthetic("reference").write(tmp_path)
    data = ls.measure.read_raw(folder / name)
    del data["v(xdut.ref_co_n)"]
    write_raw(folder / name, data)
    with pytest.raises(ls.SwingError, match=r"no vector v\(xdut.ref_co_n\)"):
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


def test_rawfile_with_nan_fails(tmp_path):
    folder = Synthetic("reference").write(tmp_path)
    data = ls.measure.read_raw(folder / "hold.raw")
    data["v(s)"][-1] = np.nan
    write_raw(folder / "hold.raw", data)
    with pytest.raises(ls.SwingError, match="NaN"):
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


def test_operating_point_by_the_transient_fallback_fails(tmp_path):
    folder = Synthetic("reference").write(tmp_path)
    (folder / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ls.SwingError, match="transient fallback"):
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


@pytest.mark.parametrize("step, passes", [(2.0, True), (1.99, False)])
def test_sweep_must_end_with_the_pull_taken_away(tmp_path, step, passes):
    folder = Synthetic("reference").write(tmp_path)
    data = ls.measure.read_raw(folder / "op_010.raw")
    data["v(step)"][-1] = step
    write_raw(folder / "op_010.raw", data)
    if passes:
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)
    else:
        with pytest.raises(ls.SwingError, match="pull taken away"):
            ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


@pytest.mark.parametrize("offset, passes", [(4.9e-3, True), (5.1e-3, False)])
def test_running_bench_must_start_from_the_operating_point(tmp_path, offset, passes):
    folder = Synthetic("reference").write(tmp_path)
    data = ls.measure.read_raw(folder / "op_010.raw")
    data["v(xdut.ref_s)"][-1] += offset
    write_raw(folder / "op_010.raw", data)
    if passes:
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)
    else:
        with pytest.raises(ls.SwingError, match="before its first toggle differs .* at xdut.ref_S"):
            ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


def test_operating_point_with_an_input_off_its_level_fails(tmp_path):
    folder = Synthetic("reference").write(tmp_path)
    data = ls.measure.read_raw(folder / "op_101.raw")
    data["v(a)"][-1] = VDD - 2e-3
    write_raw(folder / "op_101.raw", data)
    with pytest.raises(ls.SwingError, match="operating point 101: input A"):
        ls.measure_bench(folder, ls.ARRANGEMENTS["reference"], VDD, INTERVAL_NS)


def test_figure_lines_are_name_equals_value(tmp_path):
    result = Synthetic("reference").measure(tmp_path)
    lines = ls.figure_lines(result, VDD, 0.45)
    for line in lines:
        name, equals, value = line.partition(" = ")
        assert equals and name and " " not in name
        float(value)
    assert "next_misses = 0" in lines


# DESIGN
def test_design_is_a_point_of_the_study():
    name, sizes = ls.DESIGN
    assert (name, sizes, "tt") in ls.study_points() and (name, sizes, "ss") in ls.study_points()


def test_schematic_of_the_design_has_the_candidate_devices(tmp_path):
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "fa_lscvsl_1", str(ROOT / "xschem"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHON=sys.executable),
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    def described(text):
        return sorted((device.name, device.nodes, device.model, sorted(device.parameters.items()))
                      for device in devices(text))

    drawn = (tmp_path / "fa_lscvsl_1.spice").read_text()
    name, sizes = ls.DESIGN
    assert described(drawn) == described(ls.candidate(base_text(), ls.ARRANGEMENTS[name], sizes))


# LOADED BENCH
def load_text():
    path = ROOT / "build" / "netlist" / "inv_1.spice"
    assert path.exists(), f"{path} is missing: run `make` first"
    return path.read_text()


def loaded_deck(dut):
    name, sizes = ls.DESIGN
    cell_text = ls.candidate(base_text(), ls.ARRANGEMENTS[name], sizes)
    return ls.swing_deck("* loaded", ls.ARRANGEMENTS[name], {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25},
                         cell_text, base_text(), dut, load_text(), ("op", "running"))


@pytest.mark.parametrize("dut", ["fa_lscvsl_1", "fa_cvsl_1"])
def test_loaded_deck_puts_every_group_on_its_own_supply(dut):
    deck = loaded_deck(dut)
    instances = {line.split()[0]: line.split() for line in deck if line.startswith("X") and line.split()[-1]
                 in ("fa_lscvsl_1", "fa_cvsl_1", "inv_1") and not line.startswith("XMM")}
    assert instances["XDUT"][-1] == dut and instances["XDUT"][-3] == "VDD_dut"
    assert instances["XNEXT"][-3] == "VDD_next" and instances["XRESTORE"][-3] == "VDD_restore"
    loads = [words for name, words in instances.items() if name.startswith("XLOAD_")]
    assert len(loads) == 16
    for output in ls.OUTPUTS:
        on_rail = [words for words in loads if words[1] == output]
        assert len(on_rail) == 4 and all(words[3] == f"VDD_inv_{output}" for words in on_rail)
    for group in ls.GROUPS:
        assert f"VSUPPLY_{group} VDD VDD_{group} 0" in deck
    written = [line.split()[1] for line in deck if line.startswith("write ")]
    assert written == [f"op_{code}.raw" for code in ("000", "001", "011", "100", "101", "110", "111", "010")] + \
        ["running.raw"]
    assert all("i(VSUPPLY_dut)" in line and "i(VSUPPLY_inv_CO_N)" in line for line in deck if line.startswith("write "))
    assert any("xdut.ref_S" in line for line in deck if line.startswith("write ")) == (dut == "fa_lscvsl_1")
    held = next(line for line in deck if line.startswith(".ic "))
    assert " v(load_CO_N_3)=" in held and " v(xdut.sy1)=" in held
    assert (" v(xdut.x_S)=" in held) == (dut == "fa_lscvsl_1")


def test_study_deck_has_no_loads_or_own_supplies():
    deck = ls.bench_deck(ls.ARRANGEMENTS["reference"], SIZES["reference"],
                         {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}, built("reference"), base_text())
    assert not [line for line in deck if line.startswith(("VSUPPLY", "XLOAD", ".option rshunt"))]
    assert "XDUT A A_N B B_N C C_N S S_N CO CO_N VDD VSS fa_lscvsl_1" in deck


@pytest.mark.parametrize("parts", [("running",), ("op", "hold"), ("op", "idle")])
def test_bench_parts_that_cannot_run_fail(parts):
    with pytest.raises(ls.SwingError, match="bench parts"):
        ls.check_parts(parts)


def test_load_netlist_with_other_ports_fails():
    with pytest.raises(ls.SwingError, match="no .subckt inv_1 with ports A Y VDD VSS"):
        ls.load_lines(load_text().replace(".subckt inv_1 A Y VDD VSS", ".subckt inv_1 Y A VDD VSS"))


def test_idle_decks():
    name, sizes = ls.DESIGN
    forced = ls.forced_references(ls.candidate(base_text(), ls.ARRANGEMENTS[name], sizes), ls.ARRANGEMENTS[name])
    lines = forced.splitlines()
    assert lines[-5:] == ["VFORCE_ref_S ref_S VDD 0", "VFORCE_ref_S_N ref_S_N VDD 0", "VFORCE_ref_CO ref_CO VDD 0",
                          "VFORCE_ref_CO_N ref_CO_N VDD 0", ".ends"]
    assert len(devices(forced)) == 30
    deck = ls.swing_deck("* idle", ls.ARRANGEMENTS[name], {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25},
                         forced, base_text(), parts=("op",), options=("rshunt=1e+12",))
    assert ".option rshunt=1e+12" in deck and not [line for line in deck if line.startswith("tran")]


def test_forced_references_need_one_end():
    with pytest.raises(ls.SwingError, match="0 .ends lines"):
        ls.forced_references(built("reference").replace(".ends", "* end"), ls.ARRANGEMENTS["reference"])


# LOADED RUNS
AMPS = {"dut": 1e-8, "next": 2e-8, "restore": 2e-10, "inv_S": 9e-11, "inv_S_N": 9e-11, "inv_CO": 9e-11,
        "inv_CO_N": 9e-11}
CHARGE = 7e-14 / VDD       # per toggle, drawn from the DUT's supply
PULSE_S = 1e-10


def loaded_run(folder, dut="fa_lscvsl_1", currents=None):
    """A synthetic run with a supply current for every group: the operating points from currents (or AMPS),
    and in the running bench AMPS with CHARGE more from the DUT's supply just after every edge of A."""
    folder = Synthetic("reference_outputs").write(folder)
    logic = cell_logic("fa_cvsl_1")
    for code in ls.vectors_of(logic):
        data = ls.measure.read_raw(folder / f"op_{code}.raw")
        amps = (currents or {}).get(code, AMPS)
        data.update({f"i(vsupply_{group})": np.array([0.0, amps[group]]) for group in ls.GROUPS})
        write_raw(folder / f"op_{code}.raw", data)
    data = ls.measure.read_raw(folder / "running.raw")
    t = data["time"]
    for group in ls.GROUPS:
        data[f"i(vsupply_{group})"] = np.full_like(t, AMPS[group])
    for k in range(ls.TOGGLES):
        edge = (ls.LEAD_NS + k * INTERVAL_NS + ls.EDGE_AT_NS) * 1e-9
        data["i(vsupply_dut)"][(t >= edge) & (t < edge + PULSE_S)] += CHARGE / PULSE_S
    write_raw(folder / "running.raw", data)
    return folder


def measure_loaded(folder, dut="fa_lscvsl_1"):
    return ls.measure_loads(folder, ls.ARRANGEMENTS["reference_outputs"], dut, VDD, INTERVAL_NS)


def test_synthetic_loaded_run_gives_its_currents_and_energy(tmp_path):
    result = measure_loaded(loaded_run(tmp_path))
    assert result["operating"]["011"] == pytest.approx(AMPS)
    assert result["running_end"] == pytest.approx(AMPS)
    assert len(result["energies"]) == ls.TOGGLES
    expected = VDD * (CHARGE + AMPS["dut"] * INTERVAL_NS * 1e-9)
    assert result["energies"] == pytest.approx([expected] * ls.TOGGLES, rel=0.01)
    assert result["levels"]["010"]["S"] == pytest.approx(0.95) and result["levels"]["010"]["S_N"] == 0


def test_full_swing_dut_needs_no_reference_nodes(tmp_path):
    folder = loaded_run(tmp_path)
    for name in list(folder.glob("op_*.raw")) + [folder / "running.raw"]:
        data = ls.measure.read_raw(name)
        for node in ("ref_s", "ref_s_n", "ref_co", "ref_co_n"):
            del data[f"v(xdut.{node})"]
        write_raw(name, data)
    measure_loaded(folder, "fa_cvsl_1")
    with pytest.raises(ls.SwingError, match=r"no vector v\(xdut.ref_s\)"):
        measure_loaded(folder)


def with_current(code, group, amps):
    return {code: dict(AMPS, **{group: amps})}


@pytest.mark.parametrize("higher, lower", [("001", "110"), ("110", "001")])
def test_worst_leakage_vector_in_both_orders(tmp_path, higher, lower):
    currents = {higher: dict(AMPS, dut=3e-8), lower: dict(AMPS, dut=2e-8)}
    result = measure_loaded(loaded_run(tmp_path, currents=currents))
    leakage, worst, _ = ls.leakage_and_energy(result)
    assert worst == (higher, pytest.approx(3e-8)) and leakage[lower] == pytest.approx(2e-8)


@pytest.mark.parametrize("first, second", [(("011", "inv_CO"), ("100", "restore")),
                                           (("100", "restore"), ("011", "inv_CO"))])
def test_worst_load_vector_in_both_orders(first, second):
    higher, lower = (first, second) if first[1] == "inv_CO" else (second, first)
    result = {"operating": {code: dict(AMPS) for code in ("000", first[0], second[0])}, "running_end": AMPS}
    result["operating"][higher[0]][higher[1]] = 5e-8
    result["operating"][lower[0]][lower[1]] = 4e-8
    lines = ls.load_lines_of(result)
    assert "load_worst = 011_inv_CO" in lines and "load_worst_A = 5e-08" in lines
    assert "load_100_restore_A = 4e-08" in lines and "load_running_end_inv_S_A = 9e-11" in lines


@pytest.mark.parametrize("order", [("000", "111"), ("111", "000")])
def test_hand_figure_takes_the_load_that_draws_most_in_both_orders(order):
    currents = {code: dict(AMPS) for code in order}
    currents["000"]["inv_S_N"] = 8e-8
    currents["111"]["inv_CO"] = 6e-8
    levels = {"000": {"S_N": 0.95}, "111": {"CO": 0.97}}
    numbers = ls.hand_numbers(currents, levels, (3.5e-11, 0.089), VDD)
    assert (numbers["vector"], numbers["output"], numbers["level"]) == ("000", "S_N", 0.95)
    assert numbers["bench"] == pytest.approx(2e-8)


def test_hand_figure_on_a_low_rail_fails():
    currents = {"000": dict(AMPS, inv_S=8e-8)}
    with pytest.raises(ls.SwingError, match="where S is low"):
        ls.hand_numbers(currents, {"000": {"S": 0.0}}, (3.5e-11, 0.089), VDD)


HAND = {"vector": "000", "output": "S_N", "vdd": VDD, "level": 0.95, "i0": 3.5e-11, "slope": 0.089}


@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
def test_hand_figure_just_inside_and_just_past_a_factor_of_2(factor, passes):
    numbers = dict(HAND, bench=ls.hand_figure(HAND) * factor)
    if passes:
        assert ls.hand_check(numbers) == pytest.approx(factor)
    else:
        with pytest.raises(ls.SwingError, match="more than a factor of 2 apart"):
            ls.hand_check(numbers)


@pytest.mark.parametrize("bench", [0.0, -1e-9])
def test_hand_figure_against_no_current_fails(bench):
    with pytest.raises(ls.SwingError, match="expected both positive"):
        ls.hand_check(dict(HAND, bench=bench))


@pytest.mark.parametrize("amps", [0.0, -1e-12])
def test_leakage_that_is_not_positive_fails(tmp_path, amps):
    result = measure_loaded(loaded_run(tmp_path, currents=with_current("101", "dut", amps)))
    with pytest.raises(ls.SwingError, match="at vector 101, expected a positive leakage"):
        ls.leakage_and_energy(result)


def test_leakage_and_energy_ratios():
    def result(leak, energy):
        return {"operating": {code: dict(AMPS, dut=leak * (2 if code == "011" else 1)) for code in ("000", "011")},
                "energies": [energy] * ls.TOGGLES}

    lines = ls.comparison_lines({"fa_lscvsl_1": result(1e-8, 8e-14), "fa_cvsl_1": result(4e-10, 1e-13)})
    assert "leakage_ratio_000 = 25.000" in lines and "leakage_worst_ratio = 25.000" in lines
    assert "energy_ratio = 0.800" in lines and "leakage_fa_cvsl_1_worst = 011" in lines
    with pytest.raises(ls.SwingError, match="positive values"):
        ls.comparison_lines({"fa_lscvsl_1": result(1e-8, 0.0), "fa_cvsl_1": result(4e-10, 1e-13)})


def test_window_outside_the_transient_fails():
    t = np.linspace(0, 1e-9, 11)
    assert ls.window_integral(t, np.ones_like(t), 0.25e-9, 0.75e-9) == pytest.approx(0.5e-9)
    with pytest.raises(ls.SwingError, match="outside the transient"):
        ls.window_integral(t, np.ones_like(t), 0.5e-9, 1.1e-9)


@pytest.mark.parametrize("name", ["op_011.raw", "running.raw", "run.log"])
def test_missing_loaded_file_fails(tmp_path, name):
    folder = loaded_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ls.SwingError):
        measure_loaded(folder)


@pytest.mark.parametrize("name", ["op_000.raw", "running.raw"])
def test_garbled_loaded_rawfile_fails(tmp_path, name):
    folder = loaded_run(tmp_path)
    shutil.copy(CASES / "garbled_header.txt", folder / name)
    with pytest.raises(ls.SwingError, match="header line"):
        measure_loaded(folder)


@pytest.mark.parametrize("name", ["op_000.raw", "running.raw"])
def test_loaded_rawfile_without_a_supply_current_fails(tmp_path, name):
    folder = loaded_run(tmp_path)
    data = ls.measure.read_raw(folder / name)
    del data["i(vsupply_inv_co)"]
    write_raw(folder / name, data)
    with pytest.raises(ls.SwingError, match=r"no vector i\(vsupply_inv_co\)"):
        measure_loaded(folder)


@pytest.mark.parametrize("offset, passes", [(-1e-3, True), (1e-3, False)])
def test_low_output_just_inside_and_just_past_at_the_end_of_a_toggle(tmp_path, offset, passes):
    folder = loaded_run(tmp_path)
    data = ls.measure.read_raw(folder / "running.raw")
    data["v(co)"][-1] = 0.1 * VDD + offset
    write_raw(folder / "running.raw", data)
    if passes:
        measure_loaded(folder)
    else:
        with pytest.raises(ls.SwingError, match="CO at .* the end of toggle 20"):
            measure_loaded(folder)


# SUBTHRESHOLD HAND FIGURE
def pmos_columns(vdd=VDD, slope=0.09, i0=3.5e-11, points=None):
    vsg = np.round(np.arange(0, round(vdd / 2 / ls.PMOS_STEP_V) + 1) * ls.PMOS_STEP_V, 6)[:points]
    # below 0.3 V the slope, then a current that grows ever more slowly
    current = np.where(vsg < 0.3, i0 * 10 ** (vsg / slope), i0 * 10 ** (0.3 / slope) * (1 + (vsg - 0.3) * 5))
    return {"v(s)": np.full_like(vsg, vdd), "v(g)": vdd - vsg, "v(d)": np.zeros_like(vsg), "i(vd)": current}


def test_pmos_size_is_read_from_the_inverter():
    assert ls.pmos_size(load_text()) == pytest.approx((0.8, 0.13))
    with pytest.raises(ls.SwingError, match="2 PMOS"):
        spare = next(line for line in load_text().splitlines() if line.startswith("MMP1 "))
        ls.pmos_size(load_text().replace(spare, spare + "\n" + spare.replace("MMP1", "MMP2")))
    with pytest.raises(ls.SwingError, match="cannot read"):
        ls.pmos_size(load_text().replace("w=0.8u", "w=wide"))


def test_pmos_sweep_gives_its_slope_and_current(tmp_path):
    write_raw(tmp_path / "pmos.raw", pmos_columns())
    i0, slope = ls.subthreshold(*ls.read_pmos(tmp_path / "pmos.raw", VDD))
    assert i0 == pytest.approx(3.5e-11) and slope == pytest.approx(0.09, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda columns: columns.pop("i(vd)"), r"no vector i\(vd\)"),
    (lambda columns: columns["v(d)"].__setitem__(5, 1e-3), "drain not at VSS"),
    (lambda columns: columns["i(vd)"].__setitem__(0, np.nan), "NaN"),
])
def test_garbled_pmos_sweep_fails(tmp_path, change, message):
    columns = pmos_columns()
    change(columns)
    write_raw(tmp_path / "pmos.raw", columns)
    with pytest.raises(ls.SwingError, match=message):
        ls.read_pmos(tmp_path / "pmos.raw", VDD)


def test_short_or_missing_pmos_sweep_fails(tmp_path):
    write_raw(tmp_path / "pmos.raw", pmos_columns(points=500))
    with pytest.raises(ls.SwingError, match="in 500 points"):
        ls.read_pmos(tmp_path / "pmos.raw", VDD)
    with pytest.raises(ls.SwingError, match="cannot read"):
        ls.read_pmos(tmp_path / "none.raw", VDD)
    shutil.copy(CASES / "garbled_header.txt", tmp_path / "garbled.raw")
    with pytest.raises(ls.SwingError, match="header line"):
        ls.read_pmos(tmp_path / "garbled.raw", VDD)


def test_slope_at_the_end_of_the_sweep_or_without_current_fails():
    vsg = np.linspace(0, 0.6, 601)
    with pytest.raises(ls.SwingError, match="at an end of the sweep"):
        ls.subthreshold(vsg, 1e-11 * 10 ** (vsg / 0.09 + vsg ** 2))
    with pytest.raises(ls.SwingError, match="expected positive"):
        ls.subthreshold(vsg, np.where(vsg < 0.1, 0.0, 1e-9))


@pytest.fixture(scope="module")
def hand_at_tt(tmp_path_factory):
    """The hand figure's numbers from the operating points of the loaded bench and the PMOS sweep at tt."""
    out = tmp_path_factory.mktemp("hand")
    name, sizes = ls.DESIGN
    arrangement = ls.ARRANGEMENTS[name]
    corner_ = ls.corner("tt")
    cell_text = ls.candidate(base_text(), arrangement, sizes)
    deck = ls.swing_deck("* hand", arrangement, corner_, cell_text, base_text(), ls.CELL, load_text(), ("op",))
    ls.run_ngspice(out / "loads", deck, ls.rawfiles(cell_logic("fa_cvsl_1"), ("op",)))
    found = ls.operating_loads(out / "loads", arrangement, ls.CELL, corner_["vdd"])
    return ls.hand_numbers(found["currents"], found["levels"], ls.pmos_sweep("tt", out), corner_["vdd"])


def test_bench_and_hand_figure_within_a_factor_of_2(hand_at_tt):
    assert hand_at_tt["level"] < VDD - 0.1
    ls.hand_check(hand_at_tt)


@pytest.mark.parametrize("factor", [2.5, 1 / 2.5])
def test_factor_of_2_5_planted_in_a_copy_of_the_numbers_fails(hand_at_tt, factor):
    planted = dict(hand_at_tt, bench=ls.hand_figure(hand_at_tt) * factor)
    with pytest.raises(ls.SwingError, match="more than a factor of 2 apart"):
        ls.hand_check(planted)


# IDLE RANGE
def idle(highs, refs=1.2):
    return {"highs": highs, "references": {code: {"ref_S": refs} for code in highs}}


@pytest.mark.parametrize("offset, passes", [(-1e-4, True), (1e-4, False)])
def test_idle_lower_bound_just_below_and_just_above_the_upper(offset, passes):
    upper = idle({"000": {"S_N": 0.95, "CO_N": 0.97}})
    lower = idle({"000": {"S_N": 0.95 + offset, "CO_N": 0.84}}, 1.01)
    if passes:
        lines = ls.idle_lines(lower, upper)
        assert "idle_000_S_N_upper = 0.9500" in lines and "idle_000_ref_S_lower = 1.0100" in lines
    else:
        with pytest.raises(ls.SwingError, match="lower bound 0.9501 V above upper bound 0.9500 V"):
            ls.idle_lines(lower, upper)


@pytest.mark.parametrize("order", [("000", "111"), ("111", "000")])
def test_idle_range_picks_in_both_orders(order):
    first, second = order
    lower = idle({first: {"S": 0.82}, second: {"S": 0.84}})
    upper = idle({first: {"S": 0.97}, second: {"S": 0.95}})
    lines = ls.idle_lines(lower, upper)
    assert f"idle_high_lower_at = {first}_S" in lines and f"idle_high_upper_at = {first}_S" in lines
    assert "idle_high_lower = 0.8200" in lines and "idle_high_upper = 0.9700" in lines


@pytest.mark.parametrize("offset, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_forced_reference_just_inside_and_just_past_vdd(tmp_path, offset, passes):
    synthetic = Synthetic("reference_outputs")
    synthetic.ref_dc = VDD - offset
    folder = synthetic.write(tmp_path)
    arrangement = ls.ARRANGEMENTS["reference_outputs"]
    lower = ls.measure_idle(folder, arrangement, VDD, "lower")
    assert lower["references"]["000"]["ref_S"] == pytest.approx(VDD - offset)
    if passes:
        assert ls.measure_idle(folder, arrangement, VDD, "upper")["highs"]["000"] == {"S_N": 0.95, "CO_N": 0.95}
    else:
        with pytest.raises(ls.SwingError, match="forced to 1.2 V"):
            ls.measure_idle(folder, arrangement, VDD, "upper")


@pytest.mark.parametrize("garble", ["missing", "garbled"])
def test_missing_or_garbled_idle_rawfile_fails(tmp_path, garble):
    folder = Synthetic("reference_outputs").write(tmp_path)
    if garble == "missing":
        (folder / "op_110.raw").unlink()
    else:
        shutil.copy(CASES / "garbled_header.txt", folder / "op_110.raw")
    with pytest.raises(ls.SwingError):
        ls.measure_idle(folder, ls.ARRANGEMENTS["reference_outputs"], VDD, "lower")


SHUNTED = 1.2 * 1e12 / (1e12 + 1e15)


@pytest.mark.parametrize("plain, shunted, passes", [
    (1.2 * 0.991, SHUNTED, True), (1.2 * 0.989, SHUNTED, False),
    (1.2, SHUNTED * 1.009, True), (1.2, SHUNTED * 1.011, False), (1.2, 1.2, False)])
def test_shunt_self_test_just_inside_and_just_past(plain, shunted, passes):
    if passes:
        assert "shunt_test_expected_V = 0.001199" in ls.shunt_check(plain, shunted)
    else:
        with pytest.raises(ls.SwingError, match="rshunt self-test"):
            ls.shunt_check(plain, shunted)


def test_shunt_self_test_rawfiles(tmp_path):
    write_raw(tmp_path / "shunt.raw", {"v(in)": [0.0, 1.2], "v(float)": [0.0, SHUNTED]})
    assert ls.read_shunt(tmp_path / "shunt.raw") == pytest.approx(SHUNTED)
    write_raw(tmp_path / "shunt.raw", {"v(in)": [0.0, 1.2]})
    with pytest.raises(ls.SwingError, match=r"no vector v\(float\)"):
        ls.read_shunt(tmp_path / "shunt.raw")
    write_raw(tmp_path / "shunt.raw", {"v(in)": [0.0, 1.0], "v(float)": [0.0, SHUNTED]})
    with pytest.raises(ls.SwingError, match="source at 1 V"):
        ls.read_shunt(tmp_path / "shunt.raw")
    shutil.copy(CASES / "garbled_header.txt", tmp_path / "shunt.raw")
    with pytest.raises(ls.SwingError, match="header line"):
        ls.read_shunt(tmp_path / "shunt.raw")


def test_shunt_moves_a_floating_node_in_ngspice(tmp_path):
    assert ls.shunt_check(*ls.shunt_test(tmp_path))


# SERIES DEVICE THRESHOLD
@pytest.mark.parametrize("level, source", [(0.7351, 0.74), (0.7349, 0.73), (0.6929, 0.69)])
def test_vth_source_at_10_mv(level, source):
    assert ls.vth_source(level) == source


def test_vth_device_by_size(monkeypatch):
    assert ls.vth.DEVICES[ls.vth_device(0.5, 0.13)] == (0.5, 0.13)
    monkeypatch.setattr(ls.vth, "DEVICES", {"series": (1.0, 0.13)})
    with pytest.raises(ls.SwingError, match="no device of 0.5/0.13 um"):
        ls.vth_device(0.5, 0.13)


def test_design_lines_name_the_failed_run():
    runs = {("tt", "bench"): (None, "ngspice failed in x: exit 1", 1.0)}
    lines, failures = ls.corner_lines("tt", runs)
    assert lines == []
    assert failures[0] == "tt: bench: ngspice failed in x: exit 1"
    assert "tt: vth: not run" in failures and "tt: idle lower: not run" in failures


def test_design_lines_go_on_past_a_failed_check():
    bench = {"figures": {"high_min": 0.6932}, "highs": {"dc_000_S_N": 0.809}}
    loads = {"operating": {"000": dict(AMPS, inv_S_N=8e-8)}, "levels": {"000": {"S_N": 0.809}}, "running_end": AMPS}
    hand = dict(HAND, vdd=1.08, level=0.809, bench=2e-8)
    i0 = 2.5 * 2e-8 / (ls.hand_figure(hand) / HAND["i0"])
    threshold = {"source": 0.69, "cc": 0.5433, "gm": 0.6408}
    runs = {("ss", "bench"): (bench, None, 1.0), ("ss", "vth"): (threshold, None, 1.0),
            ("ss", "loads fa_lscvsl_1"): (loads, None, 1.0), ("ss", "pmos"): ((i0, HAND["slope"]), None, 1.0)}
    lines, failures = ls.corner_lines("ss", runs)
    assert "ss_vthn_cc = 0.5433" in lines and "ss_bench_over_hand = 0.400" in lines
    assert not [failure for failure in failures if "not between 0 and VDD" in failure]
    assert [failure for failure in failures if "more than a factor of 2 apart" in failure]


# LEAST HIGH LEVEL
SS_VDD = 1.08


def threshold_check(threshold, calls=None):
    def passes(level):
        if calls is not None:
            calls.append(level)
        return level >= threshold
    return passes


@pytest.mark.parametrize("threshold", [0.4321, 0.6, 0.05, SS_VDD - 1e-4])
def test_bisection_ends_within_5_mv_above_the_least_passing_level(threshold):
    found = ls.least_level(threshold_check(threshold), SS_VDD)
    assert threshold <= found <= threshold + ls.LEAST_RESOLUTION


GRID = 108 * SS_VDD / 2 ** ls.LEAST_STEPS     # a level that the bisection visits


@pytest.mark.parametrize("threshold, found", [(GRID, GRID), (GRID + 1e-6, GRID + SS_VDD / 2 ** ls.LEAST_STEPS)])
def test_bisection_at_a_threshold_just_inside_and_just_past_a_visited_level(threshold, found):
    assert ls.least_level(threshold_check(threshold), SS_VDD) == pytest.approx(found, abs=1e-12)


@pytest.mark.parametrize("threshold", [0.1, 0.7])
def test_bisection_runs_a_fixed_number_of_steps(threshold):
    calls = []
    ls.least_level(threshold_check(threshold, calls), SS_VDD)
    assert len(calls) == ls.LEAST_STEPS + 1 and calls[0] == SS_VDD


@pytest.mark.parametrize("high, passes", [(1.28, True), (1.2801, False)])
def test_bisection_steps_just_inside_and_just_past_5_mv(high, passes):
    if passes:
        assert ls.least_level(threshold_check(0.5), high) >= 0.5
    else:
        with pytest.raises(ls.SwingError, match="more than 5 mV"):
            ls.least_level(threshold_check(0.5), high)


def test_bisection_fails_when_the_stage_fails_at_the_top():
    with pytest.raises(ls.SwingError, match="does not switch with its inputs at 1.08 V"):
        ls.least_level(threshold_check(SS_VDD + 1e-3), SS_VDD)


def test_a_failed_run_during_the_bisection_is_an_error():
    def passes(level):
        if level < 0.6:
            raise ls.CharacteriseError("ngspice failed in x: exit 1")
        return True
    with pytest.raises(ls.CharacteriseError):
        ls.least_level(passes, SS_VDD)


@pytest.mark.parametrize("verdict", [None, 1, "pass"])
def test_a_check_that_gives_no_verdict_is_an_error(verdict):
    with pytest.raises(ls.SwingError, match="neither pass nor fail"):
        ls.least_level(lambda level: verdict, SS_VDD)


def test_a_run_that_writes_nothing_is_an_error_and_never_a_pass(tmp_path, monkeypatch):
    def silent(folder, lines, expect):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text("ngspice-45 done\n")
    monkeypatch.setattr(ls, "run_ngspice", silent)
    with pytest.raises(ls.SwingError, match="least.raw"):
        ls.least_search("fa_cvsl_1", "ss", ls.NOMINAL, tmp_path)


def test_least_phases_flip_both_ways_at_every_side_state_from_the_held_opposite():
    phases = ls.least_phases()
    flips = set()
    for k, phase in enumerate(phases):
        if phase.check != "flip":
            continue
        start, before = phases[k - 1], phases[k - 2]
        free, held = dict(phase.free), dict(start.free)
        assert start.check == "start" and start.low and phase.low and not before.low
        assert held["A"] != free["A"] and dict(before.free) == held
        assert (held["B"], held["C"]) == (free["B"], free["C"])
        flips.add((free["A"], free["B"], free["C"]))
    assert len(flips) == 8
    assert not any(phase.low for phase in phases[:3])


def least_data(phases, level, vdd, interval_ns, change=None):
    """Ideal nets at the end of every phase: inputs at their levels, outputs on their rails."""
    logic = cell_logic("fa_cvsl_1")
    times, rows = [0.0], [None]
    for k, phase in enumerate(phases):
        now = dict(ls.phase_levels(logic, phase, level, vdd), VDD=vdd)
        now.update({output: vdd if high else 0.0 for output, high in logic.output_values(phase.state(logic)).items()})
        if change:
            change(k, phase, now)
        times.append(ls.phase_end(k, interval_ns))
        rows.append(now)
    rows[0] = rows[1]
    data = {"time": np.array(times)}
    for net in rows[1]:
        data[f"v({net.lower()})"] = np.array([row[net] for row in rows])
    return data


def test_least_misses_of_ideal_runs_are_none():
    phases = ls.least_phases()
    for cell in ("fa_cvsl_1", "fa_lscvsl_1"):
        assert ls.least_misses(least_data(phases, 0.5, SS_VDD, 8.0), phases, cell, 0.5, SS_VDD, 8.0) == []


@pytest.mark.parametrize("cell, top", [("fa_cvsl_1", SS_VDD), ("fa_lscvsl_1", 0.5)])
@pytest.mark.parametrize("offset, misses", [(1e-6, 0), (-1e-6, 1)])
@pytest.mark.parametrize("high", [True, False])
def test_least_output_just_inside_and_just_past_ten_percent(cell, top, offset, misses, high):
    phases = ls.least_phases()
    flip = next(k for k, phase in enumerate(phases) if phase.check == "flip")
    logic = cell_logic("fa_cvsl_1")
    output = next(name for name, value in logic.output_values(phases[flip].state(logic)).items() if value == high)

    def change(k, phase, now):
        if k == flip:
            now[output] = top - 0.1 * SS_VDD + offset if high else 0.1 * SS_VDD - offset
    found = ls.least_misses(least_data(phases, 0.5, SS_VDD, 8.0, change), phases, cell, 0.5, SS_VDD, 8.0)
    assert [(k, output_) for k, _, output_, _ in found] == [(flip, output)] * misses


def test_least_start_state_off_its_value_is_a_miss():
    phases = ls.least_phases()
    start = next(k for k, phase in enumerate(phases) if phase.check == "start")

    def change(k, phase, now):
        if k == start:
            now["S"], now["S_N"] = now["S_N"], now["S"]
    found = ls.least_misses(least_data(phases, 0.5, SS_VDD, 8.0, change), phases, "fa_cvsl_1", 0.5, SS_VDD, 8.0)
    assert sorted((k, check, output) for k, check, output, _ in found) == [(start, "start", "S"),
                                                                         (start, "start", "S_N")]


@pytest.mark.parametrize("net", ["A_N", "C", "VDD"])
def test_least_input_off_its_level_fails(net):
    phases = ls.least_phases()

    def change(k, phase, now):
        now[net] += 2e-3
    with pytest.raises(ls.SwingError, match=f"{net} at"):
        ls.least_misses(least_data(phases, 0.5, SS_VDD, 8.0, change), phases, "fa_cvsl_1", 0.5, SS_VDD, 8.0)


def test_least_rawfile_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(ls.SwingError):
        ls.read_least(tmp_path / "least.raw")
    shutil.copy(CASES / "garbled_header.txt", tmp_path / "least.raw")
    with pytest.raises(ls.SwingError, match="header line"):
        ls.read_least(tmp_path / "least.raw")
    data = least_data(ls.least_phases(), 0.5, SS_VDD, 8.0)
    write_raw(tmp_path / "least.raw", {name: values for name, values in data.items() if name != "v(co_n)"})
    with pytest.raises(ls.SwingError, match=r"no vector v\(co_n\)"):
        ls.read_least(tmp_path / "least.raw")
    data["v(s)"][3] = np.nan
    write_raw(tmp_path / "least.raw", data)
    with pytest.raises(ls.SwingError, match="NaN"):
        ls.read_least(tmp_path / "least.raw")


def test_least_deck_drives_a_at_the_level_and_the_rest_at_full_swing():
    phases = ls.least_phases()
    corner_ = {"name": "ss", "process": "ss", "vdd": SS_VDD, "temp": 125.0}
    deck = ls.least_deck("fa_cvsl_1", base_text(), corner_, 0.45, 8.0, phases)
    sources = {line.split()[0]: line for line in deck if line.startswith("V")}
    assert " 0.45)" in sources["VA"] or " 0.45 " in sources["VA"]
    assert "0.45" not in sources["VB"] and " 1.08" in sources["VB"]
    assert any(line.startswith("XSTAGE A A_N B B_N C C_N S S_N CO CO_N VDD VSS fa_cvsl_1") for line in deck)
    assert deck[0].startswith("* ") and deck[-1] == ".end"
    waves = ls.least_waves(cell_logic("fa_cvsl_1"), phases, 0.45, SS_VDD, 8.0)
    assert waves["A"][:2] == [(0.0, 0.0), (ls.LEAST_RAMP_NS * 1e-9, 0.0)]
    assert waves["B"][:2] == [(0.0, 0.0), (ls.LEAST_RAMP_NS * 1e-9, SS_VDD)]
    assert max(volts for _, volts in waves["A_N"]) == SS_VDD and 0.45 in [volts for _, volts in waves["A_N"]]


CONSTANTS = {"n": 0.0039, "p": 0.0022}


def offset_sources(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("V")}


@pytest.mark.parametrize("side", ls.THRESHOLD_SIDES)
def test_latch_offsets_keep_the_pullups_on_the_inner_nodes(side):
    cell_text = built("reference_outputs")
    shifted_text = ls.latch_offsets(cell_text, CONSTANTS, side == "true_stronger")
    plain = {device.name: device for device in devices(cell_text)}
    shifted = devices(shifted_text)
    assert len(shifted) == ls.DEVICES
    for device in shifted:
        assert device.nodes[1] == f"{device.name}_gate"
        assert device.nodes[0] == plain[device.name].nodes[0] and device.nodes[2:] == plain[device.name].nodes[2:]

    # trees and pull-ups as the sizing study moves them in fa_cvsl_1, the added NMOS weaker
    sources = offset_sources(shifted_text)
    base = offset_sources(sz.with_offsets(base_text(), CONSTANTS, side == "true_stronger"))
    assert {name: sources[name] for name in base} == base
    assert all(float(sources[f"VMM{kind}{k}_offset"]) < 0 for kind in "SD" for k in range(1, 5))


def test_latch_offsets_need_the_pullups_on_inner_nodes():
    with pytest.raises(ls.SwingError, match="not an inner node"):
        ls.latch_offsets(base_text(), CONSTANTS, True)


def test_least_corners():
    assert ls.least_corner("ss")[1] == 8.0
    hot, interval = ls.least_corner("sf_hot")
    assert (hot["process"], hot["vdd"], hot["temp"], interval) == ("sf", 1.08, 125.0, 8.0)
    with pytest.raises(ls.SwingError, match="no least-level corner"):
        ls.least_corner("ff")


def least_found(ss_cell, ss_base):
    found = {task: 0.5 for task in ls.least_tasks()}
    found["fa_lscvsl_1", "ss", ls.NOMINAL] = ss_cell
    found["fa_cvsl_1", "ss", ls.NOMINAL] = ss_base
    return found


@pytest.mark.parametrize("ss_cell, ss_base, worst", [(0.45, 0.47, "fa_cvsl_1_ss"), (0.47, 0.45, "fa_lscvsl_1_ss")])
def test_least_level_is_the_largest_in_both_orders(ss_cell, ss_base, worst):
    lines, failures, ss_level = ls.least_figures(least_found(ss_cell, ss_base))
    assert failures == [] and ss_level == 0.47
    assert "levels_lowest1_ss = 0.4700" in lines and f"levels_lowest1_ss_at = {worst}" in lines
    assert f"least_high_fa_lscvsl_1_ss = {ss_cell:.4f}" in lines


@pytest.mark.parametrize("stronger, weaker, side", [(0.61, 0.58, "true_stronger"), (0.58, 0.61, "true_weaker")])
def test_least_level_takes_the_worse_threshold_side_in_both_orders(stronger, weaker, side):
    found = least_found(0.45, 0.45)
    found["fa_cvsl_1", "sf_cold", "true_stronger"] = stronger
    found["fa_cvsl_1", "sf_cold", "true_weaker"] = weaker
    lines, _, _ = ls.least_figures(found)
    assert "least_high_fa_cvsl_1_sf_cold = 0.6100" in lines and f"least_high_fa_cvsl_1_sf_cold_side = {side}" in lines
    assert "levels_lowest1_sf = 0.6100" in lines and "levels_lowest1_sf_at = fa_cvsl_1_sf_cold" in lines
    assert "levels_lowest1_ss = 0.4500" in lines


def test_least_level_with_a_search_missing_fails():
    found = least_found(0.45, 0.47)
    del found["fa_lscvsl_1", "sf_hot", "true_weaker"]
    lines, failures, ss_level = ls.least_figures(found)
    assert failures == ["no least level of fa_lscvsl_1 at sf_hot, threshold side true_weaker",
                        "levels_lowest1_sf: no least level of fa_lscvsl_1 at sf_hot"]
    assert not [line for line in lines if line.startswith(("levels_lowest1_sf", "least_high_fa_lscvsl_1_sf_hot"))]
    assert "levels_lowest1_ss = 0.4700" in lines and ss_level == 0.47
    del found["fa_cvsl_1", "ss", ls.NOMINAL]
    lines, failures, ss_level = ls.least_figures(found)
    assert "levels_lowest1_ss: no least level of fa_cvsl_1 at ss" in failures and ss_level is None


@pytest.mark.parametrize("least, gap", [(0.5, 0.0367), (0.55, -0.0133)])
def test_gap_to_the_maximum_high_level(least, gap):
    lines = ls.gap_lines(SS_VDD, {"source": 0.5, "cc": 0.5433, "gm": 0.63}, least)
    assert lines[-2:] == ["vdd_minus_vthn_ss = 0.5367", f"gap_ss = {gap:.4f}"]
    for vthn in (0.0, SS_VDD):
        with pytest.raises(ls.SwingError, match="not between 0 and VDD"):
            ls.gap_lines(SS_VDD, {"source": 0.5, "cc": vthn, "gm": 0.63}, least)


def test_a_stage_that_fails_at_the_top_is_an_error_naming_its_misses(tmp_path, monkeypatch):
    def stuck(k, phase, now):
        if phase.check:
            now["CO"] = 0.5

    def synthetic(folder, lines, expect):
        level = float(lines[0].split(" at ")[1].split(" V")[0])
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text("ngspice-45 done\n")
        write_raw(Path(folder) / "least.raw", least_data(ls.least_phases(), level, SS_VDD, 8.0, stuck))
    monkeypatch.setattr(ls, "run_ngspice", synthetic)
    with pytest.raises(ls.SwingError, match="at 1.08 V: 16 misses, first CO at 0.500 V at the end of phase 5"):
        ls.least_search("fa_cvsl_1", "ss", ls.NOMINAL, tmp_path)


# EXTRACTED NETLISTS
EXTRACTED = ROOT / "build" / "extracted"
EXTRACTED_CELLS = ("fa_cvsl_1", "fa_lscvsl_1", "inv_1")


def extracted_text(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run `make extract` first"
    return path.read_text()


def extracted_copy(folder, monkeypatch, cell="fa_lscvsl_1", change=None):
    """The extracted netlists copied to folder and read from there, change applied to one cell's text."""
    for name in EXTRACTED_CELLS:
        text = extracted_text(name)
        if name == cell and change is not None:
            changed = change(text)
            assert changed != text
            text = changed
        (folder / f"{name}.spice").write_text(text)
    monkeypatch.setattr(ls, "EXTRACTED", folder)
    return folder


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


def design_runs_of(out):
    """Every run of the design and least commands that writes a deck, each with extracted netlists."""
    arrangement, sizes = ls.design()
    return {"bench": (ls.bench, arrangement, sizes, "tt", out, "extracted"),
            "loads fa_lscvsl_1": (ls.load_bench, "fa_lscvsl_1", "tt", out, "extracted"),
            "loads fa_cvsl_1": (ls.load_bench, "fa_cvsl_1", "ss", out, "extracted"),
            "idle upper": (ls.idle_bench, "upper", "tt", out, "extracted"),
            "idle lower": (ls.idle_bench, "lower", "ss", out, "extracted"),
            "least fa_lscvsl_1": (ls.least_search, "fa_lscvsl_1", "sf_hot", "true_stronger", out, "extracted"),
            "least fa_cvsl_1": (ls.least_search, "fa_cvsl_1", "ss", ls.NOMINAL, out, "extracted")}


class Captured(Exception):
    pass


def first_deck(monkeypatch, run):
    """Folder and lines of the first deck that a run hands to ngspice; the run stops there."""
    decks = []

    def capture(folder, lines, expect):
        decks.append((Path(folder), lines))
        raise Captured
    monkeypatch.setattr(ls, "run_ngspice", capture)
    with pytest.raises(Captured):
        run[0](*run[1:])
    return decks[0]


def test_extracted_option_reads_every_cell_from_build_extracted():
    texts = ls.netlist_texts("extracted")
    assert texts == {cell: extracted_text(cell) for cell in EXTRACTED_CELLS}
    assert ls.netlist_texts("schematic") == {"fa_cvsl_1": base_text(), "fa_lscvsl_1": built("reference_outputs"),
                                             "inv_1": load_text()}
    with pytest.raises(ls.SwingError, match="no netlists 'layout'"):
        ls.netlist_texts("layout")


@pytest.mark.parametrize("run, cells", [("bench", ("fa_lscvsl_1", "fa_cvsl_1")),
                                        ("loads fa_lscvsl_1", EXTRACTED_CELLS), ("loads fa_cvsl_1", EXTRACTED_CELLS),
                                        ("idle upper", ("fa_lscvsl_1", "fa_cvsl_1")),
                                        ("idle lower", ("fa_lscvsl_1", "fa_cvsl_1")),
                                        ("least fa_lscvsl_1", ("fa_lscvsl_1",)), ("least fa_cvsl_1", ("fa_cvsl_1",))])
def test_every_deck_takes_every_cell_from_the_extracted_netlists(tmp_path, monkeypatch, run, cells):
    folder, deck = first_deck(monkeypatch, design_runs_of(tmp_path / "out")[run])
    assert folder.is_relative_to(tmp_path / "out")
    text = "\n".join(deck)
    for cell in EXTRACTED_CELLS:
        assert (f"* {cell}, extracted by Magic" in text) == (cell in cells)
    assert sorted(line.split()[1] for line in deck if line.startswith(".subckt")) == sorted(cells)
    assert not [line for line in deck if line.startswith(("XMM", "MM"))]
    for cell in cells:
        assert all(line in deck for line in extracted_text(cell).splitlines() if line.startswith("Cw"))


def test_schematic_decks_take_no_extracted_netlist(tmp_path, monkeypatch):
    _, deck = first_deck(monkeypatch, (ls.load_bench, "fa_lscvsl_1", "tt", tmp_path))
    text = "\n".join(deck)
    assert "extracted by Magic" not in text and "XMMS1 x_S ref_S S VSS" in text and "XMMP1 Y A VDD VDD" in text


def test_pmos_size_of_the_hand_figure_from_the_extracted_inverter(tmp_path, monkeypatch):
    extracted_copy(tmp_path, monkeypatch, "inv_1", replaced("w=0.8u l=0.13u", "w=0.9u l=0.14u"))
    _, deck = first_deck(monkeypatch, (ls.pmos_sweep, "tt", tmp_path / "out", "extracted"))
    assert "XP d g s s sg13_lv_pmos w=0.9u l=0.14u ng=1 m=1" in deck
    _, deck = first_deck(monkeypatch, (ls.pmos_sweep, "tt", tmp_path / "out"))
    assert "XP d g s s sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1" in deck


def test_only_the_design_has_extracted_netlists(tmp_path):
    with pytest.raises(ls.SwingError, match="not the design"):
        ls.bench(ls.ARRANGEMENTS["reference"], SIZES["reference"], "tt", tmp_path, "extracted")


@pytest.mark.parametrize("command", ["design", "least"])
@pytest.mark.parametrize("netlists", [None, "schematic", "extracted"])
def test_netlists_option_picks_the_output_folder(monkeypatch, command, netlists):
    calls = []
    monkeypatch.setattr(ls, "design_report", lambda corners, out, jobs, chosen: calls.append((out, chosen)) or 0)
    monkeypatch.setattr(ls, "least_report", lambda out, jobs, chosen: calls.append((out, chosen)) or 0)
    ls.main([command] + (["--netlists", netlists] if netlists else []))
    chosen = netlists or "schematic"
    folder = command if chosen == "schematic" else f"{command}_extracted"
    assert calls == [(str(ROOT / "build" / "lowswing" / folder), chosen)]


@pytest.mark.parametrize("cell", EXTRACTED_CELLS)
def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, cell):
    extracted_copy(tmp_path, monkeypatch)
    (tmp_path / f"{cell}.spice").unlink()
    with pytest.raises(ls.SwingError, match=f"extracted {cell}: .*{cell}.spice: netlist of {cell} is missing"):
        ls.netlist_texts("extracted")
    assert ls.netlist_texts("schematic")["fa_lscvsl_1"] == built("reference_outputs")


@pytest.mark.parametrize("command, cell", [("design", "inv_1"), ("design", "fa_lscvsl_1"), ("least", "fa_cvsl_1"),
                                           ("least", "fa_lscvsl_1")])
def test_missing_extracted_netlist_stops_the_command_before_any_run(tmp_path, monkeypatch, capsys, command, cell):
    extracted_copy(tmp_path, monkeypatch)
    (tmp_path / f"{cell}.spice").unlink()

    def no_run(folder, lines, expect):
        raise AssertionError(f"ngspice started in {folder}")
    monkeypatch.setattr(ls, "run_ngspice", no_run)
    with pytest.raises(SystemExit) as stopped:
        ls.main([command, "--netlists", "extracted", "--out", str(tmp_path / "out")])
    assert stopped.value.code == 1 and f"netlist of {cell} is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell, change, message", [
    ("fa_lscvsl_1", replaced("X5 VSS C_N sx2 VSS sg13_lv_nmos", "X5 VSS C_N sx2 sg13_lv_nmos"), "cannot parse"),
    ("fa_lscvsl_1", replaced("Cw0 A A_N 2.07252e-15", "Cw0 A A_N"), "cannot parse"),
    ("fa_lscvsl_1", replaced(".subckt fa_lscvsl_1 A A_N B B_N", ".subckt fa_lscvsl_1 A_N A B B_N"), "has ports"),
    ("fa_lscvsl_1", replaced(".ends fa_lscvsl_1", "* end"), "has no .ends"),
    ("fa_cvsl_1", replaced(".subckt fa_cvsl_1", ".subckt fa_cvsl_2"), "no active .subckt fa_cvsl_1"),
    ("inv_1", replaced("X1 Y A VDD VDD sg13_lv_pmos", "X1 Y A VDD VDD sg13_lv_pfet"), "unknown model"),
    ("inv_1", lambda text: "", "no active .subckt inv_1"),
])
def test_unreadable_extracted_netlist_fails(tmp_path, monkeypatch, cell, change, message):
    extracted_copy(tmp_path, monkeypatch, cell, change)
    with pytest.raises(ls.SwingError, match=f"extracted {cell}: .*{message}"):
        ls.netlist_texts("extracted")


def test_extracted_netlist_that_is_no_file_fails(tmp_path, monkeypatch):
    extracted_copy(tmp_path, monkeypatch)
    (tmp_path / "fa_cvsl_1.spice").unlink()
    (tmp_path / "fa_cvsl_1.spice").mkdir()
    with pytest.raises(ls.SwingError, match="extracted fa_cvsl_1: "):
        ls.netlist_texts("extracted")


# The extracted cell names its devices X0 to X29, writes some with drain and source swapped and its
# internal nets in lower case; the written design has MMS1 on x_S and ref_S.
def test_extracted_design_has_the_written_devices_under_other_names_and_orders():
    text = extracted_text("fa_lscvsl_1")
    assert "X14 ref_s_n VDD VDD VSS sg13_lv_nmos" in text and "X6 VDD CO_N x_co VDD sg13_lv_pmos" in text
    ls.check_devices(text, built("reference_outputs"))


@pytest.mark.parametrize("change", [
    replaced("X3 S_N ref_s_n x_s_n VSS", "X3 x_s_n ref_s_n S_N VSS"),
    replaced("X3 S_N ref_s_n x_s_n VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u",
             "X3 S_N ref_s_n x_s_n VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=500n"),
    replaced("X3 S_N ref_s_n x_s_n VSS", "X3 S_N REF_S_N x_s_n VSS"),
    replaced("X3 S_N ref_s_n x_s_n VSS sg13_lv_nmos", "X3 S_N ref_s_n x_s_n VSS sg13_lv_nmos m=1"),
    replaced("X3 S_N ref_s_n x_s_n VSS", "MSERIES S_N ref_s_n x_s_n VSS"),
])
def test_extracted_design_just_inside(change):
    ls.check_devices(change(extracted_text("fa_lscvsl_1")), built("reference_outputs"))


@pytest.mark.parametrize("change, message", [
    (replaced("x_s_n VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u",
              "x_s_n VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.501u"),
     "1 x sg13_lv_nmos 0.501/0.13 um m=1 ng=1, gate ref_s_n, between s_n and x_s_n, bulk vss not in the design"),
    (replaced("X6 VDD CO_N x_co VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u",
              "X6 VDD CO_N x_co VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.14u"),
     "sg13_lv_pmos 0.3/0.14 um"),
    (replaced("X12 S ref_s x_s VSS", "X12 S ref_s_n x_s VSS"), "gate ref_s_n, between s and x_s"),
    (replaced("X12 S ref_s x_s VSS", "X12 ref_s S x_s VSS"), "gate s, between ref_s and x_s"),
    (replaced("X0 VDD VDD ref_co_n VSS", "X0 VDD VDD ref_co_n VDD"), "bulk vdd not in the design"),
    (replaced("X3 S_N ref_s_n x_s_n VSS sg13_lv_nmos", "X3 S_N ref_s_n x_s_n VSS sg13_lv_nmos m=2"), "m=2"),
    (lambda text: text.replace(" cy ", " n1 "), "between co_n and n1"),
    (replaced("X29 S A sy1 VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0\n", ""),
     "29 devices, the design 30"),
    (replaced("X29 S A sy1 VSS", "X30 S A sy1 VSS sg13_lv_nmos w=1u l=0.13u\nX29 S A sy1 VSS"),
     "31 devices, the design 30"),
])
def test_extracted_design_just_past(change, message):
    with pytest.raises(ls.SwingError, match="extracted fa_lscvsl_1 differs from the design") as failed:
        ls.check_devices(change(extracted_text("fa_lscvsl_1")), built("reference_outputs"))
    assert message in str(failed.value)


def test_device_mismatch_stops_every_extracted_run(tmp_path, monkeypatch):
    extracted_copy(tmp_path, monkeypatch, change=replaced("X12 S ref_s x_s VSS", "X12 S ref_s_n x_s VSS"))
    for run in design_runs_of(tmp_path / "out").values():
        with pytest.raises(ls.SwingError, match="differs from the design"):
            run[0](*run[1:])
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("command", ["design", "least"])
def test_device_mismatch_stops_the_command_before_any_run(tmp_path, monkeypatch, capsys, command):
    extracted_copy(tmp_path, monkeypatch, change=replaced("X0 VDD VDD ref_co_n VSS", "X0 VDD VDD ref_co VSS"))

    def no_run(folder, lines, expect):
        raise AssertionError(f"ngspice started in {folder}")
    monkeypatch.setattr(ls, "run_ngspice", no_run)
    with pytest.raises(SystemExit) as stopped:
        ls.main([command, "--netlists", "extracted", "--out", str(tmp_path / "out")])
    assert stopped.value.code == 1 and "differs from the design" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_extracted_reference_nodes_forced_before_the_named_end():
    arrangement, _ = ls.design()
    lines = ls.forced_references(extracted_text("fa_lscvsl_1"), arrangement).splitlines()
    assert lines[-5:] == ["VFORCE_ref_S ref_S VDD 0", "VFORCE_ref_S_N ref_S_N VDD 0", "VFORCE_ref_CO ref_CO VDD 0",
                          "VFORCE_ref_CO_N ref_CO_N VDD 0", ".ends fa_lscvsl_1"]
    with pytest.raises(ls.SwingError, match="2 .ends lines"):
        ls.forced_references(extracted_text("fa_lscvsl_1") + ".ends\n", arrangement)
    with pytest.raises(ls.SwingError, match="0 .ends lines"):
        ls.forced_references(extracted_text("fa_lscvsl_1").replace(".ends fa_lscvsl_1", ".ends fa_cvsl_1"),
                             arrangement)


def test_internal_nets_without_regard_to_case():
    text = extracted_text("fa_lscvsl_1").replace("X12 S ref_s x_s VSS", "X12 s REF_S x_s VSS")
    nets = [net.lower() for net in ls.internal_nets(text, "fa_lscvsl_1")]
    assert sorted(nets) == sorted(net.lower() for net in ls.internal_nets(built("reference_outputs"), "fa_lscvsl_1"))


@pytest.mark.parametrize("stage", ["fa_lscvsl_1", "fa_cvsl_1"])
@pytest.mark.parametrize("side", ls.THRESHOLD_SIDES)
def test_extracted_offsets_are_the_schematic_offsets(stage, side):
    """Each device keeps its nets and gets the offset of its counterpart in the schematic netlist."""
    def offsets(text):
        lines = sz.joined_lines(text)
        sources = {line.split()[1]: line.split()[2:] for line in lines if line.startswith("V") and "_offset " in line}
        found = []
        for device in sz.mos_devices(lines):
            gate, volts = sources[device.nodes[1]]
            device.nodes[1] = gate
            found.append((ls.device_key(device), float(volts)))
        return sorted(found)
    extracted = ls.stage_text(stage, side, "extracted")
    plain = {device.name: device.nodes for device in devices(extracted_text(stage))}
    for device in devices(extracted):
        assert device.nodes[::2] == plain[device.name][::2]
    assert offsets(extracted) == offsets(ls.stage_text(stage, side))


def test_latch_offsets_need_one_inner_node_per_pullup():
    text = extracted_text("fa_lscvsl_1").replace("X6 VDD CO_N x_co VDD", "X6 x_s CO_N x_co VDD")
    with pytest.raises(ls.SwingError, match="PMOS X6 between x_s and x_co, two inner nodes"):
        ls.latch_offsets(text, CONSTANTS, True)


# SIGNOFF BENCH
def test_series_gate_is_the_reference_of_the_design():
    text = ls.written_design()
    assert [ls.series_gate(text, output) for output in ls.OUTPUTS] == ["ref_S", "ref_S_N", "ref_CO", "ref_CO_N"]
    assert ls.aliased_references(text, ls.design()[0]) == text + ("" if text.endswith("\n") else "\n")


def test_a_reference_shorted_to_vdd_is_read_as_vdd():
    text = ls.written_design().replace(" ref_S ", " VDD ").replace(" ref_S\n", " VDD\n")
    aliased = ls.aliased_references(text, ls.design()[0])
    added = [line for line in aliased.splitlines() if line.startswith("VALIAS_")]
    assert added == ["VALIAS_ref_S ref_S VDD 0"]
    assert aliased.splitlines().index(added[0]) == len(aliased.splitlines()) - 2


@pytest.mark.parametrize("change, count", [(lambda line: line.startswith("MMS1 "), 0),
                                           (lambda line: False, 2)])
def test_a_series_device_missing_or_doubled_fails(change, count):
    lines = ls.written_design().splitlines()
    if count == 2:
        series = next(line for line in lines if line.startswith("MMS1 "))
        lines.insert(lines.index(series), series.replace("MMS1", "MMS9"))
    text = "\n".join(line for line in lines if not change(line)) + "\n"
    with pytest.raises(ls.SwingError, match=f"{count} devices between S and x_S"):
        ls.series_gate(text, "S")


LEVELS = '[[cell]]\nname = "fa_lscvsl_1"\nlevels = {S = [0.12, 0.747], S_N = [0.12, 0.747], CO = [0.12, 0.747], ' \
         'CO_N = [0.12, 0.747]}\n'


def test_levels_lowest_1_of_the_configuration():
    assert ls.levels_lowest_1() == pytest.approx(0.747)


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("[[cell]\nname = 1\n", "oscvsl.toml: "),
    ('[[cell]]\nname = "fa_lscvsl_1"\n', "no levels of fa_lscvsl_1 for S, S_N, CO, CO_N"),
    (LEVELS.replace("CO_N = [0.12, 0.747]", "CO_N = [0.12]"), "CO_N"),
    (LEVELS.replace(", CO_N = [0.12, 0.747]", ""), "no levels of fa_lscvsl_1 for CO_N$"),
    (LEVELS.replace("CO = [0.12, 0.747]", 'CO = [0.12, "vdd - 0.4"]'), "not a number"),
    (LEVELS.replace("S_N = [0.12, 0.747]", "S_N = [0.12, 0.748]"), "different lowest 1"),
])
def test_missing_or_garbled_levels_fail(tmp_path, text, message):
    config = tmp_path / "oscvsl.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(ls.SwingError, match=message):
        ls.levels_lowest_1(config)


def signoff_environment(monkeypatch, tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    settings = {"CORNER": "tt", "VDD": "1.2", "HEADER": str(header), "DIR": str(tmp_path / "run"),
                "NETLIST": str(tmp_path / "cells.spice")}
    settings.update(changes)
    for name, value in settings.items():
        if value is None:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)


@pytest.mark.parametrize("changes, message", [
    ({"CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"VDD": ""}, "SIGNOFF_VDD is not set"),
    ({"CORNER": "nokit"}, "no interval for corner 'nokit'"),
    ({"VDD": "1.2V"}, "not a number"),
    ({"VDD": "1.08"}, "the corner tt of the limits 1.2 V"),
    ({"HEADER": "/nonexistent/header.spice"}, "corner header is missing"),
    ({}, "cells.spice: netlist of fa_lscvsl_1 is missing"),
])
def test_signoff_bench_refuses_a_wrong_setting(monkeypatch, tmp_path, changes, message):
    signoff_environment(monkeypatch, tmp_path, **changes)
    with pytest.raises((ls.SwingError, sz.SizingError), match=message):
        ls.signoff_bench()
