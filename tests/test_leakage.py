import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import characterise as ch  # noqa: E402
from oscvsl import leakage as lk  # noqa: E402
from oscvsl.logic import cell_logic  # noqa: E402

pytestmark = pytest.mark.benches

LIBS = {"tt": ROOT / "build" / "lib" / "oscvsl_tt_1p20V_25C.lib",
        "ss": ROOT / "build" / "lib" / "oscvsl_ss_1p08V_125C.lib"}
MEASURED = ("inv_1", "fa_cvsl_1", "fa_lscvsl_1", "fa_mirror_1")


def own_models(corner_name):
    models, _ = ch.kit_paths()
    corner_ = ch.corner(corner_name)
    return [f".lib {models} mos_{corner_['process']}", f".temp {corner_['temp']:g}"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("leakage")
    return {(cell, name): lk.cell_leakage(cell, name, own_models(name), out)
            for cell in MEASURED for name in ("tt", "ss")}


# AGAINST LIBERTY
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("cell", MEASURED)
def test_every_liberty_leakage_state_within_2_percent(bench, cell, corner_name):
    assert LIBS[corner_name].exists(), f"{LIBS[corner_name]} is missing: run `make` first"
    liberty = lk.liberty_states(LIBS[corner_name], cell)
    assert len(liberty) == len(bench[cell, corner_name])
    assert lk.mismatches(liberty, bench[cell, corner_name], cell_logic(cell)) == []


@pytest.mark.parametrize("cell, pair", [("inv_1", ("!A", "A")), ("fa_cvsl_1", ("!A&!B&!C", "!A&B&C")),
                                        ("fa_lscvsl_1", ("!A&!B&!C", "!A&!B&C"))])
def test_two_exchanged_states_fail(bench, cell, pair):
    liberty = lk.liberty_states(LIBS["tt"], cell)
    first, second = pair
    liberty[first], liberty[second] = liberty[second], liberty[first]
    found = lk.mismatches(liberty, bench[cell, "tt"], cell_logic(cell))
    assert {lk.when_of(cell_logic(cell), code) for code, _, _ in found} == {first, second}


@pytest.mark.parametrize("offset, passes", [(-1e-4, True), (1e-4, False)])
def test_entry_just_inside_and_just_past_2_percent(offset, passes):
    logic = cell_logic("inv_1")
    bench_values = {"0": 10.0, "1": 20.0}
    liberty = {"!A": 10.0 * (1.02 + offset), "A": 20.0}
    assert (lk.mismatches(liberty, bench_values, logic) == []) == passes


def test_missing_or_extra_liberty_state_fails():
    logic = cell_logic("inv_1")
    assert lk.mismatches({"A": 20.0}, {"0": 10.0, "1": 20.0}, logic) == [("0", None, 10.0)]
    assert lk.mismatches({"!A": 10.0, "A": 20.0, "B": 1.0}, {"0": 10.0, "1": 20.0}, logic) == [("B", 1.0, None)]


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(lk.LeakageError, match="No such file"):
        lk.liberty_states(tmp_path / "none.lib", "inv_1")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBS["tt"].read_text()[:2000])
    with pytest.raises(lk.LeakageError):
        lk.liberty_states(garbled, "inv_1")
    with pytest.raises(lk.LeakageError, match="0 cells nokit_1"):
        lk.liberty_states(LIBS["tt"], "nokit_1")


# WORST VECTOR AND RATIO
@pytest.mark.parametrize("values", [{"000": 1.0, "011": 3.0}, {"011": 3.0, "000": 1.0}])
def test_worst_vector_in_both_orders(values):
    assert lk.worst(values) == ("011", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(lk.LeakageError):
        lk.worst({})


def locked_limit(figure):
    with open(ROOT / "signoff" / "oscvsl.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["figure"] == f"leakage.{figure}")


@pytest.mark.parametrize("figure", ["fa_cvsl_1_to_mirror", "fa_lscvsl_1_to_mirror"])
@pytest.mark.parametrize("numerator, passes", [(1.999, True), (2.001, False)])
def test_ratio_just_inside_and_just_past_the_locked_limit(figure, numerator, passes):
    assert (lk.ratio(numerator, 1.0) <= locked_limit(figure)) == passes


def test_ratio_over_no_leakage_fails():
    with pytest.raises(lk.LeakageError):
        lk.ratio(1.0, 0.0)


# MISSING AND GARBLED RUNS
def test_run_output_is_read():
    figures = lk.read_figures("Circuit: x\ni_vdd_0 = -2.0e-11\nnoise line\nv_Y_0 = 1.2\n")
    assert figures == {"i_vdd_0": -2.0e-11, "v_Y_0": 1.2}


def test_garbled_value_fails():
    with pytest.raises(lk.LeakageError, match="cannot read"):
        lk.read_figures("i_vdd_0 = nan-ish\n")


def inv_figures():
    return {"i_vdd_0": -2e-11, "i_A_0": 0.0, "v_Y_0": 1.2, "i_vdd_1": -4e-11, "i_A_1": -1e-13, "v_Y_1": 0.0}


def test_power_from_every_source():
    found = lk.powers(inv_figures(), cell_logic("inv_1"), 1.2)
    assert found == {"0": pytest.approx(0.024), "1": pytest.approx(0.048 + 0.00012)}


def test_missing_figure_fails():
    figures = inv_figures()
    del figures["i_A_1"]
    with pytest.raises(lk.LeakageError, match="no i_A_1"):
        lk.powers(figures, cell_logic("inv_1"), 1.2)


@pytest.mark.parametrize("level, passes", [(0.601, True), (0.599, False)])
def test_output_just_above_and_just_below_half_of_vdd(level, passes):
    figures = dict(inv_figures(), v_Y_0=level)
    if passes:
        lk.powers(figures, cell_logic("inv_1"), 1.2)
    else:
        with pytest.raises(lk.LeakageError, match="Y at 0.599 V at vector 0"):
            lk.powers(figures, cell_logic("inv_1"), 1.2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(lk.LeakageError, match="extracted netlist of inv_1 is missing"):
        lk.cell_leakage("inv_1", "tt", own_models("tt"), tmp_path, extracted=tmp_path)


def test_command_fails_while_a_cell_is_missing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "oscvsl.leakage", "run", "--corner", "tt", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == (0 if (ROOT / "build" / "extracted" / "fa_mirror_1.spice").exists() else 1)
    assert "fa_cvsl_1_worst = " in result.stdout


def test_own_netlist_of_a_cell_is_read_in_place_of_the_folder(tmp_path):
    with pytest.raises(lk.LeakageError, match="own.spice: extracted netlist of inv_1 is missing"):
        lk.cell_leakage("inv_1", "tt", own_models("tt"), tmp_path, own={"inv_1": tmp_path / "own.spice"})


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_NETLIST"])
def test_signoff_bench_without_a_setting_fails(monkeypatch, tmp_path, name):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    with pytest.raises(lk.LeakageError, match="must be set"):
        lk.signoff_bench()
