"""Characterises a cell at one corner from its extracted netlist and writes build/char/CORNER/CELL.json."""

import argparse
import json
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

from oscvsl import measure
from oscvsl.logic import cell_logic, directions
from oscvsl.schematic import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "oscvsl.limits.toml"
CONFIG = ROOT / "signoff" / "oscvsl.toml"

# GRID
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)   # the kit's slew index
LOAD_SHARES = (0.078, 0.13, 0.216, 0.36, 0.6, 1.0)                  # the kit's load index over its largest load
LEAST_LOAD_PF = 0.001
TIE_MAX_CAPACITANCE_PF = 0.3       # the largest load of the default index
LOW, HIGH = 0.2, 0.8
MAX_TRANSITION_NS = SLEWS_NS[-1]   # worst output transition at max_capacitance and the fastest slew
SIZING_LOADS_PF = ((0.002, 0.008), (0.032, 0.128), (0.512, 2.048))   # stages, run until one reaches the limit
SIZING_GUESS = (2.0, 50.0)         # transition guess for the sizing windows: ns, plus ns/pF of load

# TRANSIENT
START_NS = 0.1
MARGIN_NS = 0.2
SETTLE_TRANSITIONS = 3      # worst 20-80 % transitions after the ramp to the end of the window
SETTLED = 0.02              # share of VDD from the rail at the end of an edge's window
STEP_SHARE = 5              # steps at least across the slower of input ramp and output transition
STEP_LIMITS_NS = (0.001, 10.0)
OPTIONS = "klu method=gear reltol=1e-3 trtol=1 chgtol=1e-16"   # local-error control tighter than the default 7
# Reduced-swing outputs are timed within one stated swing a corner: the lowest high level of fa_lscvsl_1 after
# 20 toggles, extracted (low-swing study, `design --netlists extracted` on the tree of cca0097), rounded down.
STATED_SWING_V = {"tt": 0.67, "ss": 0.58}


class CharacteriseError(RuntimeError):
    pass


