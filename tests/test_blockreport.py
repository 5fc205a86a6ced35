import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import blockreport as br  # noqa: E402

# Captures of report.tcl: the kit's add8 from `python -m oscvsl.blockreport kit`, the same block with
# no_output_delay.sdc, and our add8 from `python -m oscvsl.add8 route` at tt and ss.
CASES = ROOT / "tests" / "cases" / "blockreport"
KIT = CASES / "kit_typ.txt"
KIT_NO_OUTPUT_DELAY = CASES / "kit_typ_no_output_delay.txt"
ADD8_TT = CASES / "add8_oscvsl_tt.txt"
ADD8_SS = CASES / "add8_oscvsl_ss.txt"
KIT_LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
REQUIRED = br.TEXT + br.COUNTS + br.NUMBERS + br.PATH_NUMBERS
SETUP_COUNTS = ("unannotated_drivers", "partially_unannotated_drivers", "inputs_without_delay",
                "outputs_without_delay", "unconstrained_endpoints")


def replaced(path, old, new):
    """The capture with its one line `old` replaced."""
    lines = path.read_text().splitlines()
    assert lines.count(old) == 1, old
    return "\n".join(new if line == old else line for line in lines) + "\n"


# PARSER
def test_kit_capture_gives_its_figures():
    values = br.judge(br.parse(KIT.read_text()))
    assert values["design"] == "add8_kit"
    assert values["cell_area"] == 1008.7686 and values["cell_count"] == 106
    assert values["cells"]["sg13g2_buf_1"] == 26 and values["cells"]["sg13g2_xnor2_1"] == 9
    assert values["tap_count"] == 0 and values["fill_count"] == 288
    assert values["core_area"] == 3861.0432
    assert (values["path_startpoint"], values["path_endpoint"]) == ("B[0]", "CO")
    assert values["path_arrival_ns"] == 0.8598 and values["path_slack_ns"] == 4.1402
    assert values["leakage_w"] == 1.331869e-08


def test_report_lines_are_not_figures():
    values = br.parse(KIT.read_text())
    assert len(values) == len(REQUIRED) + 1
    assert len(values["cells"]) == 21


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_line_fails(name):
    text = "\n".join(line for line in KIT.read_text().splitlines() if not line.startswith(f"{name} = "))
    with pytest.raises(br.BlockReportError, match=f"missing from the report: {name}"):
        br.parse(text)


