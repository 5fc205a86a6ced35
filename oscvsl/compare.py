"""Compare bench of the full adders after extraction and a full adder of kit cells, one deck per corner."""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from oscvsl import measure
from oscvsl.characterise import (OPTIONS, ROOT, STATED_SWING_V, CharacteriseError, area_um2, corner, read_netlist,
                                 reduced_outputs, run_ngspice, stated_swing)
from oscvsl.logic import CellLogic, cell_logic, directions
from oscvsl.lowswing import SwingError, half_swing_delay, worst_vector
from oscvsl.schematic import netlist_devices
from oscvsl.sizing import (EDGE_AT_NS, SETTLED, SizingError, arc_text, as_instances, misses, sequence,
                           signoff_setting, sources, start_ns, states_around, worst_arc)

EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "compare"
KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"   # under PDK_ROOT

# ADDERS
DUAL_PORTS = ("A", "A_N", "B", "B_N", "C", "C_N", "S", "S_N", "CO", "CO_N", "VDD", "VSS")
SINGLE_PORTS = ("A", "B", "C", "S", "CO", "VDD", "VSS")
KIT = "kit"
BENCH_CELL = "fa_mirror_1"  # the bench's cell in the sign-off configuration, read from signoff's extraction
ADDERS = {"fa_cvsl_1": DUAL_PORTS, "fa_lscvsl_1": DUAL_PORTS, "fa_mirror_1": SINGLE_PORTS, KIT: SINGLE_PORTS}
SINGLE_FUNCTIONS = {"S": "A^B^C", "CO": "(A&B)|(A&C)|(B&C)"}
DRIVE = CellLogic("inputs", ["A", "A_N", "B", "B_N", "C", "C_N"], [], {}, {"A": "A_N", "B": "B_N", "C": "C_N"})

# KIT ROW
KIT_SUBCKT = "kit_full_adder"
KIT_CELLS = {"sg13g2_xor2_1": ("X", "A", "B", "VDD", "VSS"),
             "sg13g2_a22oi_1": ("Y", "A1", "A2", "B1", "B2", "VDD", "VSS"),
             "sg13g2_inv_1": ("Y", "A", "VDD", "VSS")}
KIT_INSTANCES = (("XP", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "P"}),
                 ("XS", "sg13g2_xor2_1", {"A": "P", "B": "C", "X": "S"}),
                 ("XCN", "sg13g2_a22oi_1", {"A1": "A", "A2": "B", "B1": "P", "B2": "C", "Y": "CON"}),
                 ("XCO", "sg13g2_inv_1", {"A": "CON", "Y": "CO"}))

# LOADS
LOAD = "inv_1"
FANOUT = 4
LOADS = ("fo4", "100f")
CAPACITANCE_F = 100e-15

# SEQUENCE
# fa_cvsl_1's rails rise through its 0.3 um PMOS and must settle on 100 fF within each interval
INTERVAL_NS = {"tt": 10.0, "ss": 20.0}
MAX_STEP_NS = 0.1
WRONG_SIDE = 0.5           # share of VDD from its rail past which an output ends on the wrong side


class CompareError(RuntimeError):
    pass


# NETLISTS
def adder_logic(adder):
    """Logic of an adder: the cell module's for the dual-rail cells, the plain full adder for the single-rail."""
    if ADDERS[adder] == DUAL_PORTS:
        return cell_logic(adder)
    return CellLogic(adder, ["A", "B", "C"], ["S", "CO"], dict(SINGLE_FUNCTIONS))


def extracted(cell, ports, folder, own=None):
    """A cell's extracted netlist, which must hold a subcircuit with these ports whose every line reads; own maps
    a cell to a netlist of its own, signoff's extraction of the bench's cell."""
    path = Path((own or {}).get(cell, Path(folder) / f"{cell}.spice"))
    try:
        read_netlist(path, cell, list(ports))
        devices = netlist_devices(path, cell, parasitics=True)
    except (CharacteriseError, ValueError) as error:
        raise CompareError(f"extracted {cell}: {error}") from None
    except OSError as error:
        raise CompareError(f"extracted {cell}: {path}: {error.strerror}") from None
    if not devices:
        raise CompareError(f"extracted {cell}: {path} holds no device")
    return path.read_text()


