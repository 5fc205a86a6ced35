import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import characterise as ch  # noqa: E402
from oscvsl import liberty as lib  # noqa: E402
from oscvsl import verilog as vl  # noqa: E402
from oscvsl.logic import CellLogic, LogicError, cell_logic, directions, evaluate, parse  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIBS = {"tt": ROOT / "build" / "lib" / "oscvsl_tt_1p20V_25C.lib",
        "ss": ROOT / "build" / "lib" / "oscvsl_ss_1p08V_125C.lib"}
RESULTS = ROOT / "build" / "char"


def inv_ports():
    return [port for port, _ in directions("inv_1")]


def built(path):
    assert path.exists(), f"{path} is missing: run `make models` first"
    return path


# LOGIC
@pytest.mark.parametrize("text", ["", "A &", "A $ B", "(A", "A B", "!"])
def test_garbled_functions_fail(text):
    with pytest.raises(LogicError):
        parse(text)


def test_precedence_and_operators():
    tree = parse("!A&B | C^D")
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                for d in (0, 1):
                    values = {"A": a, "B": b, "C": c, "D": d}
                    assert evaluate(tree, values) == (((not a) and b) or (c != d))


def test_output_without_a_function_fails():
    with pytest.raises(LogicError, match="no function"):
        CellLogic("x", ["A"], ["Y", "Z"], {"Y": "!A"})


def test_function_reading_a_non_input_fails():
    with pytest.raises(LogicError):
        CellLogic("x", ["A"], ["Y"], {"Y": "!B"})


def test_full_adder_arcs_switch_as_their_sense_says():
    logic = cell_logic("fa_cvsl_1")
    states = logic.states()
    assert len(states) == 8
    assert all(state[t] != state[c] for state in states for t, c in logic.pairs.items())
    arcs = logic.arcs()
    assert len(arcs) == 36
    for arc in arcs:
        moving = [arc.pin] + ([arc.partner] if arc.partner else [])
        for side in arc.side_states:
            state = next(s for s in states if not s[arc.pin] and all(s[p] == v for p, v in side.items()))
            after = dict(state)
            for pin in moving:
                after[pin] = not state[pin]
            before_value = logic.output_values(state)[arc.output]
            after_value = logic.output_values(after)[arc.output]
            assert before_value != after_value
            assert after_value == (arc.sense == "positive_unate")


# PICKS AND LIMITS
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_is_kept_in_either_order(order):
    candidates = [(0.30e-9, 0.1e-9, "01"), (0.31e-9, 0.2e-9, "10")]
    picked = ch.slowest([candidates[k] for k in order])
    assert picked == (0.31e-9, 0.2e-9, "10")


def test_no_side_state_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([])


LOADS = [load for stage in ch.SIZING_LOADS_PF for load in stage]


def curve_through(load_at_limit):
    """A worst-transition curve, linear in load, that reaches the limit at load_at_limit pF."""
    return [ch.MAX_TRANSITION_NS * load / load_at_limit for load in LOADS]


def test_max_capacitance_interpolates_and_rounds_down():
    assert ch.max_capacitance(LOADS, curve_through(0.2345)) == 0.234
    assert ch.max_capacitance(LOADS, curve_through(0.512)) == 0.512


def test_curve_just_short_of_the_limit_fails():
    curve = curve_through(2.048)
    curve[-1] = ch.MAX_TRANSITION_NS - 1e-6
    with pytest.raises(ch.CharacteriseError, match="stays under"):
        ch.max_capacitance(LOADS, curve)


def test_curve_over_the_limit_at_the_least_load_fails():
    curve = curve_through(0.512)
    curve[0] = ch.MAX_TRANSITION_NS
    with pytest.raises(ch.CharacteriseError, match="already reaches"):
        ch.max_capacitance(LOADS, curve)


