import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import routecheck as rc  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
VECTORS = 40


# NETLISTS
def test_chain_carries_from_bit_to_bit():
    adders = rc.chain_adders(8)
    assert [a[3] for a in adders] == ["CI"] + [f"c{k}" for k in range(1, 8)]
    assert [a[5] for a in adders] == [f"c{k}" for k in range(1, 8)] + ["CO"]
    inputs, outputs = rc.ports(adders)
    assert sorted(inputs) == sorted([f"A{k}" for k in range(8)] + [f"B{k}" for k in range(8)] + ["CI"])
    assert outputs == [f"S{k}" for k in range(8)] + ["CO"]


def test_array_has_36_adders_fed_from_above():
    adders = {a[0]: a for a in rc.array_adders(6)}
    assert len(adders) == 36
    assert adders["u_2_3"][2] == "s_1_4" and adders["u_2_3"][3] == "co_1_3"
    assert adders["u_2_5"][2] == "b_2_5" and adders["u_0_3"][3] == "ci_0_3"


@pytest.mark.parametrize("library, cells", [("oscvsl", {"fa_cvsl_1": 8}), ("lscvsl", {"fa_lscvsl_1": 8}),
                                            ("mirror", {"fa_mirror_1": 8}),
                                            ("kit", {"sg13g2_xor2_1": 16, "sg13g2_a22oi_1": 8,
                                                     "sg13g2_inv_1": 8})])
def test_chain_netlist_counts_its_cells(library, cells):
    text = rc.verilog("chain8", library)
    assert text.startswith("// written by oscvsl.routecheck")
    found = {}
    for cell in re.findall(r"^  (\w+) \w+ \(", text, re.M):
        found[cell] = found.get(cell, 0) + 1
    assert found == cells


def test_low_swing_array_mixes_one_row():
    placed = {instance: cell for cell, instance in re.findall(r"^  (\w+) (u_\d_\d) \(", rc.verilog("array6", "lscvsl"),
                                                              re.M)}
    mixed = [placed[f"u_{rc.MIXED_ROW}_{column}"] for column in range(6)]
    assert mixed == ["fa_cvsl_1", "fa_lscvsl_1"] * 3
    assert sum(cell == "fa_lscvsl_1" for cell in placed.values()) == 33 and len(placed) == 36
    assert rc.module_name("array6", "lscvsl") == "ls_array6"


@pytest.mark.parametrize("block, module", [("chain8", "mi_chain8"), ("array6", "mi_array6")])
def test_mirror_adders_sit_on_the_block_nets(block, module):
    text = rc.verilog(block, "mirror")
    placed = {instance: (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", pins)))
              for cell, instance, pins in re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.M)}
    adders = rc.adders_of(block)
    assert placed == {instance: ("fa_mirror_1", {"A": a, "B": b, "C": c, "S": s, "CO": co})
                      for instance, a, b, c, s, co in adders}
    inputs, outputs = rc.ports(adders)
    assert f"module {module} ({', '.join(inputs + outputs)});" in text
    assert f"  input {', '.join(inputs)};" in text and f"  output {', '.join(outputs)};" in text


def test_unknown_block_or_library_fails():
    with pytest.raises(rc.RouteCheckError, match="no block"):
        rc.verilog("chain9", "oscvsl")
    with pytest.raises(rc.RouteCheckError, match="no library"):
        rc.verilog("chain8", "nokit")


def simulated_sums(tmp_path, library, models):
    """S and CO of the chain for seeded random A, B and CI, as Icarus runs the netlist on the cell models."""
    adders = rc.chain_adders(8)
    inputs, outputs = rc.ports(adders)
    rails = (lambda net: [net, f"{net}_N"]) if library == "oscvsl" else (lambda net: [net])
    module = rc.module_name("chain8", library)
    (tmp_path / "block.v").write_text(rc.verilog("chain8", library))
    generator = random.Random(1)
    vectors = [(generator.randrange(256), generator.randrange(256), generator.randrange(2)) for _ in range(VECTORS)]
    lines = ["`timescale 1ns/1ps", "module bench;"]
    lines += [f"  reg {p};" for net in inputs for p in rails(net)]
    lines += [f"  wire {p};" for net in outputs for p in rails(net)]
    lines.append(f"  {module} dut ({', '.join(f'.{p}({p})' for net in inputs + outputs for p in rails(net))});")
    lines.append("  initial begin")
    for a, b, ci in vectors:
        values = {f"A{k}": (a >> k) & 1 for k in range(8)} | {f"B{k}": (b >> k) & 1 for k in range(8)} | {"CI": ci}
        for net in inputs:
            lines.append(f"    {net} = {values[net]};")
            if library == "oscvsl":
                lines.append(f"    {net}_N = {1 - values[net]};")
        lines.append("    #10;")
        lines.append('    $display("%b%b%b%b%b%b%b%b%b", CO, S7, S6, S5, S4, S3, S2, S1, S0);')
    lines += ["  end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(tmp_path / "block.v"),
                    *map(str, models)], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    found = [int(line, 2) for line in run.stdout.split() if re.fullmatch(r"[01]{9}", line)]
    return vectors, found


def test_oscvsl_chain_adds(tmp_path):
    models = [ROOT / "verilog" / "fa_cvsl_1.v"]
    vectors, found = simulated_sums(tmp_path, "oscvsl", models)
    assert found == [a + b + ci for a, b, ci in vectors]