def kit_subckt():
    """The kit-cell full adder: S = XOR2(XOR2(A, B), C) and CO = NOT(a22oi(A, B, P, C)) with P = A ^ B."""
    lines = [f".subckt {KIT_SUBCKT} {' '.join(SINGLE_PORTS)}"]
    for name, cell, nets in KIT_INSTANCES:
        wired = dict(nets, VDD="VDD", VSS="VSS")
        lines.append(f"{name} {' '.join(wired[port] for port in KIT_CELLS[cell])} {cell}")
    return lines + [f".ends {KIT_SUBCKT}"]


def netlist_lines(adders, folder=None, own=None):
    """Every subcircuit that the deck calls, each read and checked first, from build/extracted unless folder
    is given, and the cells of own from their own netlists."""
    folder = EXTRACTED if folder is None else folder
    texts = [extracted(LOAD, [port for port, _ in directions(LOAD)], folder, own)]
    for adder in adders:
        if adder == KIT:
            texts += [extracted(cell, ports, folder, own) for cell, ports in KIT_CELLS.items()]
        else:
            texts.append(extracted(adder, ADDERS[adder], folder, own))
    lines = [line for text in texts for line in as_instances(text).splitlines()]
    return lines + (kit_subckt() if KIT in adders else [])


def subckt_name(adder):
    return KIT_SUBCKT if adder == KIT else adder


# AREA
def kit_area_um2(lef=None):
    """Sum of the kit LEF's SIZE of every instance of the kit row."""
    if lef is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CompareError("PDK_ROOT is not set")
        lef = Path(root) / KIT_LEF
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise CompareError(f"{lef}: {error.strerror}") from None
    total = 0.0
    for _, cell, _ in KIT_INSTANCES:
        macro = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}\s*$", text, re.M | re.S)
        sizes = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M) if macro else []
        if len(sizes) != 1:
            raise CompareError(f"{lef}: {'no MACRO ' + cell if not macro else f'{len(sizes)} SIZE lines in {cell}'}")
        total += float(sizes[0][0]) * float(sizes[0][1])
    return round(total, 4)


def adder_area_um2(adder, lef=None):
    if adder == KIT:
        return kit_area_um2(lef)
    try:
        return area_um2(adder)
    except CharacteriseError as error:
        raise CompareError(str(error)) from None


# DECK
def supply(adder, load):
    return f"VSUPPLY_{adder}_{load}"


def output_net(adder, load, output):
    return f"{adder}_{load}_{output}"


def instance_lines(adder, load, logic, vdd):
    """One copy of the adder on a supply of its own; FO4 of inv_1 on every output rail, each rail's loads on a
    supply of their own, or 100 fF on every output rail."""
    nets = {port: port for port in ADDERS[adder]}
    nets.update({output: output_net(adder, load, output) for output in logic.outputs})
    nets["VDD"] = f"vdd_{adder}_{load}"
    lines = [f"{supply(adder, load)} {nets['VDD']} 0 {vdd:g}",
             f"X{adder}_{load} {' '.join(nets[port] for port in ADDERS[adder])} {subckt_name(adder)}"]
    load_ports = [port for port, _ in directions(LOAD)]
    for output in logic.outputs:
        if load == "100f":
            lines.append(f"CLOAD_{adder}_{output} {nets[output]} 0 {CAPACITANCE_F * 1e15:g}f")
            continue
        rail = f"vddl_{adder}_{output}"
        lines.append(f"VLOAD_{adder}_{output} {rail} 0 {vdd:g}")
        for k in range(FANOUT):
            wired = {"A": nets[output], "Y": f"load_{adder}_{output}_{k}", "VDD": rail, "VSS": "VSS"}
            lines.append(f"XLOAD_{adder}_{output}_{k} {' '.join(wired[port] for port in load_ports)} {LOAD}")
    return lines


def vector_code(state):
    return "".join(str(int(state[pin])) for pin in DRIVE.free_inputs)