@pytest.mark.parametrize("limit_at, runs", [(0.0079, 1), (0.008, 1), (0.0081, 2), (3.0, 3)])
def test_sizing_stops_at_the_first_stage_that_reaches_the_limit(monkeypatch, limit_at, runs):
    stages = []

    def fake(logic, ports, corner, netlist, work, jobs, loads):
        stages.append(loads)
        return {"A": ([ch.MAX_TRANSITION_NS * load / limit_at for load in loads], [0.1 for _ in loads]),
                "B": ([0.0 for _ in loads], [0.2 for _ in loads])}

    monkeypatch.setattr(ch, "worst_transitions", fake)
    loads, curves, delays = ch.transition_curve(None, None, None, None, None, 1)
    assert len(stages) == runs and loads == LOADS[:2 * runs]
    assert curves["A"] == sorted(curves["A"]) and ch.cell_curve(curves) == curves["A"]
    assert delays == {"A": [0.1] * len(loads), "B": [0.2] * len(loads)}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_cell_curve_takes_the_worst_input_at_each_load_in_either_order(order):
    curves = {"A": [1.0, 5.0, 2.0], "B": [3.0, 4.0, 6.0]}
    assert ch.cell_curve({pin: curves[pin] for pin in order}) == [3.0, 5.0, 6.0]


def test_loads_must_rise():
    assert ch.loads_pf(0.02)[1] > ch.LEAST_LOAD_PF
    with pytest.raises(ch.CharacteriseError):
        ch.loads_pf(0.012)   # 0.078 of it is under the least load


# INPUTS THAT FAIL
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="make extract"):
        ch.read_netlist(tmp_path / "inv_1.spice", "inv_1", inv_ports())


def test_netlist_with_other_ports_fails(tmp_path):
    text = built(EXTRACTED / "inv_1.spice").read_text()
    swapped = tmp_path / "inv_1.spice"
    swapped.write_text(text.replace(".subckt inv_1 A Y VDD VSS", ".subckt inv_1 Y A VDD VSS"))
    with pytest.raises(ch.CharacteriseError, match="ports"):
        ch.read_netlist(swapped, "inv_1", inv_ports())


