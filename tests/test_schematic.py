import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl.schematic import count_devices, netlist_devices, subckt_ports, symbol_ports  # noqa: E402

CASES = ROOT / "tests" / "cases"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

PORTS = {
    "inv_1": ["A", "Y", "VDD", "VSS"],
    "tap_1": ["VDD", "VSS"],
    "fill_1": ["VDD", "VSS"],
    "fa_cvsl_1": ["A", "A_N", "B", "B_N", "C", "C_N", "S", "S_N", "CO", "CO_N", "VDD", "VSS"],
}
DEVICES = {
    "inv_1": {NMOS: 1, PMOS: 1},
    "tap_1": {NMOS: 0, PMOS: 0},
    "fill_1": {NMOS: 0, PMOS: 0},
    "fa_cvsl_1": {NMOS: 18, PMOS: 4},
}

# name drain gate source
FA_CVSL_1 = """
MN1 sx1 C VSS
MN2 sx2 C_N VSS
MN3 sy1 B_N sx1
MN4 sy2 B sx1
MN5 sy1 B sx2
MN6 sy2 B_N sx2
MN7 S_N A_N sy1
MN8 S_N A sy2
MN9 S A sy1
MN10 S A_N sy2
MN11 cp1 B VSS
MN12 cp2 B_N VSS
MN13 CO_N C cp1
MN14 cy C_N cp1
MN15 CO C_N cp2
MN16 cy C cp2
MN17 CO_N A cy
MN18 CO A_N cy
MP1 S S_N VDD
MP2 S_N S VDD
MP3 CO CO_N VDD
MP4 CO_N CO VDD
"""


def run_netlist(cell):
    return subprocess.run(["bash", str(ROOT / "scripts" / "netlist.sh"), cell],
                          capture_output=True, text=True)


@pytest.fixture(scope="session")
def netlists():
    paths = {}
    for cell in PORTS:
        result = run_netlist(cell)
        assert result.returncode == 0, result.stderr
        paths[cell] = ROOT / "build" / "netlist" / f"{cell}.spice"
    return paths


# PORTS AND COUNTS
@pytest.mark.parametrize("cell", PORTS)
def test_subckt_ports_follow_symbol(cell, netlists):
    ports = symbol_ports(ROOT / "xschem" / f"{cell}.sym")
    assert ports == PORTS[cell]
    assert subckt_ports(netlists[cell], cell) == ports


@pytest.mark.parametrize("cell", PORTS)
def test_device_counts(cell, netlists):
    expected = DEVICES[cell]
    assert count_devices(ROOT / "xschem" / f"{cell}.sch") == expected
    assert netlist_devices(netlists[cell], cell) == {model: n for model, n in expected.items() if n}


def test_fa_cvsl_1_devices(netlists):
    expected = set()
    for line in FA_CVSL_1.split("\n"):
        if line:
            name, drain, gate, source = line.split()
            bulk, model, width = ("VSS", NMOS, "0.5u") if name.startswith("MN") else ("VDD", PMOS, "0.3u")
            expected.add(f"M{name} {drain} {gate} {source} {bulk} {model} w={width} l=0.13u ng=1 m=1")
    lines = set(netlists["fa_cvsl_1"].read_text().splitlines())
    assert expected <= lines
    assert netlist_devices(netlists["fa_cvsl_1"], "fa_cvsl_1") == {NMOS: 18, PMOS: 4}


# BAD INPUTS
@pytest.mark.parametrize("read, name", [
    (symbol_ports, "schematic_garbled.sym"),
    (count_devices, "schematic_garbled.sch"),
    (lambda path: netlist_devices(path, "inv_1"), "schematic_garbled.spice"),
])
def test_garbled_file_fails(read, name):
    with pytest.raises(ValueError):
        read(CASES / name)


@pytest.mark.parametrize("read", [
    symbol_ports,
    count_devices,
    lambda path: netlist_devices(path, "inv_1"),
    lambda path: subckt_ports(path, "inv_1"),
])
def test_missing_file_fails(read, tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read(tmp_path / "absent")


def test_commented_subckt_fails():
    for read in (netlist_devices, subckt_ports):
        with pytest.raises(ValueError, match="no active .subckt"):
            read(CASES / "schematic_commented.spice", "inv_1")


def test_other_subckt_fails(netlists):
    with pytest.raises(ValueError, match="no active .subckt"):
        netlist_devices(netlists["inv_1"], "fa_cvsl_1")


def test_netlist_script_fails_without_schematic():
    assert run_netlist("no_such_cell").returncode != 0
