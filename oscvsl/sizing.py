"""Sizing bench of fa_cvsl_1: worst arc, energy per transition and the 4-sigma flip check."""

import argparse
import json
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oscvsl import measure
from oscvsl.characterise import OPTIONS, ROOT, CharacteriseError, corner, kit_paths, read_netlist, run_ngspice
from oscvsl.logic import cell_logic, directions

CELL = "fa_cvsl_1"
LOAD = "inv_1"
FANOUT = 4
SCHEMATIC = ROOT / "build" / "netlist"
LOAD_EXTRACTED = Path("build") / "extracted" / f"{LOAD}.spice"   # from the project root
LOAD_SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}

# SEQUENCE AND WINDOWS
RAMP_NS = 0.05             # 0-100 % input ramp
EDGE_AT_NS = 0.1           # input edge after the start of its interval
LEAD_NS = 0.5              # settling before the first interval
# about twice the worst arc of the slowest grid point (NMOS 0.5 um, PMOS 0.3/0.13 um)
INTERVAL_NS = {"tt": 2.0, "ss": 4.0, "sf_hot": 4.0, "sf_cold": 4.0, "sf_mismatch": 4.0}
FLIP_STRETCH = 2           # flip intervals over delay intervals
MAX_STEP_NS = 0.1
SETTLED = 0.02             # share of VDD from the rail at the end of a delay interval
FLIPPED = 0.1              # the same for the flip check

# FLIP CHECK
SIGMAS = 4
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"
FLIP_VDD = 1.08
SF_CORNERS = ({"name": "sf_hot", "process": "sf", "vdd": FLIP_VDD, "temp": 125.0},
              {"name": "sf_cold", "process": "sf", "vdd": FLIP_VDD, "temp": -40.0})
MISMATCH_CORNER = {"name": "sf_mismatch", "process": "sf_mismatch", "vdd": FLIP_VDD, "temp": 125.0}
MISMATCH_SEEDS = range(1, 31)
TRUE_RAILS = ("S", "CO")
COMPLEMENT_RAILS = ("S_N", "CO_N")

# SWEEP
GRID = {"w_n": (0.5, 0.6, 0.7, 0.8, 1.0, 1.2), "w_p": (0.15, 0.2, 0.3), "l_p": (0.13, 0.18, 0.25)}
NEAR = 0.10                # candidates within this share of the best delay
FIELDS = ("w_n", "w_p", "l_p", "delay_tt_ns", "area_um2", "wired", "flips")
LAYOUT_FIELDS = ("area_um2", "wired", "why", "tracks")

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class SizingError(RuntimeError):
    pass


# NETLIST
@dataclass
class Mos:
    name: str
    nodes: list        # drain, gate, source, bulk
    model: str
    parameters: dict   # lower-case names, text values
    index: int         # line in the joined netlist


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise SizingError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def mos_devices(lines):
    """The kit's low-voltage MOS lines, which must hold both kinds; a line that names one of their models
    but cannot be read fails."""
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "MmXx" or not MODELS.keys() & {word.lower() for word in words}:
            continue
        if len(words) < 6 or words[5].lower() not in MODELS or any("=" in word for word in words[1:5]):
            raise SizingError(f"cannot read device line {line!r}")
        pairs = [word.split("=", 1) for word in words[6:]]
        if not all(len(pair) == 2 and pair[0] and pair[1] for pair in pairs):
            raise SizingError(f"cannot read the parameters of device line {line!r}")
        parameters = {name.lower(): value for name, value in pairs}
        if len(parameters) != len(pairs) or not {"w", "l"} <= parameters.keys():
            raise SizingError(f"device line {line!r} repeats a parameter or has no w or l")
        for key in ("w", "l", "m"):
            if key in parameters:
                spice_number(parameters[key])
        devices.append(Mos(words[0], words[1:5], words[5].lower(), parameters, index))
    missing = [model for model in MODELS if model not in {device.model for device in devices}]
    if missing:
        raise SizingError(f"netlist has no {' and no '.join(missing)} device")
    return devices