@pytest.mark.parametrize("old, new, message", [
    ("cell_area = 1008.7686", "cell_area = 1008.76.86", "not a number"),
    ("cell_area = 1008.7686", "cell_area 1008.7686", "missing"),
    ("cell_count = 106", "cell_count = 10.6", "not a count"),
    ("cells.sg13g2_buf_1 = 26", "cells.sg13g2_buf_1 = 2x6", "not a count"),
    ("path_arrival_ns = 0.8598", "path_arrival_ns = 0.8598ns", "not a number"),
    ("path_slack_ns = 4.1402", "path_slack_ns = MET", "not a number"),
    ("leakage_w = 1.331869e-08", "leakage_w = 1.331869e-", "not a number"),
    ("path_startpoint = B[0]", "path_startpoint = ", "not a name"),
    ("path_endpoint = CO", "path_endpoint = CO (out)", "not a name"),
    ("fill_count = 288", "fill_count = 288\nfill_count = 288", "given twice"),
    ("cells.sg13g2_buf_1 = 26", "cells.sg13g2_buf_1 = 26\ncells.sg13g2_buf_1 = 26", "given twice"),
    ("tap_count = 0", "tap_count = 0\ntap_counts = 0", "not a figure"),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(br.BlockReportError, match=message):
        br.parse(replaced(KIT, old, new))


def test_empty_output_fails():
    with pytest.raises(br.BlockReportError, match="missing"):
        br.parse("")


# JUDGE
def test_unconstrained_capture_fails():
    values = br.parse(KIT_NO_OUTPUT_DELAY.read_text())
    assert values["path_group"] == "unconstrained" and values["path_slack_ns"] == "unconstrained"
    with pytest.raises(br.BlockReportError, match="outputs_without_delay = 9"):
        br.judge(values)


def test_unconstrained_path_fails_on_its_own():
    text = KIT_NO_OUTPUT_DELAY.read_text()
    for name in ("outputs_without_delay", "unconstrained_endpoints"):
        text = text.replace(f"{name} = 9", f"{name} = 0")
    with pytest.raises(br.BlockReportError, match="B\\[0\\] to CO is unconstrained"):
        br.judge(br.parse(text))


@pytest.mark.parametrize("name", SETUP_COUNTS)
def test_one_unconstrained_or_unannotated_item_fails(name):
    with pytest.raises(br.BlockReportError, match=f"{name} = 1"):
        br.judge(br.parse(replaced(KIT, f"{name} = 0", f"{name} = 1")))


def test_second_path_group_fails():
    with pytest.raises(br.BlockReportError, match="2 path groups"):
        br.judge(br.parse(replaced(KIT, "path_groups = 1", "path_groups = 2")))


def test_path_from_an_unclocked_port_fails():
    with pytest.raises(br.BlockReportError, match="path_start_clock is none"):
        br.judge(br.parse(replaced(KIT, "path_start_clock = vclk", "path_start_clock = none")))


def test_cells_by_master_must_add_up():
    with pytest.raises(br.BlockReportError, match="add up to 105"):
        br.judge(br.parse(replaced(KIT, "cells.sg13g2_buf_1 = 26", "cells.sg13g2_buf_1 = 25")))


# (1008.7686 + 0) / 3861.0432 = 0.261268, tolerance 1e-4
@pytest.mark.parametrize("utilization, passes", [("0.26136", True), ("0.26138", False), ("0.26118", True),
                                                 ("0.26116", False)])
def test_utilization_within_its_tolerance(utilization, passes):
    values = br.parse(replaced(KIT, "utilization = 0.26127", f"utilization = {utilization}"))
    if passes:
        br.judge(values)
    else:
        with pytest.raises(br.BlockReportError, match="utilization"):
            br.judge(values)


# WORST CORNER
def test_worst_corner_in_both_orders():
    tt = br.judge(br.parse(ADD8_TT.read_text()))
    ss = br.judge(br.parse(ADD8_SS.read_text()))
    assert tt["path_slack_ns"] == 0.8484 and ss["path_slack_ns"] == -1.7702
    assert br.worst({"tt": tt, "ss": ss}) == "ss"
    assert br.worst({"ss": ss, "tt": tt}) == "ss"
    assert br.worst({"a": {"path_slack_ns": 0.1}, "b": {"path_slack_ns": 0.2}}) == "a"
    assert br.worst({"b": {"path_slack_ns": 0.2}, "a": {"path_slack_ns": 0.1}}) == "a"


def test_worst_of_no_corner_fails():
    with pytest.raises(br.BlockReportError, match="no corner"):
        br.worst({})


# AREA BY A SECOND METHOD
def liberty_areas(path):
    areas = {}
    cell = None
    for line in Path(path).read_text().splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            cell = found.group(1)
            continue
        found = re.match(r"\s*area\s*:\s*([\d.]+)\s*;", line)
        if found and cell and cell not in areas:
            areas[cell] = float(found.group(1))
    return areas


def netlist_cells(path):
    counts = {}
    for master in re.findall(r"^\s*(\w+)\s+\S+\s*\(\.", Path(path).read_text(), re.M):
        counts[master] = counts.get(master, 0) + 1
    return counts


def test_kit_cell_area_is_the_liberty_sum_of_the_netlist():
    values = br.parse(KIT.read_text())
    counts = netlist_cells(CASES / "add8_kit_final.v")
    assert sum(counts.values()) == 106
    assert counts == values["cells"]
    areas = liberty_areas(Path(os.environ["FLOW_HOME"]) / KIT_LIBERTY)
    assert areas["sg13g2_buf_1"] == 7.2576
    assert values["cell_area"] == pytest.approx(sum(areas[m] * n for m, n in counts.items()), abs=0.01)


def test_add8_areas_by_hand():
    # 8 fa_cvsl_1 of 56.448 um2, 17 inv_1 and 16 tap_1 of 4.8384 um2 in the Liberty the capture read
    values = br.judge(br.parse(ADD8_TT.read_text()))
    assert netlist_cells(CASES / "add8_final.v") == {"fa_cvsl_1": 8, "inv_1": 17} == values["cells"]
    assert values["cell_area"] == pytest.approx(8 * 56.448 + 17 * 4.8384, abs=0.001)
    assert values["tap_count"] == 16 and values["tap_area"] == pytest.approx(16 * 4.8384, abs=0.001)
    assert values["utilization"] == pytest.approx((8 * 56.448 + 33 * 4.8384) / values["core_area"], abs=1e-5)


def test_outputs_that_drive_nothing_need_no_parasitics():
    # the eight S_N and the last CO_N of add8 are left open
    values = br.judge(br.parse(ADD8_TT.read_text()))
    assert values["unloaded_drivers"] == 9 and values["unannotated_drivers"] == 0


# INPUTS
@pytest.mark.parametrize("missing", ["netlist", "spef", "liberty", "odb", "sdc"])
def test_missing_input_file_fails(tmp_path, missing):
    paths = {}
    for name in ("netlist", "spef", "liberty", "odb", "sdc"):
        paths[name] = tmp_path / f"block.{name}"
        if name != missing:
            paths[name].write_text("")
    with pytest.raises(br.BlockReportError, match=f"{missing}: no file"):
        br.report(**paths)


# FLOW LOG
def test_route_log_ends_clean():
    log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n" \
          "[INFO DRT-0198] Complete detail routing.\n"
    assert br.check_route(log) == [3, 0]


@pytest.mark.parametrize("log, message", [
    ("Number of violations = 0.\nNumber of violations = 1.\nComplete detail routing.\n", "1 routing violations"),
    ("Number of violations = 0.\n", "no finished"),
    ("Complete detail routing.\n", "no finished"),
    ("", "no finished"),
])
def test_route_log_with_violations_or_unfinished_fails(log, message):
    with pytest.raises(br.BlockReportError, match=message):
        br.check_route(log)