def test_garbled_netlist_fails_on_the_command_line(tmp_path):
    (tmp_path / "inv_1.spice").write_text("* not a netlist\nX0 Y A VSS VSS sg13_lv_nmos\n")
    result = subprocess.run([sys.executable, "-m", "oscvsl.characterise", "inv_1", "tt", "--extracted",
                             str(tmp_path), "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "inv_1 tt" in result.stderr and "inv_1.spice" in result.stderr
    assert not (tmp_path / "out").exists()


def test_failed_ngspice_run_fails(tmp_path):
    deck = ["* broken deck", "V1 a 0 1", "X1 a b no_such_cell", ".control", "op", "wrdata out.txt v(a)",
            "quit", ".endc", ".end"]
    with pytest.raises(ch.CharacteriseError, match="ngspice failed"):
        ch.run_ngspice(tmp_path / "run", deck, ["out.txt"])


def test_run_without_its_results_fails(tmp_path):
    deck = ["* deck that writes nothing", "V1 a 0 1", "R1 a 0 1k", ".control", "op", "quit", ".endc", ".end"]
    with pytest.raises(ch.CharacteriseError, match="results missing"):
        ch.run_ngspice(tmp_path / "run", deck, ["out.raw"])


def test_window_too_short_to_settle_fails(tmp_path):
    logic = cell_logic("inv_1")
    corner = ch.corner("tt")
    netlist = ch.read_netlist(built(EXTRACTED / "inv_1.spice"), "inv_1", inv_ports())
    state = {"A": False}
    # the true transition at 0.4 pF is near 2 ns; a 0.05 ns guess ends the window early
    points = [("short", state, ch.SLEWS_NS[0], 0.4, 0.05, 0.0), ("long", state, ch.SLEWS_NS[0], 0.4, 2.5, 0.0)]
    folder = ch.run_ngspice(tmp_path / "A", ch.edge_deck(logic, inv_ports(), corner, netlist, "A", points, "t"),
                            ["short_rise.raw", "long_rise.raw"])
    ch.measure_run(folder, "long", logic, "A", state, ch.SLEWS_NS[0], 0.4, 2.5, 0.0, corner["vdd"])
    with pytest.raises(ch.CharacteriseError, match="not settled"):
        ch.measure_run(folder, "short", logic, "A", state, ch.SLEWS_NS[0], 0.4, 0.05, 0.0, corner["vdd"])


@pytest.mark.parametrize("cell, output", [("tiehi_1", "H"), ("tielo_1", "L")])
def test_tie_cell_has_its_level_and_leakage_and_no_arc(cell, output):
    record = json.loads((RESULTS / "tt" / f"{cell}.json").read_text())
    assert record["arcs"] == [] and record["pins"] == {} and record["outputs"] == [output]
    assert len(record["leakage"]) == 1 and record["leakage"][0]["when"] == "" and record["leakage"][0]["value"] > 0


def test_window_holds_the_delay_beside_the_transitions():
    assert ch.window_ns(0.1, 0.2, 0.45) == pytest.approx(ch.window_ns(0.1, 0.2) + 0.45)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_edges_take_the_later_input_and_output_in_both_orders(order):
    first, second = order
    results = {("0", 0, 0): {"rise": {"outputs": {"Y": {"transition": 0.2, "delay": {"A": first, "A_N": second}}}},
                             "fall": {"outputs": {}}},
               ("1", 0, 0): {"rise": {"outputs": {"Y": {"transition": 0.5, "delay": {"A": 0.05}}}},
                             "fall": {"outputs": {}}}}
    assert ch.worst_edges(results) == ({0: 0.5}, {0: 0.3})


# SECOND SIMULATION
def table(cell_group, output, table_name):
    pin = next(g for g in cell_group.get_groups("pin") if str(g.args[0]).strip('"') == output)
    timing = pin.get_groups("timing")[0]
    group = timing.get_group(table_name)
    return (np.array(group.get_array("index_1")).ravel(), np.array(group.get_array("index_2")).ravel(),
            np.array(group.get_array("values")))


def test_inv_1_against_a_second_simulation(tmp_path):
    library = parse_liberty(built(LIBS["tt"]).read_text())
    cell = library.get_group("cell", "inv_1")
    slews, loads, fall = table(cell, "Y", "cell_fall")
    _, _, rise_transition = table(cell, "Y", "rise_transition")
    models, _ = ch.kit_paths()
    deck = (CASES / "inv_1_second.sp").read_text().format(
        models=models, netlist=built(EXTRACTED / "inv_1.spice"), vdd=1.2,
        end_delay=1 + slews[6] / 0.6, load_delay=loads[0], end_slew=1 + slews[0] / 0.6, load_slew=loads[6])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(ch.spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-+.\deE]+)$", result.stdout, re.M))
    assert set(figures) == {"fall_delay", "rise_transition"}, result.stdout + result.stderr
    # slowest slew into 1 fF: the fall is about 1.6 times the rise, so a swapped edge fails
    assert float(figures["fall_delay"]) * 1e9 == pytest.approx(fall[6][0], rel=0.03)
    # fastest slew into max_capacitance, which is where the worst transition meets the slew index
    assert float(figures["rise_transition"]) * 1e9 == pytest.approx(rise_transition[0][6], rel=0.03)
    assert rise_transition[0][6] == pytest.approx(ch.MAX_TRANSITION_NS, rel=0.05)


def arc_table(cell_group, pin_name, output, sense, table_name):
    pin = next(g for g in cell_group.get_groups("pin") if str(g.args[0]).strip('"') == output)
    timing = next(t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == pin_name
                  and str(t["timing_sense"]) == sense)
    return np.array(timing.get_group(table_name).get_array("values"))


@pytest.mark.benches
def test_fa_lscvsl_1_against_a_second_simulation(tmp_path):
    library = parse_liberty(built(LIBS["tt"]).read_text())
    cell = library.get_group("cell", "fa_lscvsl_1")
    _, loads, _ = table(cell, "S", "cell_rise")
    rise = arc_table(cell, "A", "S_N", "positive_unate", "cell_rise")
    rise_transition = arc_table(cell, "A", "S_N", "positive_unate", "rise_transition")
    swing = ch.STATED_SWING_V["tt"]
    models, _ = ch.kit_paths()
    deck = (CASES / "fa_lscvsl_1_second.sp").read_text().format(
        models=models, netlist=built(EXTRACTED / "fa_lscvsl_1.spice"), vdd=1.2, swing=swing,
        end_delay=1 + ch.SLEWS_NS[6] / 0.6, load_delay=loads[0], end_slew=1 + ch.SLEWS_NS[0] / 0.6, load_slew=loads[6])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(ch.spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) * 1e9 for name, value in re.findall(r"^(\w+) = ([-+.\deE]+)$", result.stdout, re.M)}
    assert len(figures) == 6, result.stdout + result.stderr
    # slowest slew into 1 fF, the slower side state; the edge to half the stated swing is far from the fall's
    assert max(figures["rise_delay_1"], figures["rise_delay_2"]) == pytest.approx(rise[6][0], rel=0.03)
    # fastest slew into max_capacitance, the transition of the side state with the slower delay
    slower = 3 if figures["slew_delay_3"] >= figures["slew_delay_4"] else 4
    assert figures[f"rise_transition_{slower}"] == pytest.approx(rise_transition[0][6], rel=0.03)


