import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import add8  # noqa: E402
from oscvsl import template as tp  # noqa: E402

CLEAN_ROUTE_LOG = ("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
                   "[INFO DRT-0198] Complete detail routing.\n")


# NETLIST
def test_netlist_holds_the_plan_cells():
    cells = [cell for cell, _ in add8.instances().values()]
    assert cells.count("inv_1") == 17 and cells.count("fa_cvsl_1") == 7 and len(cells) == 38
    assert cells.count("buf_2") == 9 and cells.count("fa_mirror_1") == 2
    assert cells.count("tiehi_1") == cells.count("tielo_1") == 1
    assert cells.count("fa_lscvsl_1") == 1 and add8.instances()["fa6"][0] == "fa_lscvsl_1"
    assert add8.instances()["par"] == ("fa_mirror_1", {"A": "sum[0]", "B": "sum[1]", "C": "sum[2]", "S": "PAR",
                                                       "CO": "par_co"})


def test_carry_ripples_on_both_rails():
    cells = add8.instances()
    assert cells["fa0"][1]["C"] == "CI" and cells["fa0"][1]["C_N"] == "c_n[0]"
    assert cells["inv_ci"][1] == {"A": "CI", "Y": "c_n[0]"}
    for i in range(1, 8):
        assert cells[f"fa{i}"][1]["C"] == cells[f"fa{i - 1}"][1]["CO"]
        assert cells[f"fa{i}"][1]["C_N"] == cells[f"fa{i - 1}"][1]["CO_N"]
    assert cells["fa7"][1]["CO"] == "cout" and cells["buf_co"] == ("buf_2", {"A": "cout", "X": "CO"})


def test_written_netlist_reads_back():
    assert add8.read_netlist(add8.verilog()) == add8.instances()


# EXHAUSTIVE BENCH
def test_every_input_adds(tmp_path):
    netlist = tmp_path / "add8.v"
    netlist.write_text(add8.verilog())
    assert add8.simulate(netlist, tmp_path / "run") == {"pairs": 24, "checked": 131072, "wrong": 0,
                                                        "noncomplementary": 0}


def planted(tmp_path, old, new):
    text = add8.verilog()
    assert text.count(old) == 1, old
    netlist = tmp_path / "planted.v"
    netlist.write_text(text.replace(old, new))
    return add8.simulate(netlist, tmp_path / "run")


def test_planted_wrong_sum_is_counted(tmp_path):
    # S[3] from the complement rail: every sum bit 3 is wrong
    found = planted(tmp_path, ".S(sum[3]), .S_N(s_n[3])", ".S(s_n[3]), .S_N(sum[3])")
    assert found["wrong"] == 131072 and found["noncomplementary"] == 0


def test_no_internal_net_differs_from_a_port_in_case_only():
    ports = {name.lower() for _, name, _ in add8.PORTS}
    nets = {net.split("[")[0] for _, pins in add8.instances().values() for net in pins.values()}
    assert not {net for net in nets if net.lower() in ports and net not in {name for _, name, _ in add8.PORTS}}


def test_planted_wrong_parity_input_is_counted(tmp_path):
    # the parity adder reads sum[3] for sum[2]: wrong wherever the two differ, half of the vectors
    found = planted(tmp_path, ".C(sum[2]), .S(PAR)", ".C(sum[3]), .S(PAR)")
    assert found["wrong"] == 65536 and found["noncomplementary"] == 0


def test_planted_tie_swap_is_counted(tmp_path):
    # 1 and 0 exchanged on the tied adder leave its sum alone, so only a tie on the tied bit's own input shows
    found = planted(tmp_path, ".A(sum[3]), .B(one)", ".A(zero), .B(one)")
    assert found["wrong"] == 65536


def test_planted_true_rail_on_a_complement_pin_is_counted(tmp_path):
    # B_N of bit 5 tied to B[5]: that pair on every vector, and the carry pairs of bits 6 and 7 wherever the
    # wrong CO_N reaches them (half and a quarter of the vectors)
    found = planted(tmp_path, ".B_N(b_n[5])", ".B_N(B[5])")
    assert found["noncomplementary"] == 131072 + 65536 + 32768


@pytest.mark.parametrize("text, message", [
    ("pairs = 24\nchecked = 131072\nwrong = 0\n", "noncomplementary"),
    ("pairs = 24\nchecked = 131071\nwrong = 0\nnoncomplementary = 0\n", "131071 of 131072"),
    ("pairs = 24\nchecked = 131072\nwrong = x\nnoncomplementary = 0\n", "wrong"),
    ("", "checked"),
])
def test_short_or_garbled_bench_output_fails(text, message):
    with pytest.raises(add8.Add8Error, match=message):
        add8.counts(text, 131072)


def test_netlist_without_dual_rail_cells_fails():
    with pytest.raises(add8.Add8Error, match="no dual-rail"):
        add8.bench(cells={"inv_a0": ("inv_1", {"A": "A[0]", "Y": "a_n[0]"})})


# FINAL NETLIST
def test_flow_cells_are_left_out():
    generated = add8.instances()
    final = dict(generated, TAP_1=("tap_1", {}), FILLER_0=("fill_1", {}))
    assert add8.compare(generated, final) == []


