import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl.schematic import (  # noqa: E402
    check_netlist, count_devices, main, netlist_devices, subckt_ports, symbol_ports)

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
    "tap_1": {},
    "fill_1": {},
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


def run_netlist(cell, *dirs):
    return subprocess.run(["bash", str(ROOT / "scripts" / "netlist.sh"), cell, *map(str, dirs)],
                          capture_output=True, text=True)


def copy_cell(tmp_path, cell, name):
    xschem_dir = tmp_path / "xschem"
    xschem_dir.mkdir(exist_ok=True)
    for suffix in (".sch", ".sym"):
        shutil.copy(ROOT / "xschem" / f"{cell}{suffix}", xschem_dir / f"{name}{suffix}")
    return xschem_dir


def check_inv_1(netlist):
    check_netlist("inv_1", ROOT / "xschem" / "inv_1.sch", ROOT / "xschem" / "inv_1.sym", netlist)


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    # written apart from build/netlist, which the benches read at the same time
    out = tmp_path_factory.mktemp("netlist")
    paths = {}
    for cell in PORTS:
        result = run_netlist(cell, ROOT / "xschem", out)
        assert result.returncode == 0, result.stderr
        paths[cell] = out / f"{cell}.spice"
    return paths


# PORTS AND COUNTS
@pytest.mark.parametrize("cell", PORTS)
def test_subckt_ports_follow_symbol(cell, netlists):
    ports = symbol_ports(ROOT / "xschem" / f"{cell}.sym")
    assert ports == PORTS[cell]
    assert subckt_ports(netlists[cell], cell) == ports


@pytest.mark.parametrize("cell", PORTS)
def test_device_counts(cell, netlists):
    assert count_devices(ROOT / "xschem" / f"{cell}.sch") == DEVICES[cell]
    assert netlist_devices(netlists[cell], cell) == DEVICES[cell]


def test_fa_cvsl_1_devices(netlists):
    expected = set()
    for line in FA_CVSL_1.split("\n"):
        if line:
            name, drain, gate, source = line.split()
            bulk, model, width = ("VSS", NMOS, "1.0u") if name.startswith("MN") else ("VDD", PMOS, "0.3u")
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


def test_netlist_script_fails_without_schematic(tmp_path):
    assert run_netlist("no_such_cell", ROOT / "xschem", tmp_path).returncode != 0


# NETLIST CHECK
def test_netlist_script_writes_elsewhere(tmp_path, netlists):
    xschem_dir = copy_cell(tmp_path, "inv_1", "inv_1")
    result = run_netlist("inv_1", xschem_dir, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "out" / "inv_1.spice").read_text().splitlines()
    # the first line names the schematic's path
    assert written[1:] == netlists["inv_1"].read_text().splitlines()[1:]


@pytest.mark.parametrize("noise", [
    lambda seed: seed.randbytes(2000),
    lambda seed: "".join(seed.choices("CNvKT{}= \n\"ab01", k=2000)).encode(),
], ids=["bytes", "text"])
@pytest.mark.parametrize("symbol", [True, False])
def test_noise_schematic_fails(tmp_path, noise, symbol):
    xschem_dir = copy_cell(tmp_path, "inv_1", "noise")
    (xschem_dir / "noise.sch").write_bytes(noise(random.Random(2000)))
    if not symbol:
        (xschem_dir / "noise.sym").unlink()
    result = run_netlist("noise", xschem_dir, tmp_path / "out")
    assert result.returncode != 0
    assert "netlist.sh: noise:" in result.stderr
    assert not (tmp_path / "out" / "noise.spice").exists()
    with pytest.raises(ValueError, match="noise.sch"):
        count_devices(xschem_dir / "noise.sch")


# a signal cell without devices, and a physical cell with them
@pytest.mark.parametrize("source, name, message", [
    ("tap_1", "empty_1", "no device"),
    ("inv_1", "tap_1", "physical cell"),
])
def test_device_presence_follows_cell_kind(tmp_path, source, name, message):
    xschem_dir = copy_cell(tmp_path, source, name)
    result = run_netlist(name, xschem_dir, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out" / f"{name}.spice").exists()


def test_schematic_with_one_device_passes(tmp_path):
    xschem_dir = copy_cell(tmp_path, "inv_1", "half_1")
    schematic = xschem_dir / "half_1.sch"
    lines = schematic.read_text().splitlines(keepends=True)
    schematic.write_text("".join(line for line in lines if "sg13_lv_pmos.sym" not in line))
    result = run_netlist("half_1", xschem_dir, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert netlist_devices(tmp_path / "out" / "half_1.spice", "half_1") == {NMOS: 1}


@pytest.mark.parametrize("ports", ["Y A VDD VSS", "A Y VDD", "A Y VDD VSS B"])
def test_ports_differing_from_symbol_fail(tmp_path, netlists, ports):
    netlist = tmp_path / "inv_1.spice"
    text = netlists["inv_1"].read_text()
    netlist.write_text(text.replace(".subckt inv_1 A Y VDD VSS\n", f".subckt inv_1 {ports}\n"))
    assert netlist.read_text() != text
    with pytest.raises(ValueError, match="differ from the symbol"):
        check_inv_1(netlist)


@pytest.mark.parametrize("old, new", [
    ("MMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1\n", ""),
    ("sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1", "sg13_lv_pmos w=0.8u l=0.13u ng=1 m=2"),
])
def test_devices_differing_from_schematic_fail(tmp_path, netlists, old, new):
    netlist = tmp_path / "inv_1.spice"
    text = netlists["inv_1"].read_text()
    netlist.write_text(text.replace(old, new))
    assert netlist.read_text() != text
    with pytest.raises(ValueError, match="differ from the schematic"):
        check_inv_1(netlist)


def test_schematic_multiplier_reaches_netlist(tmp_path):
    xschem_dir = copy_cell(tmp_path, "inv_1", "inv_1")
    schematic = xschem_dir / "inv_1.sch"
    schematic.write_text(schematic.read_text().replace("m=1 model=sg13_lv_nmos", "m=2 model=sg13_lv_nmos"))
    assert count_devices(schematic) == {NMOS: 2, PMOS: 1}
    result = run_netlist("inv_1", xschem_dir, tmp_path / "out")
    assert result.returncode == 0, result.stderr

    schematic.write_text(schematic.read_text().replace("m=2 model=sg13_lv_nmos", "m=two model=sg13_lv_nmos"))
    with pytest.raises(ValueError, match="m=two"):
        count_devices(schematic)


def test_check_command(netlists, tmp_path, capsys):
    arguments = ["--schematic", str(ROOT / "xschem" / "inv_1.sch"), "--symbol", str(ROOT / "xschem" / "inv_1.sym")]
    assert main(["inv_1", *arguments, "--netlist", str(netlists["inv_1"])]) == 0
    assert main(["inv_1", *arguments, "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "no such file" in capsys.readouterr().err