def deck(adders, title, models, cells, vdd, interval_ns):
    """Every adder at both loads on the same inputs: an operating point at each vector, then the sizing
    bench's walk, which toggles every input from every vector and back."""
    edges = sequence(DRIVE)
    stop = start_ns(len(edges), interval_ns) + EDGE_AT_NS / 2
    logics = {adder: adder_logic(adder) for adder in adders}
    outputs = [f"v({output_net(adder, load, output)})" for adder in adders for load in LOADS
               for output in logics[adder].outputs]
    currents = [f"i({supply(adder, load)})" for adder in adders for load in LOADS]
    lines = [title] + list(models) + [f".option {OPTIONS}"] + list(cells) + ["VSS VSS 0 0"]
    lines += sources(DRIVE, edges, vdd, interval_ns)
    for adder in adders:
        for load in LOADS:
            lines += instance_lines(adder, load, logics[adder], vdd)
    lines += [".control", "set filetype=binary"]

    # the input sources' DC values serve the operating points; the transient follows their PWL
    for state in DRIVE.states():
        lines += [f"alter V{pin} dc = {vdd if state[pin] else 0:g}" for pin in DRIVE.inputs]
        lines += ["op", f"write op_{vector_code(state)}.raw {' '.join(outputs + currents)}"]
    inputs = [f"v({pin})" for pin in DRIVE.inputs]
    lines += [f"tran {MAX_STEP_NS:g}n {stop:.6g}n 0 {MAX_STEP_NS:g}n",
              f"write compare.raw time {' '.join(inputs + outputs + currents)}", "quit", ".endc", ".end"]
    return lines


def rawfiles():
    return [f"op_{vector_code(state)}.raw" for state in DRIVE.states()] + ["compare.raw"]


# MEASUREMENT
def read_vectors(path, wanted):
    data = measure.read_raw(path)
    missing = [name for name in wanted if name not in data]
    if missing:
        raise CompareError(f"{path}: no vector {', '.join(missing)}")
    return data


def view(data, adder, load, logic):
    """The vectors of one copy under the names of its own pins, as the sizing bench reads them."""
    named = {key: data[key] for key in ["time"] + [f"v({pin.lower()})" for pin in DRIVE.inputs]}
    named.update({f"v({output.lower()})": data[f"v({output_net(adder, load, output).lower()})"]
                  for output in logic.outputs})
    named["i(vdd)"] = data[f"i({supply(adder, load).lower()})"]
    return named


def copy_vectors(adder, logic, transient=True):
    """The vectors that the measurement of both copies of an adder reads."""
    names = [f"v({output_net(adder, load, output).lower()})" for load in LOADS for output in logic.outputs]
    names += [f"i({supply(adder, load).lower()})" for load in LOADS]
    if transient:
        names += ["time"] + [f"v({pin.lower()})" for pin in DRIVE.inputs]
    return names


def thresholds(adder, logic, corner_name, vdd):
    """The level at which each output is timed, top / 2: half of the stated swing for a reduced-swing output,
    as its Liberty does, half of VDD for the others."""
    reduced = frozenset() if adder == KIT else reduced_outputs(adder)
    swing = stated_swing(adder, corner_name) if reduced else None
    return {output: swing if output in reduced else vdd for output in logic.outputs}


def function_errors(data, logic, edges, vdd, interval_ns):
    """(boundary, output, level) of every output that ends an interval on the wrong side of VDD / 2."""
    return misses(data, logic, states_around(logic, edges), vdd, interval_ns, WRONG_SIDE)


def unsettled(data, logic, edges, vdd, interval_ns, tops, wrong):
    """Full-swing outputs on the right side of VDD / 2 that end an interval more than SETTLED of VDD from their
    rail; a reduced-swing output still creeps up at the end of a window and is not held to it."""
    found = misses(data, logic, states_around(logic, edges), vdd, interval_ns, SETTLED)
    wrong = {(k, output) for k, output, _ in wrong}
    return [(k, output, level) for k, output, level in found
            if (k, output) not in wrong and tops[output] == vdd]


