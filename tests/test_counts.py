import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import counts  # noqa: E402
from oscvsl.schematic import count_devices, netlist_devices  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "fa_cvsl_1.spice"
NETLIST = ROOT / "build" / "netlist" / "fa_cvsl_1.spice"


def run(*args):
    return subprocess.run([sys.executable, "-m", "oscvsl.counts", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_extracted_count_equals_schematic_and_xschem_netlist():
    assert EXTRACTED.exists(), "run `make extract` first"
    extracted = counts.count(str(EXTRACTED), "fa_cvsl_1")
    xschem = sum(netlist_devices(str(NETLIST), "fa_cvsl_1").values())
    drawn = sum(count_devices(str(ROOT / "xschem" / "fa_cvsl_1.sch")).values())
    assert extracted == xschem == drawn == 22


def test_one_device_more_is_counted():
    result = run("fa_x", str(CASES / "counts_extracted_23.spice"))
    assert result.returncode == 0
    assert result.stdout.strip() == "fa_x = 23"


def test_parasitics_are_passed_over_but_other_lines_fail():
    assert counts.count(str(CASES / "counts_extracted_23.spice"), "fa_x") == 23
    result = run("fa_x", str(CASES / "counts_inductor.spice"))
    assert result.returncode != 0
    assert "cannot parse" in result.stderr


def test_missing_netlist_or_cell_fails():
    assert run("fa_x", str(CASES / "no_such_file.spice")).returncode != 0
    assert run("fa_y", str(CASES / "counts_extracted_23.spice")).returncode != 0
    assert run("fa_x", str(CASES / "schematic_garbled.spice")).returncode != 0


def test_netlist_from_environment(monkeypatch):
    env_case = str(CASES / "counts_extracted_23.spice")
    result = subprocess.run([sys.executable, "-m", "oscvsl.counts", "fa_x"], cwd=ROOT,
                            capture_output=True, text=True, env={"SIGNOFF_NETLIST": env_case, "PATH": ""})
    assert result.stdout.strip() == "fa_x = 23"
    result = subprocess.run([sys.executable, "-m", "oscvsl.counts", "fa_x"], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": ""})
    assert result.returncode != 0


# MODELS AND MULTIPLIERS
def test_multiplier_counts_and_fingers_do_not():
    assert netlist_devices(str(CASES / "counts_multiplier.spice"), "fa_x", parasitics=True) == {
        "sg13_lv_pmos": 2, "sg13_lv_nmos": 1, "sg13_hv_nmos": 1}
    result = run("fa_x", str(CASES / "counts_multiplier.spice"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "fa_x = 4"


def test_resistor_subcircuit_fails():
    result = run("fa_x", str(CASES / "counts_resistor.spice"))
    assert result.returncode != 0
    assert "unknown model rppd" in result.stderr


def test_user_subcircuit_fails(tmp_path):
    netlist = tmp_path / "user.spice"
    netlist.write_text((CASES / "counts_multiplier.spice").read_text().replace("sg13_hv_nmos", "inv_1"))
    result = run("fa_x", str(netlist))
    assert result.returncode != 0
    assert "unknown model inv_1" in result.stderr


@pytest.mark.parametrize("multiplier, total", [("m=1", 3), ("m=3", 5)])
def test_whole_multiplier_passes(tmp_path, multiplier, total):
    netlist = tmp_path / "multiplier.spice"
    text = (CASES / "counts_multiplier.spice").read_text()
    netlist.write_text(text.replace(" m=2\n", f" {multiplier}\n"))
    assert netlist.read_text() != text
    assert counts.count(str(netlist), "fa_x") == total


@pytest.mark.parametrize("multiplier", ["m=0", "m=1.5", "m=two", "m=", "m=-1", "m=2 m=2"])
def test_garbled_multiplier_fails(tmp_path, multiplier):
    netlist = tmp_path / "multiplier.spice"
    text = (CASES / "counts_multiplier.spice").read_text()
    netlist.write_text(text.replace(" m=2\n", f" {multiplier}\n"))
    assert netlist.read_text() != text
    result = run("fa_x", str(netlist))
    assert result.returncode != 0
    assert "X0" in result.stderr


def test_more_cells_come_from_their_extracted_netlists(monkeypatch, tmp_path):
    (tmp_path / "fa_x.spice").write_text((CASES / "counts_extracted_23.spice").read_text())
    monkeypatch.setattr(counts, "EXTRACTED", tmp_path)
    assert counts.main(["fa_x", str(CASES / "counts_extracted_23.spice"), "--also", "fa_x"]) == 0
    assert counts.main(["fa_x", str(CASES / "counts_extracted_23.spice"), "--also", "fa_y"]) == 1