# LIBERTY READ BACK
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_reads_back_with_the_results(corner):
    library = parse_liberty(built(LIBS[corner]).read_text())
    cells = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
    assert list(cells) == ["inv_1", "tap_1", "fill_1", "fa_cvsl_1", "fa_lscvsl_1", "fa_mirror_1", "buf_2", "tiehi_1",
                           "tielo_1"]
    for name in ("inv_1", "fa_cvsl_1", "fa_lscvsl_1", "fa_mirror_1", "buf_2", "tiehi_1", "tielo_1"):
        record = json.loads((RESULTS / corner / f"{name}.json").read_text())
        cell = cells[name]
        assert float(cell["area"]) == pytest.approx(record["area"])
        timings = [t for pin in cell.get_groups("pin") for t in pin.get_groups("timing")]
        assert len(timings) == len(record["arcs"])
        for arc in record["arcs"]:
            pin = next(g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == arc["output"])
            match = [t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == arc["pin"]
                     and str(t["timing_sense"]) == arc["sense"]]
            assert len(match) == 1
            for name_ in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                values = np.array(match[0].get_group(name_).get_array("values"))
                assert values.shape == (7, 7)
                assert values == pytest.approx(np.array(arc[name_]), rel=1e-5)
        for state in record["leakage"]:
            found = [g for g in cell.get_groups("leakage_power")
                     if (str(g["when"]).strip('"') if g["when"] is not None else "") == state["when"]]
            assert float(found[0]["value"]) == pytest.approx(state["value"], rel=1e-5)


def test_results_of_another_corner_fail(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        for name in ("tap_1",):
            shutil.copy(built(RESULTS / corner / f"{name}.json"), tmp_path / corner / f"{name}.json")
    shutil.copy(RESULTS / "tt" / "tap_1.json", tmp_path / "ss" / "tap_1.json")
    with pytest.raises(lib.LibertyError, match="not tap_1 at ss"):
        lib.load(tmp_path, "ss", ["tap_1"])


def test_garbled_results_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "inv_1.json").write_text('{"cell": "inv_1", "corner": ')
    with pytest.raises(lib.LibertyError):
        lib.load(tmp_path, "tt", ["inv_1"])
    with pytest.raises(lib.LibertyError):
        lib.load(tmp_path, "tt", ["fa_cvsl_1"])


# VERILOG
def test_specify_delays_are_the_liberty_entry():
    library = parse_liberty(built(LIBS["tt"]).read_text())
    _, _, rise = table(library.get_group("cell", "inv_1"), "Y", "cell_rise")
    _, _, fall = table(library.get_group("cell", "inv_1"), "Y", "cell_fall")
    text = (ROOT / "build" / "verilog" / "inv_1.v").read_text()
    found = re.search(r"\(A -=> Y\) = \(([\d.]+), ([\d.]+)\);", text)
    assert found
    i, j = vl.ENTRY
    assert float(found.group(1)) == pytest.approx(rise[i][j], abs=5e-5)
    assert float(found.group(2)) == pytest.approx(fall[i][j], abs=5e-5)


def test_models_compile_and_add(tmp_path):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    models = sorted(str(p) for p in (ROOT / "build" / "verilog").glob("*.v"))
    assert len(models) == 9
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench"), str(CASES / "fa_cvsl_1_bench.v"),
                               *models], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True)
    assert "checked = 8" in run.stdout and "wrong = 0" in run.stdout, run.stdout


def test_liberty_without_the_cell_fails(tmp_path):
    text = built(LIBS["tt"]).read_text().replace("cell (inv_1)", "cell (inv_2)")
    (tmp_path / "x.lib").write_text(text)
    with pytest.raises(vl.VerilogError, match="no cell inv_1"):
        vl.write(tmp_path / "x.lib", tmp_path / "out", ["inv_1"])