# CORNERS
def corner(name, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == name:
            return {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                    "temp": float(entry["temp"])}
    raise CharacteriseError(f"{limits}: no corner {name!r}")


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharacteriseError("PDK_ROOT is not set")
    tech = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = tech / "models" / "cornerMOSlv.lib"
    osdi = tech / "osdi" / "psp103.osdi"
    for path in (models, osdi):
        if not path.exists():
            raise CharacteriseError(f"kit file {path} is missing")
    return models, osdi


# NETLIST
def read_netlist(path, cell, ports):
    """The extracted netlist, checked for a subcircuit of the cell with the symbol's ports."""
    path = Path(path)
    if not path.exists():
        raise CharacteriseError(f"{path}: extracted netlist is missing; run `make extract`")
    try:
        found = subckt_ports(str(path), cell)
    except (ValueError, OSError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if found != ports:
        raise CharacteriseError(f"{path}: .subckt {cell} has ports {found}, the symbol {ports}")
    return path


def output_levels(cell, config=CONFIG):
    """Lowest 1 in V of each pin that the sign-off configuration gives `levels`."""
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle).get("cell", [])
    except OSError as error:
        raise CharacteriseError(f"{config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{config}: {error}") from None
    entry = next((entry for entry in cells if entry.get("name") == cell), {})
    found = {}
    for pin, pair in entry.get("levels", {}).items():
        if not isinstance(pair, list) or len(pair) != 2:
            raise CharacteriseError(f"{config}: levels of {cell} give {pin} {pair!r}, not [low, high]")
        if not isinstance(pair[1], (int, float)):
            raise CharacteriseError(f"{config}: levels of {cell} give {pin} a lowest 1 of {pair[1]!r}, not a number")
        found[pin] = float(pair[1])
    return found


@lru_cache(maxsize=None)
def reduced_outputs(cell):
    """Outputs of cell with `levels`, which swing below VDD."""
    logic = cell_logic(cell)
    return frozenset(pin for pin in output_levels(cell) if logic is not None and pin in logic.outputs)


def stated_swing(cell, corner_name):
    """The stated swing in V of cell's reduced-swing outputs at a corner, None for a full-swing cell."""
    if not reduced_outputs(cell):
        return None
    if corner_name not in STATED_SWING_V:
        raise CharacteriseError(f"{cell}: no stated swing at corner {corner_name!r}; known: "
                                f"{', '.join(STATED_SWING_V)}")
    return STATED_SWING_V[corner_name]


def header(corner_, netlist):
    models, _ = kit_paths()
    return [f".lib {models} mos_{corner_['process']}",
            f".include {netlist.resolve()}",
            f".temp {corner_['temp']:g}",
            ".option seed=1",
            f".option {OPTIONS}"]


def spiceinit():
    _, osdi = kit_paths()
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {osdi}", ""])


# NGSPICE
def run_ngspice(folder, deck_lines, expect):
    """Runs one deck in its own folder with one thread; every file in expect must appear."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text("\n".join(deck_lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    missing = [name for name in expect if not (folder / name).exists()]
    if result.returncode != 0 or errors or missing:
        reason = errors[0] if errors else f"exit {result.returncode}" if result.returncode else \
            f"{len(missing)} of {len(expect)} results missing, first {missing[0]}"
        raise CharacteriseError(f"ngspice failed in {folder}: {reason}")
    return folder


def source_lines(logic, vdd, moving=()):
    """Supplies, and a source at 0 V for every input that does not move; alter sets the state."""
    lines = [f"VDD VDD 0 {vdd:g}", "VSS VSS 0 0"]
    lines += [f"V{pin} {pin} 0 0" for pin in logic.inputs if pin not in moving]
    return lines


def instance(logic, ports):
    return [f"XDUT {' '.join(ports)} {logic.name}"]


# GRID AND WINDOWS
def ramp_ns(slew_ns):
    return measure.ramp_time(slew_ns, LOW, HIGH)


def window_ns(slew_ns, transition_ns, delay_ns=0.0):
    return 1.5 * ramp_ns(slew_ns) + delay_ns + SETTLE_TRANSITIONS * transition_ns + MARGIN_NS


def step_ns(slew_ns, transition_ns):
    slower = max(ramp_ns(slew_ns), transition_ns)
    return min(max(slower / STEP_SHARE, STEP_LIMITS_NS[0]), STEP_LIMITS_NS[1])


def loads_pf(max_capacitance_pf):
    loads = [LEAST_LOAD_PF] + [round(max_capacitance_pf * share, 5) for share in LOAD_SHARES]
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise CharacteriseError(f"max_capacitance {max_capacitance_pf} pF gives loads {loads} that do not rise")
    return loads


# TRANSIENT DECK
EDGES = (("rise", True), ("fall", False))


def edge_deck(logic, ports, corner_, netlist, pin, points, title):
    """One deck for one moving input: every side state, slew and load, both edges, all outputs.

    points: (name, side state, slew ns, load pF, transition and delay estimates ns).  Each edge is its own
    transient from the operating point, so that floating inner nodes start where they idle."""
    vdd = corner_["vdd"]
    partner = logic.complements.get(pin)
    moving = [pin] + ([partner] if partner else [])
    lines = [f"* {title}"] + header(corner_, netlist) + source_lines(logic, vdd, moving)
    lines += [f"V{pin} {pin} 0 PULSE(0 {vdd:g} 1n 1n 1n 1n 4n)"]
    if partner:
        lines += [f"V{partner} {partner} 0 PULSE({vdd:g} 0 1n 1n 1n 1n 4n)"]
    lines += instance(logic, ports)
    lines += [f"CL{output} {output} 0 1f" for output in logic.outputs]
    vectors = ["time"] + [f"v({p})" for p in logic.inputs + logic.outputs] + ["i(VDD)"] + [f"i(V{m})" for m in moving]
    lines += [".control", "set filetype=binary"]
    for name, state, slew, load, transition, delay in points:
        ramp = ramp_ns(slew)
        window = window_ns(slew, transition, delay)
        step = step_ns(slew, transition)
        for side in logic.free_inputs:
            if side not in moving:
                lines.append(f"alter V{side} dc = {vdd if state[side] else 0:g}")
                if side in logic.pairs:
                    lines.append(f"alter V{logic.pairs[side]} dc = {0 if state[side] else vdd:g}")
        for output in logic.outputs:
            lines.append(f"alter CL{output} = {load:.6g}p")
        for edge, rising in EDGES:
            low, high = (0, vdd) if rising else (vdd, 0)
            shape = f"{START_NS:g}n {ramp:.6g}n {ramp:.6g}n {2 * window:.6g}n {4 * window:.6g}n"
            lines.append(f"alter @V{pin}[pulse] = [ {low:g} {high:g} {shape} ]")
            if partner:
                lines.append(f"alter @V{partner}[pulse] = [ {high:g} {low:g} {shape} ]")
            lines.append(f"tran {step:.6g}n {START_NS + window:.6g}n 0 {step:.6g}n")
            lines.append(f"write {name}_{edge}.raw {' '.join(vectors)}")
    lines += ["quit", ".endc", ".end"]
    return lines


# MEASUREMENT OF ONE EDGE
def reduced_level(t, v, high, swing, vdd, stop, where):
    """The level of a reduced-swing output at the end of its window, past the upper slew threshold of the stated
    swing when high and within SETTLED of VDD from VSS when low.  A high level still creeps up there, so it is not
    held to settle; whether it reaches the lowest 1 of its `levels` is left to the logic check and the swing bench."""
    end = float(np.interp(stop, t, v))
    if high and end < HIGH * swing:
        raise CharacteriseError(f"{where} ends at {end:.4g} V, below {HIGH:.0%} of the stated swing of {swing:g} V")
    if not high and end > SETTLED * vdd:
        raise CharacteriseError(f"{where} has not settled at the end of the window")
    return end


def measure_edge(raw, logic, pin, state, rising, load, window_s, vdd, swing=None):
    """Delays, transitions, internal energy and input charges of one edge of the moving input.  A reduced-swing
    output is timed within the stated swing: its thresholds are shares of swing, not of VDD."""
    data = measure.read_raw(raw)
    t = data["time"]
    partner = logic.complements.get(pin)
    start = START_NS * 1e-9
    stop = min(start + window_s, t[-1])
    before = dict(state)
    before[pin] = not rising
    after = dict(state)
    after[pin] = rising
    if partner:
        before[partner] = rising
        after[partner] = not rising
    old, new = logic.output_values(before), logic.output_values(after)
    reduced = reduced_outputs(logic.name)
    if reduced and swing is None:
        raise CharacteriseError(f"{logic.name}: reduced-swing outputs {', '.join(sorted(reduced))} and no stated swing")
    outputs = {}
    for output in logic.outputs:
        v = data[f"v({output.lower()})"]
        if output in reduced:
            end = reduced_level(t, v, new[output], swing, vdd, stop, f"{raw}: {output}")
            starts = v[0] >= swing if old[output] else v[0] <= SETTLED * vdd
            top = swing
        else:
            if not measure.settled(v, vdd, new[output], SETTLED):
                raise CharacteriseError(f"{raw}: {output} has not settled at the end of the window")
            starts = abs(v[0] - (vdd if old[output] else 0)) <= SETTLED * vdd
            top, end = vdd, vdd if new[output] else 0.0
        if not starts:
            raise CharacteriseError(f"{raw}: {output} does not start at its level")
        if old[output] == new[output]:
            continue
        outputs[output] = {
            "rising": new[output],
            "level": end,
            "delay": {p: measure.crossing(t, v, top / 2, new[output], start, stop)
                      - measure.crossing(t, data[f"v({p.lower()})"], vdd / 2, after[p], start, stop)
                      for p in [pin] + ([partner] if partner else [])},
            "transition": measure.slew(t, v, top, new[output], start, stop, LOW, HIGH),
        }
    supply = -vdd * measure.integral(t, data["i(vdd)"], start, stop)
    static = -vdd * 0.5 * (np.interp(start, t, data["i(vdd)"]) + np.interp(stop, t, data["i(vdd)"]))
    internal = supply - static * (stop - start)
    internal -= sum(load * 1e-12 * o["level"] * vdd for o in outputs.values() if o["rising"])
    charges = {}
    for p in [pin] + ([partner] if partner else []):
        charges[p] = abs(measure.integral(t, data[f"i(v{p.lower()})"], start, stop))
    return {"outputs": outputs, "internal": internal, "charges": charges}


def measure_run(folder, name, logic, pin, state, slew, load, transition, delay, vdd, swing=None):
    """Both edges of one grid point."""
    window = window_ns(slew, transition, delay) * 1e-9
    return {edge: measure_edge(Path(folder) / f"{name}_{edge}.raw", logic, pin, state, rising, load, window, vdd,
                               swing)
            for edge, rising in EDGES}


# RUNS OF ONE CELL
def side_key(state, sides):
    return "".join("1" if state[pin] else "0" for pin in sides)


def side_keys(logic, pin):
    partner = logic.complements.get(pin)
    sides = [p for p in logic.free_inputs if p not in (pin, partner)]
    return sorted({side_key(state, sides) for state in logic.states() if not state[pin]})


def run_group(logic, ports, corner_, netlist, work, pin, grid, label, side):
    """Runs and measures every point of one moving input in one side state; returns {(state key, i, j): edges}."""
    vdd = corner_["vdd"]
    partner = logic.complements.get(pin)
    sides = [p for p in logic.free_inputs if p not in (pin, partner)]
    states = [s for s in logic.states() if not s[pin] and side_key(s, sides) == side]
    swing = stated_swing(logic.name, corner_["name"])
    if not states:
        raise CharacteriseError(f"{logic.name}: {pin} has no side state {side!r}")
    points = [(f"s{side}_{i}_{j}", state, slew, load, transition, delay)
              for state in states for i, j, slew, load, transition, delay in grid]
    folder = Path(work) / f"{pin}" / f"s{side}"
    deck = edge_deck(logic, ports, corner_, netlist, pin, points, f"{logic.name} {pin} s{side} {label}")
    run_ngspice(folder, deck, [f"{name}_{edge}.raw" for name, *_ in points for edge, _ in EDGES])
    results = {}
    for name, state, slew, load, transition, delay in points:
        _, i, j = name.split("_")
        results[(side_key(state, sides), int(i), int(j))] = measure_run(folder, name, logic, pin, state, slew,
                                                                        load, transition, delay, vdd, swing)
        for edge, _ in EDGES:
            (folder / f"{name}_{edge}.raw").unlink()
    return results


def worst_edges(results):
    """Worst output transition and worst delay in s at each load index."""
    transitions, delays = {}, {}
    for (_, _, j), edges in results.items():
        for edge in edges.values():
            for output in edge["outputs"].values():
                transitions[j] = max(transitions.get(j, 0.0), output["transition"])
                delays[j] = max(delays.get(j, 0.0), *output["delay"].values())
    return transitions, delays


def worst_transitions(logic, ports, corner_, netlist, work, jobs, loads):
    """Worst output transition and worst delay in ns of each moving input at each load, at the fastest slew."""
    grid = [(0, j, SLEWS_NS[0], load, SIZING_GUESS[0] + SIZING_GUESS[1] * load, 0.0)
            for j, load in enumerate(loads)]
    worst = {}
    results = run_pins(logic, ports, corner_, netlist, Path(work) / "sizing", jobs,
                       {pin: grid for pin in logic.free_inputs}, f"sizing {corner_['name']}")
    for pin, found in results.items():
        transitions, delays = worst_edges(found)
        worst[pin] = ([transitions[j] * 1e9 for j in range(len(loads))], [delays[j] * 1e9 for j in range(len(loads))])
    return worst


def run_pins(logic, ports, corner_, netlist, work, jobs, grids, label):
    """Every moving input over its grid, one ngspice process for each input and side state."""
    with ThreadPoolExecutor(jobs) as pool:
        runs = [(pin, pool.submit(run_group, logic, ports, corner_, netlist, work, pin, grid, label, side))
                for pin, grid in grids.items() for side in side_keys(logic, pin)]
        results = {pin: {} for pin in grids}
        for pin, run in runs:
            results[pin].update(run.result())
    return results


def transition_curve(logic, ports, corner_, netlist, work, jobs, stages=SIZING_LOADS_PF):
    """Loads and, for each moving input, the running maximum of its worst transitions and of its worst delays,
    stage by stage until a transition reaches MAX_TRANSITION_NS, so that a weak cell is not run into the
    largest loads."""
    loads, worst, late = [], {}, {}
    for stage in stages:
        loads += list(stage)
        for pin, (transitions, delays) in worst_transitions(logic, ports, corner_, netlist, work, jobs,
                                                            stage).items():
            worst.setdefault(pin, []).extend(transitions)
            late.setdefault(pin, []).extend(delays)
        if max(max(values) for values in worst.values()) >= MAX_TRANSITION_NS:
            break
    return (loads, {pin: np.maximum.accumulate(values).tolist() for pin, values in worst.items()},
            {pin: np.maximum.accumulate(values).tolist() for pin, values in late.items()})


def cell_curve(curves):
    """The worst of the moving inputs' curves, load by load."""
    return np.max(np.array(list(curves.values())), axis=0).tolist()


def transition_at(loads, curve, load_pf):
    return float(np.interp(load_pf, loads, curve))


def max_capacitance(loads, curve):
    """The load in pF, rounded down to 1 fF, at which the worst transition reaches MAX_TRANSITION_NS."""
    if curve[-1] < MAX_TRANSITION_NS:
        raise CharacteriseError(f"worst transition {curve[-1]:.4g} ns at {loads[-1]} pF "
                                f"stays under {MAX_TRANSITION_NS} ns")
    if curve[0] >= MAX_TRANSITION_NS:
        raise CharacteriseError(f"worst transition {curve[0]:.4g} ns at {loads[0]} pF "
                                f"already reaches {MAX_TRANSITION_NS} ns")
    k = next(k for k, value in enumerate(curve) if value >= MAX_TRANSITION_NS)
    share = (MAX_TRANSITION_NS - curve[k - 1]) / (curve[k] - curve[k - 1])
    value = loads[k - 1] + share * (loads[k] - loads[k - 1])
    return float(np.floor(value * 1000 + 1e-9) / 1000)


def slowest(candidates):
    """The candidate with the greatest delay, as (delay, transition, side key)."""
    if not candidates:
        raise CharacteriseError("no side state switches this arc")
    return max(candidates, key=lambda candidate: candidate[0])


def tables(logic, results, slews, loads):
    arcs = []
    for arc in logic.arcs():
        group = arc.pin if arc.pin in logic.free_inputs else logic.complements[arc.pin]
        pin_rise_edge = "rise" if arc.pin == group else "fall"
        pin_fall_edge = "fall" if arc.pin == group else "rise"
        edge_of = {"rise": pin_rise_edge, "fall": pin_fall_edge} if arc.sense == "positive_unate" \
            else {"rise": pin_fall_edge, "fall": pin_rise_edge}
        sides = [p for p in logic.free_inputs if p != group]
        entry = {"pin": arc.pin, "output": arc.output, "sense": arc.sense, "when": arc.when}
        for direction in ("rise", "fall"):
            delay = np.zeros((len(slews), len(loads)))
            transition = np.zeros_like(delay)
            kept = [[None] * len(loads) for _ in slews]
            for i in range(len(slews)):
                for j in range(len(loads)):
                    candidates = []
                    for side in arc.side_states:
                        key = "".join("1" if side[p] else "0" for p in sides)
                        switched = results[group][(key, i, j)][edge_of[direction]]["outputs"].get(arc.output)
                        if switched is None or switched["rising"] != (direction == "rise"):
                            raise CharacteriseError(f"{logic.name}: {arc.pin} to {arc.output} did not "
                                                    f"{direction} in side state {key} at point {i},{j}")
                        candidates.append((switched["delay"][arc.pin], switched["transition"], key))
                    delay[i, j], transition[i, j], kept[i][j] = slowest(candidates)
            entry[f"cell_{direction}"] = (delay * 1e9).tolist()
            entry[f"{direction}_transition"] = (transition * 1e9).tolist()
            entry[f"{direction}_side"] = kept
        arcs.append(entry)
    return arcs


def energies(logic, results, slews, loads):
    """Internal energy per output and related pin in pJ, an event's energy shared among the outputs
    that switch and, for a pair, between its two rails, which always move together."""
    power = {}
    for group, runs in results.items():
        partner = logic.complements.get(group)
        rails = [group] + ([partner] if partner else [])
        for output in logic.outputs:
            for rail in rails:
                sums = {"rise": np.zeros((len(slews), len(loads))), "fall": np.zeros((len(slews), len(loads)))}
                counts = {"rise": np.zeros_like(sums["rise"]), "fall": np.zeros_like(sums["fall"])}
                for (key, i, j), edges in runs.items():
                    for edge in edges.values():
                        switched = edge["outputs"].get(output)
                        if switched is None:
                            continue
                        direction = "rise" if switched["rising"] else "fall"
                        sums[direction][i, j] += edge["internal"] / len(edge["outputs"]) / len(rails)
                        counts[direction][i, j] += 1
                if not counts["rise"].any() and not counts["fall"].any():
                    continue
                if counts["rise"].min() == 0 or counts["fall"].min() == 0:
                    raise CharacteriseError(f"{logic.name}: {output} switches from {rail} at some grid "
                                            f"points and not at others")
                power.setdefault(output, {})[rail] = {
                    f"{direction}_power": (sums[direction] / counts[direction] * 1e12).tolist()
                    for direction in ("rise", "fall")}
    return power


def capacitances(logic, results, vdd):
    pins = {}
    for group, runs in results.items():
        partner = logic.complements.get(group)
        for rail in [group] + ([partner] if partner else []):
            values = {"rise": [], "fall": []}
            for edges in runs.values():
                for edge, data in edges.items():
                    rail_rises = (edge == "rise") == (rail == group)
                    values["rise" if rail_rises else "fall"].append(data["charges"][rail] / vdd * 1e12)
            rise, fall = np.array(values["rise"]), np.array(values["fall"])
            pins[rail] = {"capacitance": float((rise.mean() + fall.mean()) / 2),
                          "rise_capacitance": float(rise.mean()), "fall_capacitance": float(fall.mean()),
                          "rise_capacitance_range": [float(rise.min()), float(rise.max())],
                          "fall_capacitance_range": [float(fall.min()), float(fall.max())]}
    return pins


# LEAKAGE
def leakage(logic, ports, corner_, netlist, work):
    """Power in pW drawn from the supply and the input drivers at every legal input state, in one process."""
    vdd = corner_["vdd"]
    states = logic.states()
    lines = [f"* {logic.name} leakage {corner_['name']}"] + header(corner_, netlist)
    lines += source_lines(logic, vdd) + instance(logic, ports)
    lines += [".control", "set filetype=ascii"]
    for k, state in enumerate(states):
        for pin in logic.inputs:
            lines.append(f"alter V{pin} dc = {vdd if state[pin] else 0:g}")
        lines.append("op")
        currents = " ".join(f"i(V{pin})" for pin in logic.inputs)
        lines.append(f"wrdata state{k}.txt i(VDD) {currents} " + " ".join(f"v({o})" for o in logic.outputs))
    lines += ["quit", ".endc", ".end"]
    folder = run_ngspice(Path(work) / "leakage", lines, [f"state{k}.txt" for k in range(len(states))])
    result = []
    for k, state in enumerate(states):
        path = folder / f"state{k}.txt"
        fields = path.read_text().split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError(f"{path}: cannot read {fields}") from None
        expected_count = 2 * (1 + len(logic.inputs) + len(logic.outputs))
        if len(numbers) != expected_count:
            raise CharacteriseError(f"{path}: expected {expected_count} numbers, found {len(numbers)}")
        values = numbers[1::2]
        supply = values[0] * vdd
        drivers = sum(current * (vdd if state[pin] else 0) for pin, current in zip(logic.inputs, values[1:]))
        levels = values[1 + len(logic.inputs):]
        expected = logic.output_values(state)
        reduced = reduced_outputs(logic.name)
        for output, level in zip(logic.outputs, levels):
            if output in reduced and expected[output]:
                wrong = not stated_swing(logic.name, corner_["name"]) <= level <= vdd * (1 + SETTLED)
            else:
                wrong = abs(level - (vdd if expected[output] else 0)) > SETTLED * vdd
            if wrong:
                raise CharacteriseError(f"{logic.name}: {output} at {level:.3g} V in state {state_text(state, logic)}")
        result.append({"when": state_text(state, logic), "value": -(supply + drivers) * 1e12})
    return result


def state_text(state, logic):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in logic.free_inputs)