def measure_copy(data, adder, load, logic, edges, vdd, interval_ns, tops):
    """Function errors, the delay of every output that switches on every edge, each edge's energy from the
    adder's own supply, the worst arc and the mean energy."""
    wrong = function_errors(data, logic, edges, vdd, interval_ns)
    late = unsettled(data, logic, edges, vdd, interval_ns, tops, wrong)
    if late:
        k, output, level = late[0]
        raise CompareError(f"{adder} {load}: {output} at {level:.3g} V at the end of interval {k}, more than "
                           f"{SETTLED:.0%} of VDD from its rail ({len(late)} such ends); the interval of "
                           f"{interval_ns:g} ns is too short")
    t = data["time"]
    states = states_around(logic, edges)
    rows = []
    for k, edge in enumerate(edges):
        start = start_ns(k, interval_ns) * 1e-9
        stop = start + interval_ns * 1e-9
        old, new = logic.output_values(states[k]), logic.output_values(states[k + 1])
        delays = {}
        for output in logic.outputs:
            if old[output] != new[output]:
                delays[output] = half_swing_delay(
                    t, data[f"v({edge.pin.lower()})"], data[f"v({output.lower()})"], vdd, tops[output], edge.rising,
                    new[output], start, stop, f"{adder} {load}: {output} after edge {k + 1}")
        rows.append({"pin": edge.pin, "edge": "rise" if edge.rising else "fall",
                     "side": {pin: int(level) for pin, level in edge.before.items() if pin != edge.pin},
                     "outputs": {output: "rise" if new[output] else "fall" for output in delays},
                     "delays_ns": delays,
                     "energy_fJ": -vdd * measure.integral(t, data["i(vdd)"], start, stop) * 1e15})
    energies = [row["energy_fJ"] for row in rows]
    if not all(energy > 0 for energy in energies):
        raise CompareError(f"{adder} {load}: energy {min(energies):.4g} fJ on some edge, expected positive energies")
    return {"errors": wrong, "edges": rows, "worst": worst_arc(rows), "energy_fJ": sum(energies) / len(energies)}


def leakage(folder, adder, logic, vdd):
    """Power in nW from the adder's own supply at each vector's operating point, in the copy with FO4 loads on
    their own supplies; both copies must hold every output on its side of VDD / 2 there."""
    found = {}
    for state in DRIVE.states():
        code = vector_code(state)
        path = Path(folder) / f"op_{code}.raw"
        data = read_vectors(path, copy_vectors(adder, logic, transient=False))
        expected = logic.output_values({pin: state[pin] for pin in logic.inputs})
        for load in LOADS:
            for output, high in expected.items():
                level = float(data[f"v({output_net(adder, load, output).lower()})"][-1])
                if abs(level - (vdd if high else 0.0)) > WRONG_SIDE * vdd:
                    raise CompareError(f"{path}: {adder} {load} {output} at {level:.3g} V at the operating point "
                                       f"of vector {code}, on the wrong side of VDD / 2")
        power = -vdd * float(data[f"i({supply(adder, 'fo4').lower()})"][-1]) * 1e9
        if not power > 0:
            raise CompareError(f"{path}: {adder} draws {power:.4g} nW at vector {code}, expected a positive leakage")
        found[code] = power
    return found


def measure_adder(folder, data, adder, vdd, interval_ns, corner_name):
    logic = adder_logic(adder)
    missing = [name for name in copy_vectors(adder, logic) if name not in data]
    if missing:
        raise CompareError(f"{Path(folder) / 'compare.raw'}: no vector {', '.join(missing)}")
    tops = thresholds(adder, logic, corner_name, vdd)
    result = {"area_um2": adder_area_um2(adder), "leakage_nW": leakage(folder, adder, logic, vdd),
              "reduced": sorted(output for output, top in tops.items() if top != vdd)}
    for load in LOADS:
        result[load] = measure_copy(view(data, adder, load, logic), adder, load, logic, sequence(DRIVE), vdd,
                                    interval_ns, tops)
    return result


def measure_run(folder, adders, vdd, interval_ns, corner_name):
    """Every figure of one run by adder, and why the adders without figures have none."""
    try:
        data = measure.read_raw(Path(folder) / "compare.raw")
    except measure.MeasureError as error:
        return {}, [str(error)]
    results, failures = {}, []
    for adder in adders:
        try:
            results[adder] = measure_adder(folder, data, adder, vdd, interval_ns, corner_name)
        except (CompareError, SwingError, SizingError, CharacteriseError, measure.MeasureError) as error:
            failures.append(f"{adder}: {error}")
    return results, failures