def test_table_too_small_for_the_entry_fails(tmp_path):
    text = built(LIBS["tt"]).read_text()
    start = text.index("values", text.index("cell_rise", text.index("cell (inv_1)")))
    end = text.index(");", start)
    # every row of inv_1's first cell_rise table cut to its first value
    rows = re.sub(r'"([^",]*),[^"]*"', r'"\1"', text[start:end])
    (tmp_path / "x.lib").write_text(text[:start] + rows + text[end:])
    with pytest.raises(vl.VerilogError, match="no entry"):
        vl.write(tmp_path / "x.lib", tmp_path / "out", ["inv_1"])


def test_function_with_an_operator_the_writer_lacks_fails():
    with pytest.raises(vl.VerilogError):
        vl.expression("A+B")


# LEAKAGE
def test_inv_1_leakage_at_both_states(tmp_path):
    logic = cell_logic("inv_1")
    netlist = ch.read_netlist(built(EXTRACTED / "inv_1.spice"), "inv_1", inv_ports())
    states = ch.leakage(logic, inv_ports(), ch.corner("tt"), netlist, tmp_path)
    assert [state["when"] for state in states] == ["!A", "A"]
    assert all(1 < state["value"] < 1000 for state in states)


@pytest.mark.parametrize("text", ["", " 0 -2e-11 0 1e-13\n", " 0 -2e-11 0 x 0 1.2\n", " 0 -2e-11 0 0 0 0.6\n"])
def test_garbled_or_wrong_leakage_output_fails(tmp_path, monkeypatch, text):
    logic = cell_logic("inv_1")
    netlist = ch.read_netlist(built(EXTRACTED / "inv_1.spice"), "inv_1", inv_ports())

    def fake(folder, deck, expect):
        Path(folder).mkdir(parents=True)
        for name in expect:
            (Path(folder) / name).write_text(text)
        return Path(folder)

    monkeypatch.setattr(ch, "run_ngspice", fake)
    with pytest.raises(ch.CharacteriseError):
        ch.leakage(logic, inv_ports(), ch.corner("tt"), netlist, tmp_path)


# ENERGY BOOKKEEPING
def edge(outputs, internal=1e-15):
    return {"outputs": {name: {"rising": rising} for name, rising in outputs.items()}, "internal": internal,
            "charges": {}}


def test_event_energy_is_shared_among_outputs_and_rails():
    logic = cell_logic("fa_cvsl_1")
    runs = {("00", 0, 0): {"rise": edge({"S": True, "S_N": False}, 4e-15),
                           "fall": edge({"S": False, "S_N": True}, 2e-15)}}
    power = ch.energies(logic, {"A": runs}, [0.1], [0.001])
    # 4 fJ over two outputs and two rails
    assert power["S"]["A"]["rise_power"] == [[pytest.approx(1e-3)]]
    assert power["S_N"]["A_N"]["fall_power"] == [[pytest.approx(1e-3)]]
    assert power["S"]["A_N"]["fall_power"] == [[pytest.approx(0.5e-3)]]
    assert "CO" not in power


def test_output_that_switches_at_only_some_points_fails():
    logic = cell_logic("inv_1")
    runs = {("", 0, 0): {"rise": edge({"Y": False}), "fall": edge({"Y": True})},
            ("", 0, 1): {"rise": edge({}), "fall": edge({"Y": True})}}
    with pytest.raises(ch.CharacteriseError, match="some grid points"):
        ch.energies(logic, {"A": runs}, [0.1], [0.001, 0.002])


@pytest.mark.parametrize("drop", ["leakage", "pins", "max_capacitance"])
def test_results_missing_a_section_fail(tmp_path, drop):
    (tmp_path / "tt").mkdir()
    record = json.loads(built(RESULTS / "tt" / "inv_1.json").read_text())
    del record[drop]
    (tmp_path / "tt" / "inv_1.json").write_text(json.dumps(record))
    with pytest.raises(lib.LibertyError):
        lib.render(lib.load(tmp_path, "tt", ["inv_1"]), ch.corner("tt"))