# CELL
def area_um2(cell, lef_dir=ROOT / "lef"):
    path = Path(lef_dir) / f"{cell}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text() if path.exists() else "", re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def typical_max_capacitance(path, cell):
    """max_capacitance of the typical corner's results, which every other corner takes."""
    try:
        record = json.loads(Path(path).read_text())
        value = record["max_capacitance"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{path}: no typical max_capacitance ({error}); characterise tt first") from None
    if record.get("cell") != cell or record.get("corner", {}).get("name") != "tt":
        raise CharacteriseError(f"{path}: holds {record.get('cell')} at {record.get('corner')}, not {cell} at tt")
    return float(value)


def characterise(cell, corner_name, extracted=ROOT / "build" / "extracted", work=ROOT / "build" / "char",
                 jobs=1, limits=LIMITS, typical=None):
    corner_ = corner(corner_name, limits)
    logic = cell_logic(cell)
    record = {"cell": cell, "corner": corner_, "area": area_um2(cell)}
    if logic is None:
        return record
    ports = [port for port, _ in directions(cell)]
    netlist = read_netlist(Path(extracted) / f"{cell}.spice", cell, ports)
    work = Path(work) / corner_name / cell

    # a tie cell has no arc: its output level and leakage only, and the widest load of the index
    if not logic.free_inputs:
        record.update({
            "inputs": [], "outputs": logic.outputs, "functions": logic.functions, "slews": list(SLEWS_NS),
            "loads": [LEAST_LOAD_PF], "max_capacitance": TIE_MAX_CAPACITANCE_PF, "pins": {}, "arcs": [],
            "internal_power": {}, "leakage": leakage(logic, ports, corner_, netlist, work),
        })
        return record

    # the typical corner finds max_capacitance; the others only need their windows up to it
    if corner_name == "tt":
        sizing_loads, curves, delays = transition_curve(logic, ports, corner_, netlist, work, jobs)
        largest = max_capacitance(sizing_loads, cell_curve(curves))
    else:
        largest = typical_max_capacitance(typical, cell)
        sizing_loads, curves, delays = transition_curve(logic, ports, corner_, netlist, work, jobs,
                                                [(LEAST_LOAD_PF, largest)])
    loads = loads_pf(largest)

    # each moving input's windows follow its own transitions and delays
    def grid(pin):
        return [(i, j, slew, load, transition_at(sizing_loads, curves[pin], load),
                 transition_at(sizing_loads, delays[pin], load))
                for i, slew in enumerate(SLEWS_NS) for j, load in enumerate(loads)]

    results = run_pins(logic, ports, corner_, netlist, work, jobs, {pin: grid(pin) for pin in logic.free_inputs},
                       corner_name)
    record.update({
        "inputs": logic.inputs, "outputs": logic.outputs, "functions": logic.functions,
        "slews": list(SLEWS_NS), "loads": loads, "max_capacitance": largest,
        "sizing": {"loads": list(sizing_loads), "worst_transition": curves, "worst_delay": delays},
        "pins": capacitances(logic, results, corner_["vdd"]),
        "arcs": tables(logic, results, SLEWS_NS, loads),
        "internal_power": energies(logic, results, SLEWS_NS, loads),
        "leakage": leakage(logic, ports, corner_, netlist, work),
    })
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "char"))
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    args = parser.parse_args(argv)
    try:
        typical = Path(args.out) / "tt" / f"{args.cell}.json"
        record = characterise(args.cell, args.corner, args.extracted, args.work, args.jobs, typical=typical)
    except (CharacteriseError, measure.MeasureError) as error:
        parser.exit(1, f"{parser.prog}: {args.cell} {args.corner}: {error}\n")
    out = Path(args.out) / args.corner / f"{args.cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