def kit_models(tmp_path, cells=("sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1")):
    """The kit's models of the cells the block uses; Icarus cannot read the flip-flops' timing checks."""
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    modules = []
    for cell in cells:
        found = re.search(rf"^module {cell} \(.*?^endmodule", text, re.M | re.S)
        assert found, f"the kit has no model of {cell}"
        modules.append(found.group(0))
    path = tmp_path / "kit_cells.v"
    path.write_text("`timescale 1ns/10ps\n" + "\n".join(modules) + "\n")
    return [path, KIT_VERILOG / "sg13g2_udp.v"]


def test_kit_chain_adds(tmp_path):
    models = kit_models(tmp_path)
    vectors, found = simulated_sums(tmp_path, "kit", models)
    assert found == [a + b + ci for a, b, ci in vectors]


# LOGS
ROUTED_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
detailed_route_seconds 33.2
"""


@pytest.mark.parametrize("first, last", [(11, 0), (0, 11)])
def test_violations_are_those_after_the_last_iteration(first, last):
    log = ROUTED_LOG.replace("= 11.", f"= {first}.", 1).format(last=last)
    assert rc.violations(log) == [first, last]
    assert rc.violations(log)[-1] == last


def test_log_without_a_count_or_an_end_fails():
    with pytest.raises(rc.RouteCheckError, match="no violation count"):
        rc.violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(rc.RouteCheckError, match="did not finish"):
        rc.violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_time_needs_one_line():
    assert rc.route_seconds(ROUTED_LOG) == 33.2
    with pytest.raises(rc.RouteCheckError):
        rc.route_seconds("detailed_route_seconds\n")
    with pytest.raises(rc.RouteCheckError):
        rc.route_seconds(ROUTED_LOG + "detailed_route_seconds 1.0\n")


# SIGNOFF'S VERDICT
def write_report(folder, routed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PARTIAL", "checks": {"routed": routed}}))
    return folder / "report.json"


def write_markers(path, count):
    database = rdb.ReportDatabase("drc")
    category = database.create_category("LU.a")
    cell = database.create_cell("block")
    for _ in range(count):
        database.create_item(cell.rdb_id(), category.rdb_id())
    database.save(str(path))


PASSING = {"status": "pass", "items": [{"name": "lvs", "text": "792 devices match"},
                                       {"name": "drc/KLayout", "text": "no violation"}]}


@pytest.mark.parametrize("counts, total", [((0, 0), 0), ((2, 0), 2), ((0, 1), 1)])
def test_drc_markers_add_up_over_the_reports(tmp_path, counts, total):
    work = tmp_path / "routed"
    work.mkdir()
    for name, count in zip(("front", "back"), counts):
        write_markers(work / f"{name}.lyrdb", count)
    verdict = rc.routed_verdict(write_report(tmp_path, PASSING), work)
    assert verdict["status"] == "pass" and verdict["drc_markers"] == total
    assert verdict["items"]["lvs"] == "792 devices match"


def test_missing_garbled_or_short_reports_fail(tmp_path):
    work = tmp_path / "routed"
    work.mkdir()
    with pytest.raises(rc.RouteCheckError, match="no signoff report"):
        rc.routed_verdict(tmp_path / "report.json", work)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(rc.RouteCheckError, match="not JSON"):
        rc.routed_verdict(tmp_path / "report.json", work)
    with pytest.raises(rc.RouteCheckError, match="no routed check"):
        rc.routed_verdict(write_report(tmp_path, {"status": "pass"}), work)
    with pytest.raises(rc.RouteCheckError, match="no DRC report"):
        rc.routed_verdict(write_report(tmp_path, PASSING), work)
    (work / "front.lyrdb").write_text("not a database")
    with pytest.raises(rc.RouteCheckError, match="not a report database"):
        rc.routed_verdict(write_report(tmp_path, PASSING), work)


def test_def_without_components_fails(tmp_path):
    (tmp_path / "block.def").write_text("VERSION 5.8 ;\nEND DESIGN\n")
    with pytest.raises(rc.RouteCheckError, match="no COMPONENTS"):
        rc.instances(tmp_path / "block.def")
    (tmp_path / "block.def").write_text("COMPONENTS 2 ;\n    - u0 fa_cvsl_1 + PLACED ( 0 0 ) N ;\nEND DESIGN\n")
    with pytest.raises(rc.RouteCheckError, match="no COMPONENTS"):
        rc.instances(tmp_path / "block.def")


@pytest.mark.parametrize("count, fails", [(2, False), (3, True)])
def test_components_are_counted_against_the_header(tmp_path, count, fails):
    rows = "    - u0 fa_cvsl_1 + PLACED ( 0 0 ) N ;\n    - t0 tap_1 + FIXED ( 0 0 ) N ;\n"
    (tmp_path / "block.def").write_text(f"COMPONENTS {count} ;\n{rows}END COMPONENTS\n")
    if fails:
        with pytest.raises(rc.RouteCheckError, match="2 components read of 3"):
            rc.instances(tmp_path / "block.def")
    else:
        assert rc.instances(tmp_path / "block.def") == {"fa_cvsl_1": 1, "tap_1": 1}