# ONE PROCESS FOR EACH INPUT AND SIDE STATE
def test_side_states_of_a_moving_input():
    logic = ch.cell_logic("fa_cvsl_1")
    assert ch.side_keys(logic, "A") == ["00", "01", "10", "11"]
    assert ch.side_keys(ch.cell_logic("inv_1"), "A") == [""]


def test_a_side_state_that_the_input_does_not_have_fails(tmp_path):
    logic = ch.cell_logic("fa_cvsl_1")
    with pytest.raises(ch.CharacteriseError, match="no side state '111'"):
        ch.run_group(logic, [], ch.corner("tt"), "", tmp_path, "A", [], "test", "111")


# REDUCED-SWING OUTPUTS
LOWEST = 0.747
SWING = 0.67
VDD = 1.2
LEVELS = ('[[cell]]\nname = "fa_lscvsl_1"\nlevels = {S = ["0.1 * vdd", 0.747], S_N = ["0.1 * vdd", 0.747], '
          'CO = ["0.1 * vdd", 0.747], CO_N = ["0.1 * vdd", 0.747]}\n')


def test_output_levels_of_the_configuration():
    assert ch.output_levels("fa_lscvsl_1") == {output: LOWEST for output in ("S", "S_N", "CO", "CO_N")}
    assert ch.output_levels("fa_cvsl_1") == {}
    assert ch.reduced_outputs("fa_lscvsl_1") == {"S", "S_N", "CO", "CO_N"}
    assert ch.reduced_outputs("fa_cvsl_1") == set()


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("[[cell]\n", "oscvsl.toml: "),
    (LEVELS.replace('CO = ["0.1 * vdd", 0.747]', 'CO = [0.747]'), "not \\[low, high\\]"),
    (LEVELS.replace('CO = ["0.1 * vdd", 0.747]', 'CO = ["0.1 * vdd", "vdd - 0.4"]'), "not a number"),
])
def test_missing_or_garbled_output_levels_fail(tmp_path, text, message):
    config = tmp_path / "oscvsl.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.output_levels("fa_lscvsl_1", config)