# FIGURES
def figure_lines(results):
    """name = number lines of every adder."""
    lines = []
    for adder, result in results.items():
        lines.append(f"{adder}_area_um2 = {result['area_um2']:.4f}")
        for load in LOADS:
            copy = result[load]
            lines += [f"{adder}_{load}_worst_delay_ns = {copy['worst']['delay_ns']:.4f}",
                      f"{adder}_{load}_energy_fJ = {copy['energy_fJ']:.3f}",
                      f"{adder}_{load}_function_errors = {len(copy['errors'])}"]
        lines.append(f"{adder}_function_errors = {sum(len(result[load]['errors']) for load in LOADS)}")
        lines += [f"{adder}_leakage_{code}_nW = {value:.4g}" for code, value in result["leakage_nW"].items()]
        lines.append(f"{adder}_leakage_worst_nW = {worst_vector(result['leakage_nW'])[1]:.4g}")
    return lines


def note_lines(results, corner_name):
    """Which arc and which vector is the worst, and what reduced-swing outputs are timed at."""
    lines = []
    for adder, result in results.items():
        for load in LOADS:
            lines.append(f"{adder} {load} worst arc: {arc_text(result[load]['worst'])}")
            for k, output, level in result[load]["errors"][:3]:
                lines.append(f"{adder} {load} function error: {output} at {level:.3g} V at the end of interval {k}")
        code, _ = worst_vector(result["leakage_nW"])
        lines.append(f"{adder} worst leakage vector: A {code[0]} B {code[1]} C {code[2]}")
        if result["reduced"]:
            lines.append(f"{adder} outputs {' '.join(result['reduced'])} timed at half of the stated swing of "
                         f"{STATED_SWING_V[corner_name]:g} V at {corner_name}, as in its Liberty")
    return lines


# The reference's Table 1, its low-swing CVSL adder against its plain one at 3.3 V in 0.35 um, in %
REFERENCE_TABLE_1 = {"area": 14.2, "power": -13.1, "delay": -1.6, "power-delay product": -14.3}


def reference_lines(results):
    """fa_lscvsl_1 against fa_cvsl_1 at each load beside the reference's Table 1, printed and never gated."""
    if not {"fa_cvsl_1", "fa_lscvsl_1"} <= set(results):
        return []
    low, plain = results["fa_lscvsl_1"], results["fa_cvsl_1"]

    def change(ours, theirs):
        return f"{100 * (ours / theirs - 1):+.1f} %"

    reference = ", ".join(f"{name} {value:+.1f} %" for name, value in REFERENCE_TABLE_1.items())
    lines = [f"reference Table 1, low-swing against plain CVSL: {reference}"]
    for load in LOADS:
        energy = low[load]["energy_fJ"] / plain[load]["energy_fJ"]
        delay = low[load]["worst"]["delay_ns"] / plain[load]["worst"]["delay_ns"]
        lines.append(f"ours at {load}, fa_lscvsl_1 against fa_cvsl_1: area {change(low['area_um2'], plain['area_um2'])}, "
                     f"energy {100 * (energy - 1):+.1f} %, delay {100 * (delay - 1):+.1f} %, "
                     f"energy-delay product {100 * (energy * delay - 1):+.1f} %")
    return lines


def record(results, corner_name, vdd):
    """The figures of a run for the table command."""
    return {"corner": corner_name, "vdd": vdd,
            "adders": {adder: {"area_um2": result["area_um2"], "leakage_nW": result["leakage_nW"],
                               "leakage_worst": list(worst_vector(result["leakage_nW"])),
                               **{load: {"worst": result[load]["worst"], "energy_fJ": result[load]["energy_fJ"],
                                         "function_errors": len(result[load]["errors"])} for load in LOADS}}
                       for adder, result in results.items()}}