@pytest.mark.parametrize("change, expected", [
    (lambda f: f.pop("fa3"), ["fa3: missing from the final netlist"]),
    (lambda f: f.update(extra=("inv_1", {"A": "CI", "Y": "x"})), ["extra: added by the flow (inv_1)"]),
    (lambda f: f.update(fa3=("fa_lscvsl_1", f["fa3"][1])), ["fa3: fa_cvsl_1 became fa_lscvsl_1"]),
    (lambda f: f.update(fa3=("fa_cvsl_1", dict(f["fa3"][1], A="B[3]", B="A[3]"))),
     ["fa3.A: A[3] became B[3]", "fa3.B: B[3] became A[3]"]),
    (lambda f: f.update(fa3=("fa_cvsl_1", {k: v for k, v in f["fa3"][1].items() if k != "S_N"})),
     ["fa3.S_N: s_n[3] became None"]),
])
def test_changed_instance_or_pin_is_reported(change, expected):
    final = add8.instances()
    change(final)
    assert add8.compare(add8.instances(), final) == expected


def test_flow_style_netlist_reads():
    text = ("module add8 (CI,\n    CO);\n input CI;\n wire [7:0] a_n;\n\n fa_cvsl_1 fa0 (.A(A[0]),\n    .A_N(a_n[0]),"
            "\n    .CO_N());\n tap_1 TAP_TAPCELL_ROW_0_1 ();\nendmodule\n")
    assert add8.read_netlist(text) == {"fa0": ("fa_cvsl_1", {"A": "A[0]", "A_N": "a_n[0]", "CO_N": ""}),
                                       "TAP_TAPCELL_ROW_0_1": ("tap_1", {})}


@pytest.mark.parametrize("text, message", [
    ("module add8 ();\nendmodule\n", "no instance"),
    ("inv_1 u0 (.A(a), .Y(b));\ninv_1 u0 (.A(a), .Y(c));\n", "written twice"),
    ("inv_1 u0 (.A(a), .Y(b));\ninv_1 \\u0  (.A(a), .Y(c));\n", "written twice"),
    ("inv_1 u0 (a, b);\n", "connections not read"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(add8.Add8Error, match=message):
        add8.read_netlist(text)


# FLOW LOGS
def write_logs(folder, route=CLEAN_ROUTE_LOG, **others):
    folder.mkdir(parents=True, exist_ok=True)
    if route is not None:
        (folder / "5_2_route.log").write_text(route)
    for name, text in others.items():
        (folder / f"{name}.log").write_text(text)
    return folder


def test_clean_logs_pass(tmp_path):
    logs = write_logs(tmp_path, **{"5_1_grt": "[WARNING GRT-0246] No diode with LEF class CORE ANTENNACELL found.\n"})
    assert add8.flow_verdict(logs) == {"iterations": [3, 0], "violations": 0, "problems": []}


@pytest.mark.parametrize("line, reason", [
    ("[WARNING ODB-0383] fa0 is marked do not touch and will be skipped in global connections.",
     "an instance marked dont_touch is left out of global connections"),
    ("[WARNING PDN-0189] Supply pin TAP_1/VDD is not connected to any net.", "a supply pin is not connected"),
    ("[ERROR DRT-0073] No access point for fa0/C_N.", "a pin has no access point"),
    ("[ERROR GPL-0302] Use a higher -density.", "an error"),
])
def test_fatal_messages_are_problems(tmp_path, line, reason):
    logs = write_logs(tmp_path, **{"2_4_floorplan_pdn": f"{line}\n"})
    assert add8.flow_verdict(logs)["problems"] == [f"2_4_floorplan_pdn.log: {line} ({reason})"]


def test_violations_left_are_the_last_count(tmp_path):
    logs = write_logs(tmp_path, route=CLEAN_ROUTE_LOG.replace("= 0.", "= 1."))
    assert add8.flow_verdict(logs)["violations"] == 1


@pytest.mark.parametrize("route, message", [(None, "no detailed-routing log"),
                                            ("Number of violations = 0.\n", "did not finish"),
                                            ("Complete detail routing.\n", "no violation count")])
def test_missing_or_unfinished_route_log_fails(tmp_path, route, message):
    with pytest.raises(add8.Add8Error, match=message):
        add8.flow_verdict(write_logs(tmp_path, route=route))


def test_route_without_flow_home_fails(tmp_path, monkeypatch):
    (tmp_path / "add8.v").write_text(add8.verilog())
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(add8.Add8Error, match="FLOW_HOME"):
        add8.route(tmp_path)


# PLATFORM
def platform_value(name):
    found = re.findall(rf"^export {name} = (\S+)$", (ROOT / "platform" / "oscvsl" / "config.mk").read_text(), re.M)
    assert len(found) == 1, name
    return found[0]


def test_platform_follows_the_template():
    assert float(platform_value("OSCVSL_TAP_DISTANCE")) == tp.TAP_DISTANCE
    assert float(platform_value("OSCVSL_RAIL_WIDTH")) == tp.RAIL_WIDTH
    assert platform_value("PLACE_SITE") == tp.SITE_NAME


def test_platform_names_nothing_outside_the_tree():
    # the flow sets PLATFORM_DIR; the machine gives PDK_ROOT and FLOW_HOME
    files = {path: path.read_text() for path in (ROOT / "platform" / "oscvsl").iterdir()}
    defined = set(re.findall(r"^(?:export )?(\w+) [:?]?=", files[ROOT / "platform" / "oscvsl" / "config.mk"], re.M))
    used = set()
    for text in files.values():
        used |= set(re.findall(r"\$\((\w+)[:)]", text)) | set(re.findall(r"\$::env\((\w+)\)", text))
        assert not re.search(r"(?:^|[\s={])/\w", text, re.M), text
    assert used - defined == {"PDK_ROOT", "FLOW_HOME", "PLATFORM_DIR"}
