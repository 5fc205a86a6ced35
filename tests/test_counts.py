import subprocess
import sys
from pathlib import Path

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