# RUNS
def run(adders, corner_name, vdd, models, work, folder=None, own=None):
    """Writes and runs the deck of one corner, and measures it; (results, failures, seconds)."""
    if corner_name not in INTERVAL_NS:
        raise CompareError(f"no interval for corner {corner_name!r}; known: {', '.join(INTERVAL_NS)}")
    unknown = [adder for adder in adders if adder not in ADDERS]
    if unknown or not adders:
        raise CompareError(f"adders {', '.join(unknown) or 'none'}; known: {', '.join(ADDERS)}")
    interval = INTERVAL_NS[corner_name]
    title = f"* compare bench of {', '.join(adders)} at {corner_name}"
    lines = deck(adders, title, models, netlist_lines(adders, folder, own), vdd, interval)
    began = time.monotonic()
    run_ngspice(Path(work) / "compare", lines, rawfiles())
    results, failures = measure_run(Path(work) / "compare", adders, vdd, interval, corner_name)
    return results, failures, time.monotonic() - began


def signoff_bench(adders=tuple(ADDERS)):
    """The bench at signoff's corner: prints every figure, and fails when any run or measure does."""
    corner_name = signoff_setting("CORNER")
    try:
        vdd = float(signoff_setting("VDD"))
    except ValueError:
        raise CompareError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    try:
        expected = corner(corner_name)["vdd"]
    except CharacteriseError as error:
        raise CompareError(str(error)) from None
    if abs(vdd - expected) > 1e-9:
        raise CompareError(f"SIGNOFF_VDD is {vdd:g} V, the corner {corner_name} of the limits {expected:g} V")
    header = Path(signoff_setting("HEADER"))
    if not header.is_file():
        raise CompareError(f"{header}: corner header is missing")
    work = Path(signoff_setting("DIR"))
    own = {BENCH_CELL: Path(signoff_setting("NETLIST"))}
    results, failures, seconds = run(list(adders), corner_name, vdd, [f".include {header.resolve()}"], work,
                                     own=own)
    work.mkdir(parents=True, exist_ok=True)
    (work / "figures.json").write_text(json.dumps(record(results, corner_name, vdd), indent=1) + "\n")
    print("\n".join(figure_lines(results)))
    print("\n".join(note_lines(results, corner_name) + reference_lines(results)))
    print(f"compare: {corner_name} run and measure in {seconds:.0f} s", file=sys.stderr)
    if failures:
        raise CompareError("; ".join(failures))


# TABLE
def table(paths):
    """A markdown table of the adders from the figures.json of one run a corner."""
    runs = []
    for path in paths:
        try:
            runs.append(json.loads(Path(path).read_text()))
        except OSError as error:
            raise CompareError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise CompareError(f"{path}: {error}") from None
    lines = ["| adder | corner | area um2 | worst arc FO4 ns | worst arc 100 fF ns | energy FO4 fJ | energy 100 fF fJ "
             "| leakage worst nW | function errors |", "|---|---|---|---|---|---|---|---|---|"]
    for path, entry in zip(paths, runs):
        try:
            for adder, figures in entry["adders"].items():
                errors = sum(figures[load]["function_errors"] for load in LOADS)
                lines.append(f"| {adder} | {entry['corner']} | {figures['area_um2']:.2f} "
                             f"| {figures['fo4']['worst']['delay_ns']:.3f} "
                             f"| {figures['100f']['worst']['delay_ns']:.3f} "
                             f"| {figures['fo4']['energy_fJ']:.1f} | {figures['100f']['energy_fJ']:.1f} "
                             f"| {figures['leakage_worst'][1]:.3g} ({figures['leakage_worst'][0]}) | {errors} |")
        except (KeyError, TypeError, IndexError, AttributeError) as error:
            raise CompareError(f"{path}: not a record of the compare bench ({error!r})") from None
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oscvsl.compare", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="signoff's bench at one corner, from the SIGNOFF_ settings")
    bench.add_argument("--adders", nargs="+", choices=list(ADDERS), default=list(ADDERS),
                       help="a subset while working; signoff runs all")
    tabled = commands.add_parser("table", help="markdown table from the figures.json of one run a corner")
    tabled.add_argument("--out", required=True)
    tabled.add_argument("--runs", nargs="+", default=[str(OUT / name / "figures.json") for name in INTERVAL_NS])
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            signoff_bench(args.adders)
        else:
            Path(args.out).write_text(table(args.runs))
    except (CompareError, SwingError, SizingError, CharacteriseError, measure.MeasureError, OSError) as error:
        parser.exit(1, f"{parser.prog}: {error}\n")


if __name__ == "__main__":
    main()