def device_line(device):
    parameters = " ".join(f"{name}={value}" for name, value in device.parameters.items())
    return f"{device.name} {' '.join(device.nodes)} {device.model} {parameters}"


def as_instances(text):
    """The netlist with every MOS line an X line, because the kit's MOS models are subcircuits that
    ngspice does not reach from an M line."""
    lines = joined_lines(text)
    for device in mos_devices(lines):
        if device.name[0] in "Mm":
            device.name = f"X{device.name}"
            lines[device.index] = device_line(device)
    return "\n".join(lines) + "\n"


def netlist_at(text, w_n, w_p, l_p):
    """The netlist with every NMOS at width w_n and every PMOS at w_p and l_p; NMOS keep their length."""
    lines = joined_lines(text)
    for device in mos_devices(lines):
        if MODELS[device.model] == "n":
            device.parameters["w"] = f"{w_n:g}u"
        else:
            device.parameters.update(w=f"{w_p:g}u", l=f"{l_p:g}u")
        lines[device.index] = device_line(device)
    return "\n".join(lines) + "\n"


# MISMATCH
def delvto_mm(library=None):
    """The kit's delvto mismatch constants in V um by device kind, read from its mismatch library."""
    if library is None:
        library = kit_paths()[0].parent / MISMATCH_LIB
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise SizingError(f"{library}: {error.strerror}") from None
    values = {}
    for kind in ("n", "p"):
        found = re.findall(rf"(?im)^\s*\.param\s+sg13g2_lv_{kind}mos_delvto_mm\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise SizingError(f"{library}: {len(found)} definitions of sg13g2_lv_{kind}mos_delvto_mm, expected 1")
        values[kind] = spice_number(found[0])
    return values


def sigma_v(device, constants):
    """One sigma of the threshold in V, as the kit's mismatch models draw delvto."""
    w_um, l_um = (spice_number(device.parameters[key]) * 1e6 for key in ("w", "l"))
    m = spice_number(device.parameters.get("m", "1"))
    return constants[MODELS[device.model]] / math.sqrt(m * w_um * l_um)


def drives_true_rail(device):
    """Whether a PMOS pulls up S or CO rather than S_N or CO_N."""
    rails = {node.upper() for node in (device.nodes[0], device.nodes[2])} & set(TRUE_RAILS + COMPLEMENT_RAILS)
    if len(rails) != 1:
        raise SizingError(f"PMOS {device.name} connects {sorted(rails) or 'no'} output rails, expected one")
    return rails.pop() in TRUE_RAILS


def with_offsets(text, constants, true_stronger):
    """The netlist with a source in series with every gate: each NMOS weaker by SIGMAS sigma, the PMOS
    on the true rails stronger and those on the complement rails weaker, or the reverse."""
    lines = joined_lines(text)
    for device in mos_devices(lines):
        shift = SIGMAS * sigma_v(device, constants)
        if MODELS[device.model] == "n":
            offset = -shift
        else:
            offset = -shift if drives_true_rail(device) == true_stronger else shift
        gate = f"{device.name}_gate"
        source = f"V{device.name}_offset {gate} {device.nodes[1]} {offset:.6g}"
        device.nodes[1] = gate
        lines[device.index] = device_line(device) + "\n" + source
    return "\n".join(lines) + "\n"


# SEQUENCE
@dataclass
class Edge:
    before: dict       # free inputs before the edge
    pin: str
    rising: bool


def sequence(logic):
    """Every free input toggled from every input vector and toggled back, as one closed walk with no
    other edges: the vectors in Gray-code order, at each the inputs that do not lead to the next vector
    toggled and toggled back, then the Gray cycle in reverse."""
    pins = logic.free_inputs
    codes = [k ^ (k >> 1) for k in range(2 ** len(pins))]
    bit = {pin: 1 << (len(pins) - 1 - i) for i, pin in enumerate(pins)}
    walk = [codes[0]]
    for k, code in enumerate(codes):
        following = codes[(k + 1) % len(codes)]
        for pin in pins:
            if bit[pin] != code ^ following:
                walk += [code ^ bit[pin], code]
        walk.append(following)
    walk += [codes[-k - 1] for k in range(len(codes))]
    edges = []
    for before, after in zip(walk, walk[1:]):
        pin = next(p for p in pins if bit[p] == before ^ after)
        edges.append(Edge({p: bool(before & bit[p]) for p in pins}, pin, not (before & bit[pin])))
    return edges


def full_state(logic, levels):
    state = dict(levels)
    for true, complement in logic.pairs.items():
        state[complement] = not state[true]
    return state


def states_around(logic, edges):
    """Input states at the interval boundaries: before the first edge and after each edge."""
    states = [full_state(logic, edges[0].before)]
    for edge in edges:
        after = dict(edge.before)
        after[edge.pin] = edge.rising
        states.append(full_state(logic, after))
    return states


def side_text(edge):
    return " ".join(f"{pin} {int(level)}" for pin, level in edge.before.items() if pin != edge.pin)


def start_ns(k, interval_ns):
    return LEAD_NS + k * interval_ns


# DECK
def sources(logic, edges, vdd, interval_ns):
    """PWL inputs, the two rails of a pair switching together."""
    points = {pin: [(0.0, level)] for pin, level in edges[0].before.items()}
    for k, edge in enumerate(edges):
        t = start_ns(k, interval_ns) + EDGE_AT_NS
        points[edge.pin] += [(t, not edge.rising), (t + RAMP_NS, edge.rising)]
    lines = []
    for pin in logic.free_inputs:
        rails = [(pin, False)] + ([(logic.pairs[pin], True)] if pin in logic.pairs else [])
        for rail, inverted in rails:
            pwl = " ".join(f"{t:.6g}n {vdd if level != inverted else 0:g}" for t, level in points[pin])
            lines.append(f"V{rail} {rail} 0 PWL({pwl})")
    return lines


def loads(logic, load_ports):
    """FO4 of the load cell on every output, fed from VDDL so that the adder's supply books none of it."""
    lines = []
    for output in logic.outputs:
        for k in range(1, FANOUT + 1):
            nets = []
            for port, direction in load_ports:
                if direction == "in":
                    nets.append(output)
                elif direction == "out":
                    nets.append(f"{output}_LOAD{k}")
                elif port in LOAD_SUPPLIES:
                    nets.append(LOAD_SUPPLIES[port])
                else:
                    raise SizingError(f"{LOAD} port {port} is neither an input, an output nor a supply")
            lines.append(f"XLOAD_{output}_{k} {' '.join(nets)} {LOAD}")
    return lines


def bench_deck(logic, models, cell_text, load_text, vdd, edges, interval_ns, title):
    ports = [port for port, _ in directions(CELL)]
    stop = start_ns(len(edges), interval_ns) + EDGE_AT_NS / 2
    vectors = ["time"] + [f"v({pin})" for pin in logic.inputs + logic.outputs] + ["i(VDD)"]
    lines = [f"* {title}"] + models + [f".option {OPTIONS}"]
    lines += as_instances(cell_text).splitlines() + as_instances(load_text).splitlines()
    lines += [f"VDD VDD 0 {vdd:g}", f"VDDL VDDL 0 {vdd:g}", "VSS VSS 0 0"]
    lines += sources(logic, edges, vdd, interval_ns)
    lines += [f"XDUT {' '.join(ports)} {CELL}"] + loads(logic, directions(LOAD))
    lines += [".control", "set filetype=binary",
              f"tran {MAX_STEP_NS:g}n {stop:.6g}n 0 {MAX_STEP_NS:g}n",
              f"write bench.raw {' '.join(vectors)}", "quit", ".endc", ".end"]
    return lines


def model_lines(corner_, seed=1):
    models, _ = kit_paths()
    return [f".lib {models} mos_{corner_['process']}", f".temp {corner_['temp']:g}", f".option seed={seed}"]


def interval_of(name):
    if name not in INTERVAL_NS:
        raise SizingError(f"no interval for corner {name!r}; known: {', '.join(INTERVAL_NS)}")
    return INTERVAL_NS[name]


# MEASUREMENT
def read_bench(raw, logic):
    data = measure.read_raw(raw)
    wanted = ["time", "i(vdd)"] + [f"v({pin.lower()})" for pin in logic.inputs + logic.outputs]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise SizingError(f"{raw}: no vector {', '.join(missing)}")
    return data


def misses(data, logic, states, vdd, interval_ns, tolerance):
    """(boundary, output, level) for every output that ends an interval off its rail by more than
    tolerance * vdd; boundary 0 is the operating point before the first edge."""
    t = data["time"]
    found = []
    for k, state in enumerate(states):
        time = start_ns(k, interval_ns) * 1e-9
        for output, high in logic.output_values(state).items():
            level = float(np.interp(time, t, data[f"v({output.lower()})"]))
            if abs(level - (vdd if high else 0.0)) > tolerance * vdd:
                found.append((k, output, level))
    return found


def measure_delays(raw, logic, edges, vdd, interval_ns):
    """Delay of every output that switches on every edge, each edge's supply energy, the worst arc
    and the energy per transition."""
    data = read_bench(raw, logic)
    states = states_around(logic, edges)
    late = misses(data, logic, states, vdd, interval_ns, SETTLED)
    if late:
        k, output, level = late[0]
        where = "at the operating point"
        if k:
            edge = edges[k - 1]
            where = f"after edge {k} ({edge.pin} {'rise' if edge.rising else 'fall'}, side {side_text(edge)})"
        raise SizingError(f"{raw}: {output} at {level:.3g} V {where}, more than {SETTLED:.0%} of VDD from its "
                          f"rail ({len(late)} such ends); the interval of {interval_ns:g} ns is too short")
    t = data["time"]
    supply = data["i(vdd)"]
    rows = []
    for k, edge in enumerate(edges):
        start = start_ns(k, interval_ns) * 1e-9
        stop = start + interval_ns * 1e-9
        old, new = logic.output_values(states[k]), logic.output_values(states[k + 1])
        delays = {}
        for output in logic.outputs:
            if old[output] != new[output]:
                delays[output] = measure.delay(t, data[f"v({edge.pin.lower()})"], data[f"v({output.lower()})"],
                                               vdd, edge.rising, new[output], start, stop) * 1e9
        rows.append({"pin": edge.pin, "edge": "rise" if edge.rising else "fall",
                     "side": {pin: int(level) for pin, level in edge.before.items() if pin != edge.pin},
                     "outputs": {output: "rise" if new[output] else "fall" for output in delays},
                     "delays_ns": delays,
                     "energy_fJ": -vdd * measure.integral(t, supply, start, stop) * 1e15})
    total = -vdd * measure.integral(t, supply, start_ns(0, interval_ns) * 1e-9,
                                    start_ns(len(edges), interval_ns) * 1e-9) * 1e15
    return {"edges": rows, "worst": worst_arc(rows), "energy_fJ": total / len(edges)}


def worst_arc(rows):
    """The edge and output of the greatest delay."""
    arcs = [(delay, row, output) for row in rows for output, delay in row["delays_ns"].items()]
    if not arcs:
        raise SizingError("no output switched on any edge")
    delay, row, output = max(arcs, key=lambda arc: arc[0])
    return {"pin": row["pin"], "edge": row["edge"], "side": row["side"], "output": output,
            "output_edge": row["outputs"][output], "delay_ns": delay}


def arc_text(worst):
    side = " ".join(f"{pin} {level}" for pin, level in worst["side"].items())
    return f"{worst['pin']} {worst['edge']} to {worst['output']} {worst['output_edge']}, side {side}"


# RUNS
def delay_run(folder, name, models, cell_text, load_text, vdd):
    logic = cell_logic(CELL)
    edges = sequence(logic)
    interval = interval_of(name)
    lines = bench_deck(logic, models, cell_text, load_text, vdd, edges, interval, f"{CELL} delay {name}")
    run_ngspice(folder, lines, ["bench.raw"])
    return measure_delays(Path(folder) / "bench.raw", logic, edges, vdd, interval)


def flip_run(folder, name, models, cell_text, load_text, vdd):
    """Input states, out of the operating point and the state after each edge, at which some output
    ends its interval more than FLIPPED of VDD from its level."""
    logic = cell_logic(CELL)
    edges = sequence(logic)
    interval = FLIP_STRETCH * interval_of(name)
    lines = bench_deck(logic, models, cell_text, load_text, vdd, edges, interval, f"{CELL} flip {name}")
    run_ngspice(folder, lines, ["bench.raw"])
    data = read_bench(Path(folder) / "bench.raw", logic)
    return len({k for k, _, _ in misses(data, logic, states_around(logic, edges), vdd, interval, FLIPPED)})


def flip_check(folder, name, models, cell_text, load_text, vdd, constants):
    """Flip failures with every threshold SIGMAS sigma worse, over both PMOS directions."""
    return {side: flip_run(Path(folder) / f"flip_{name}_{side}", name, models,
                           with_offsets(cell_text, constants, side == "true_stronger"), load_text, vdd)
            for side in ("true_stronger", "true_weaker")}


# CHOICE
def choose(points):
    """Among wired points that flip, the smallest area whose tt delay is within NEAR of the best;
    ties go to the lower delay, then the lower NMOS width."""
    for k, point in enumerate(points):
        missing = [name for name in FIELDS if name not in point]
        if missing:
            raise SizingError(f"point {k} has no {', '.join(missing)}")
    candidates = [point for point in points if point["wired"] and point["flips"]]
    if not candidates:
        raise SizingError(f"none of {len(points)} points is wired and flips")
    best = min(point["delay_tt_ns"] for point in candidates)
    near = [point for point in candidates if point["delay_tt_ns"] <= best * (1 + NEAR)]
    return min(near, key=lambda point: (point["area_um2"], point["delay_tt_ns"], point["w_n"]))


# SWEEP
def layout_judge():
    try:
        from oscvsl.cells.fa_cvsl_1 import GAPS, layout_verdict
    except ImportError as error:
        raise SizingError(f"the sweep needs layout_verdict(w_n, w_p, l_p, gap) and GAPS from "
                          f"oscvsl.cells.{CELL} for area and wiring ({error})") from None
    return layout_verdict, GAPS


def layout_trial(w_n, w_p, l_p, gap):
    verdict = layout_judge()[0](w_n, w_p, l_p, gap)
    missing = [key for key in LAYOUT_FIELDS if key not in verdict]
    if missing:
        raise SizingError(f"point {point_name(w_n, w_p, l_p)}, gap {gap:g} um: layout_verdict gave no "
                          f"{', '.join(missing)}")
    return dict(verdict, gap_um=gap)


def first_wired(trials):
    """The verdict of a size: its first wired trial in the order the gaps were tried, else why none was."""
    if not trials:
        raise SizingError("no layout trial to judge")
    for trial in trials:
        missing = [key for key in LAYOUT_FIELDS + ("gap_um",) if key not in trial]
        if missing:
            raise SizingError(f"a layout trial has no {', '.join(missing)}")
    for trial in trials:
        if trial["wired"]:
            return trial
    reasons = sorted({trial["why"] for trial in trials})
    gaps = f"{trials[0]['gap_um']:g} to {trials[-1]['gap_um']:g} um" if len(trials) > 1 \
        else f"{trials[0]['gap_um']:g} um"
    why = reasons[0] if len(reasons) == 1 else f"at gap {trials[0]['gap_um']:g} um: {trials[0]['why']}"
    return dict(trials[0], wired=False, tracks=[], why=f"not wired at any gap of {gaps}; {why}", gap_um=None)


def read_cell(path, cell):
    path = Path(path)
    if not path.exists():
        raise SizingError(f"{path}: netlist of {cell} is missing")
    read_netlist(path, cell, [port for port, _ in directions(cell)])
    return path.read_text()


def point_name(w_n, w_p, l_p):
    return f"n{w_n:g}_p{w_p:g}_l{l_p:g}"


def flip_corners():
    return [corner("ss")] + [dict(entry) for entry in SF_CORNERS]


def sweep_point(w_n, w_p, l_p, out):
    """Delay and energy at tt, delay at ss and the flip check at its three corners."""
    name = point_name(w_n, w_p, l_p)
    folder = Path(out) / name
    try:
        cell_text = netlist_at(read_cell(SCHEMATIC / f"{CELL}.spice", CELL), w_n, w_p, l_p)
        load_text = read_cell(SCHEMATIC / f"{LOAD}.spice", LOAD)
        constants = delvto_mm()
        runs = {}
        for corner_ in (corner("tt"), corner("ss")):
            runs[corner_["name"]] = delay_run(folder / f"delay_{corner_['name']}", corner_["name"],
                                              model_lines(corner_), cell_text, load_text, corner_["vdd"])
        failures = {}
        for corner_ in flip_corners():
            failures[corner_["name"]] = flip_check(folder, corner_["name"], model_lines(corner_), cell_text,
                                                   load_text, corner_["vdd"], constants)
    except (SizingError, CharacteriseError, measure.MeasureError, OSError) as error:
        raise SizingError(f"point {name}: {error}") from None
    return {"w_n": w_n, "w_p": w_p, "l_p": l_p,
            "delay_tt_ns": runs["tt"]["worst"]["delay_ns"], "delay_ss_ns": runs["ss"]["worst"]["delay_ns"],
            "energy_tt_fJ": runs["tt"]["energy_fJ"],
            "flip_failures": failures, "flips": not any(n for sides in failures.values() for n in sides.values()),
            "runs": runs}


def with_layout(point, trials):
    verdict = first_wired(trials)
    return dict(point, area_um2=float(verdict["area_um2"]), wired=bool(verdict["wired"]), why=verdict["why"],
                tracks=list(verdict["tracks"]), gap_um=verdict["gap_um"], trials=trials)


def mismatch_run(seed, cell_text, load_text, out):
    """Whether every output flips in one seeded sample of mos_sf_mismatch, with no offsets."""
    name = MISMATCH_CORNER["name"]
    failures = flip_run(Path(out) / f"{name}_{seed}", name, model_lines(MISMATCH_CORNER, seed), cell_text,
                        load_text, MISMATCH_CORNER["vdd"])
    return failures == 0


def table(points):
    lines = ["| w_n um | w_p um | l_p um | tt worst arc ns | ss worst arc ns | energy tt fJ | area um2 | wired "
             "| gap um | Metal3 tracks | flips |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        gap = "-" if point["gap_um"] is None else f"{point['gap_um']:g}"
        lines.append(f"| {point['w_n']:g} | {point['w_p']:g} | {point['l_p']:g} | {point['delay_tt_ns']:.3f} "
                     f"| {point['delay_ss_ns']:.3f} | {point['energy_tt_fJ']:.1f} | {point['area_um2']:.2f} "
                     f"| {'yes' if point['wired'] else 'no'} | {gap} "
                     f"| {' '.join(f'{y:g}' for y in point['tracks']) or '-'} "
                     f"| {'yes' if point['flips'] else 'no'} |")
    return "\n".join(lines)


def sweep(out, jobs):
    """Every point's bench and, for each point, the cell wired at every gap; the layout trials share the pool."""
    gaps = layout_judge()[1]
    out = Path(out)
    grid = [(w_n, w_p, l_p) for w_n in GRID["w_n"] for w_p in GRID["w_p"] for l_p in GRID["l_p"]]
    with ProcessPoolExecutor(jobs) as pool:
        trials = {size: [pool.submit(layout_trial, *size, gap) for gap in gaps] for size in grid}
        benches = {size: pool.submit(sweep_point, *size, out) for size in grid}
        points = [with_layout(benches[size].result(), [trial.result() for trial in trials[size]])
                  for size in grid]
    record = {"grid": GRID, "points": points, "choice": None, "mismatch": None}
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.json").write_text(json.dumps(record, indent=1) + "\n")
    print(table(points))
    print()

    # choice, or the point the rule would take if every size were wired
    try:
        choice, label = choose(points), "chosen"
    except SizingError as error:
        print(f"no choice: {error}")
        choice, label = choose([dict(point, wired=True) for point in points]), "target, were every size wired"
    name = point_name(choice["w_n"], choice["w_p"], choice["l_p"])
    cell_text = netlist_at(read_cell(SCHEMATIC / f"{CELL}.spice", CELL), choice["w_n"], choice["w_p"],
                           choice["l_p"])
    load_text = read_cell(SCHEMATIC / f"{LOAD}.spice", LOAD)
    seeds = list(MISMATCH_SEEDS)
    with ProcessPoolExecutor(jobs) as pool:
        flips = list(pool.map(mismatch_run, seeds, [cell_text] * len(seeds), [load_text] * len(seeds),
                              [out / name] * len(seeds)))
    record.update(choice=name if label == "chosen" else None, target=name,
                  mismatch={"section": f"mos_{MISMATCH_CORNER['process']}",
                            "vdd": MISMATCH_CORNER["vdd"], "temp": MISMATCH_CORNER["temp"],
                            "seeds": seeds, "flips": flips})
    (out / "sweep.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{label}: NMOS width {choice['w_n']:g} um, PMOS {choice['w_p']:g}/{choice['l_p']:g} um, "
          f"tt worst arc {choice['delay_tt_ns']:.3f} ns ({arc_text(choice['runs']['tt']['worst'])}), "
          f"energy {choice['energy_tt_fJ']:.1f} fJ, area {choice['area_um2']:.2f} um2"
          + (f", gap {choice['gap_um']:g} um, Metal3 tracks {' '.join(f'{y:g}' for y in choice['tracks'])}"
             if label == "chosen" else ""))
    print(f"mismatch score: {sum(flips)} of {len(flips)} samples of mos_{MISMATCH_CORNER['process']} flip "
          f"at {MISMATCH_CORNER['vdd']:g} V, {MISMATCH_CORNER['temp']:g} C")
    print(f"wrote {out / 'sweep.json'}")


# CONFIRM
def signoff_setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SizingError(f"SIGNOFF_{name} is not set")
    return value


def confirm():
    """The chosen cell after extraction at signoff's corner: worst arc, energy, flip failures."""
    name = signoff_setting("CORNER")
    header = Path(signoff_setting("HEADER"))
    work = Path(signoff_setting("DIR"))
    try:
        vdd = float(signoff_setting("VDD"))
    except ValueError:
        raise SizingError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    if not header.is_file():
        raise SizingError(f"{header}: corner header is missing")
    cell_text = read_cell(signoff_setting("NETLIST"), CELL)
    load_text = read_cell(LOAD_EXTRACTED, LOAD)
    models = [f".include {header.resolve()}"]
    delays = delay_run(work / "delay", name, models, cell_text, load_text, vdd)
    failures = flip_check(work, name, models, cell_text, load_text, vdd, delvto_mm())
    print(f"worst_arc_{name}_ns = {delays['worst']['delay_ns']:.4f}")
    print(f"energy_{name}_fJ = {delays['energy_fJ']:.3f}")
    print(f"flip_failures_{name} = {sum(failures.values())}")
    print(f"worst arc at {name}: {arc_text(delays['worst'])}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    swept = commands.add_parser("sweep", help="the size grid on the schematic netlists")
    swept.add_argument("--jobs", type=int, default=4, help="points at once, one ngspice thread each")
    swept.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    commands.add_parser("confirm", help="signoff's bench on the extracted netlist at one corner")
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            sweep(args.out, args.jobs)
        else:
            confirm()
    except (SizingError, CharacteriseError, measure.MeasureError, OSError, ValueError) as error:
        parser.exit(1, f"{parser.prog}: {error}\n")


if __name__ == "__main__":
    main()