def lscvsl_edge(tmp_path, monkeypatch, high_end=0.9, high_start=0.95, tail=0.0, ramp_ns=0.4, load_pf=0.01,
                reduced=True, swing=SWING):
    """One rising edge of A in side state B = 1, C = 0 of a reduced-swing full adder with straight output ramps:
    S and CO_N fall from high_start, S_N and CO rise to high_end, which moves by tail over the last 0.4 ns."""
    outputs = {"S", "S_N", "CO", "CO_N"} if reduced else set()
    monkeypatch.setattr(ch, "reduced_outputs", lambda cell: outputs)
    logic = cell_logic("fa_lscvsl_1")
    window_ns = 3.0
    t = np.linspace(0, (ch.START_NS + window_ns) * 1e-9, 3001)
    edge = ch.START_NS * 1e-9

    def ramp(low, high, begin, length):
        return np.interp(t, [0, begin, begin + length, t[-1]], [low, low, high, high])

    rise = ramp(0, high_end - tail, edge + 0.1e-9, ramp_ns * 1e-9) + ramp(0, tail, t[-1] - 0.4e-9, 0.4e-9)
    fall = ramp(high_start, 0, edge + 0.1e-9, ramp_ns * 1e-9)
    vectors = {"time": t, "v(a)": ramp(0, VDD, edge, 0.02e-9), "v(a_n)": ramp(VDD, 0, edge, 0.02e-9),
               "v(b)": np.full_like(t, VDD), "v(b_n)": np.zeros_like(t), "v(c)": np.zeros_like(t),
               "v(c_n)": np.full_like(t, VDD), "v(s)": fall, "v(s_n)": rise, "v(co)": rise, "v(co_n)": fall,
               "i(vdd)": np.full_like(t, -1e-6), "i(va)": np.zeros_like(t), "i(va_n)": np.zeros_like(t)}
    tmp_path.mkdir(parents=True, exist_ok=True)
    raw = tmp_path / "edge.raw"
    names = list(vectors)
    header = ["Title: * synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    raw.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    state = {"A": False, "A_N": True, "B": True, "B_N": False, "C": False, "C_N": True}
    return ch.measure_edge(raw, logic, "A", state, True, load_pf, window_ns * 1e-9, VDD, swing)


def test_reduced_swing_output_is_measured_within_its_own_swing(tmp_path, monkeypatch):
    found = lscvsl_edge(tmp_path, monkeypatch)["outputs"]
    assert sorted(found) == ["CO", "CO_N", "S", "S_N"]
    assert found["S_N"]["rising"] and found["S_N"]["level"] == pytest.approx(0.9)
    # straight ramps of 0.4 ns: to 0.9 V rising, from 0.95 V falling; thresholds at shares of the 0.67 V swing
    assert found["S_N"]["transition"] == pytest.approx(0.6 * SWING / 0.9 * 0.4e-9, rel=1e-3)
    assert found["S_N"]["delay"]["A"] == pytest.approx(0.1e-9 + 0.5 * SWING / 0.9 * 0.4e-9 - 0.01e-9, rel=1e-3)
    assert not found["S"]["rising"] and found["S"]["level"] == 0.0
    assert found["S"]["transition"] == pytest.approx(0.6 * SWING / 0.95 * 0.4e-9, rel=1e-3)
    assert found["S"]["delay"]["A"] == pytest.approx(0.1e-9 + (1 - 0.5 * SWING / 0.95) * 0.4e-9 - 0.01e-9,
                                                     rel=1e-3)


def test_load_charge_is_booked_at_the_reduced_level(tmp_path, monkeypatch):
    first = lscvsl_edge(tmp_path / "a", monkeypatch, high_end=0.9)
    second = lscvsl_edge(tmp_path / "b", monkeypatch, high_end=1.0)
    # two rising outputs of 10 fF each, 0.1 V apart, from a supply of 1.2 V
    assert first["internal"] - second["internal"] == pytest.approx(2 * 0.01e-12 * 0.1 * VDD, rel=1e-6)


@pytest.mark.parametrize("offset, passes", [(1e-3, True), (-1e-3, False)])
def test_high_end_just_above_and_just_below_the_upper_threshold(tmp_path, monkeypatch, offset, passes):
    if passes:
        lscvsl_edge(tmp_path, monkeypatch, high_end=0.8 * SWING + offset)
    else:
        with pytest.raises(ch.CharacteriseError, match="below 80% of the stated swing"):
            lscvsl_edge(tmp_path, monkeypatch, high_end=0.8 * SWING + offset)


def test_a_creeping_high_level_is_timed_at_the_same_thresholds(tmp_path, monkeypatch):
    still = lscvsl_edge(tmp_path / "a", monkeypatch)["outputs"]["S_N"]
    creeping = lscvsl_edge(tmp_path / "b", monkeypatch, high_end=1.0, tail=0.1)["outputs"]["S_N"]
    assert creeping["level"] == pytest.approx(1.0)
    assert creeping["transition"] == pytest.approx(still["transition"], rel=1e-3)


@pytest.mark.parametrize("offset, passes", [(1e-3, True), (-1e-3, False)])
def test_high_start_just_above_and_just_below_the_stated_swing(tmp_path, monkeypatch, offset, passes):
    if passes:
        lscvsl_edge(tmp_path, monkeypatch, high_start=SWING + offset)
    else:
        with pytest.raises(ch.CharacteriseError, match="does not start at its level"):
            lscvsl_edge(tmp_path, monkeypatch, high_start=SWING + offset)


def test_reduced_outputs_need_a_stated_swing(tmp_path, monkeypatch):
    with pytest.raises(ch.CharacteriseError, match="no stated swing"):
        lscvsl_edge(tmp_path, monkeypatch, swing=None)


def test_stated_swing_of_each_corner():
    assert ch.stated_swing("fa_lscvsl_1", "tt") == 0.67 and ch.stated_swing("fa_lscvsl_1", "ss") == 0.58
    with pytest.raises(ch.CharacteriseError, match="no stated swing at corner 'nokit'"):
        ch.stated_swing("fa_lscvsl_1", "nokit")
    assert ch.stated_swing("fa_cvsl_1", "nokit") is None


def test_full_swing_thresholds_would_miss_a_reduced_output(tmp_path, monkeypatch):
    with pytest.raises(ch.CharacteriseError, match="has not settled|does not start at its level"):
        lscvsl_edge(tmp_path, monkeypatch, high_end=0.9, reduced=False)
