import argparse
import json
import os
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from oscvsl import measure, vth
from oscvsl.cells import fa_lscvsl_1 as layout_cell
from oscvsl.characterise import OPTIONS, ROOT, CharacteriseError, corner, output_levels, run_ngspice
from oscvsl.logic import cell_logic, directions
from oscvsl.schematic import netlist_devices
from oscvsl.sizing import (FLIP_STRETCH, SCHEMATIC, SF_CORNERS, Mos, SizingError, as_instances, delvto_mm,
                           device_line, interval_of, joined_lines, model_lines, mos_devices, read_cell, signoff_setting,
                           spice_number, with_offsets)

CELL = "fa_lscvsl_1"
BASE = "fa_cvsl_1"
DEVICES = 30
OUT = ROOT / "build" / "lowswing"
OUTPUTS = ("S", "S_N", "CO", "CO_N")
OPPOSITE = {"S": "S_N", "S_N": "S", "CO": "CO_N", "CO_N": "CO"}
L_N = 0.13                 # um, series and diode NMOS

# BENCH
TOGGLES = 20
INTERVAL_NS = {"tt": 4.0, "ss": 8.0}
LEAD_NS = 1.0
EDGE_AT_NS = 0.1           # input edge after the start of its interval
INPUT_RAMP_NS = 0.05
RUNNING_STEP_NS = 0.02
HOLD_US = 100.0
HOLD_STEP_NS = 5.0
SUPPLY_RAMP_US = 1.0
WAIT_US = 1.0              # W, from the end of the supply ramp to the measured level
RAMP_STEP_NS = 2.0
SWEEP_STEP = 0.01
PULL_S = 1e-5              # from an output to its logic level in the operating point sweeps
SWITCHED = 0.1             # share of VDD from its rail that still counts as switched
INPUT_TOLERANCE = 1e-3     # V
AGREE = 5e-3               # V, between two runs that must reach the same state
RUNNING_SIDE = {"B": True, "C": False}   # A then sets both S_N and CO, so every toggle switches both pairs
NEXT_SIDE = {"B": True, "C": False}      # the same for the next stages, whose A comes from the DUT
STAGES = {"next": (CELL, ("S", "S_N")), "restore": (BASE, ("CO", "CO_N"))}
PARTS = ("op", "running", "hold", "ramp")

# LOADS
LOAD = "inv_1"
LOADS_PER_OUTPUT = 4
FULL_SWING = ("restore",) + tuple(f"inv_{output}" for output in OUTPUTS)   # groups fed by DUT outputs
GROUPS = ("dut", "next") + FULL_SWING

# STUDY
SERIES_UM = (0.5, 1.0)
DIODE_UM = (0.15, 0.3)
PMOS_UM = ((0.15, 0.25), (0.3, 0.13))
LEAKER_UM = ((0.15, 1.0), (0.15, 4.0))
CORNERS = ("tt", "ss")

# DESIGN
RSHUNT_OHM = 1e12          # on every node for the idle lower bound
SHUNT_TEST_OHM = 1e15      # the only path of the self-test's node
SHUNT_TEST_V = 1.2
SHUNT_TEST_TOLERANCE = 0.01
VTH_SOURCE_STEP = 0.01     # V
PMOS_STEP_V = 0.001
HAND_FACTOR = 2.0          # bench against hand figure, either way

# NETLISTS
NETLISTS = ("schematic", "extracted")
EXTRACTED = ROOT / "build" / "extracted"
FOLDERS = {("design", "schematic"): OUT / "design", ("design", "extracted"): OUT / "design_extracted",
           ("least", "schematic"): OUT / "least", ("least", "extracted"): OUT / "least_extracted"}

# LEAST LEVEL
LEAST_STEPS = 8            # bisection steps from 0 V to VDD
LEAST_RESOLUTION = 5e-3    # V
LEAST_RAMP_NS = 0.5        # supply ramp from 0 V, the inputs with it
SIDE_STATES = ((False, False), (False, True), (True, True), (True, False))   # B and C, in Gray order
THRESHOLD_SIDES = ("true_stronger", "true_weaker")
NOMINAL = "nominal"        # threshold side at ss, where no threshold is moved

# The characteriser's options on ngspice's own sparse solver: with KLU, the operating points of this bench
# fail gmin and source stepping and fall back to a transient.
BENCH_OPTIONS = " ".join(word for word in OPTIONS.split() if word != "klu")
FALLBACK = "Transient op started"


class SwingError(RuntimeError):
    pass


# ARRANGEMENTS
@dataclass(frozen=True)
class Arrangement:
    name: str
    pmos_gates: str        # "inner" or "outputs"
    shared: bool           # one reference node per output pair, held down by a leaker


ARRANGEMENTS = {name: Arrangement(name, gates, shared) for name, (gates, shared) in layout_cell.ARRANGEMENTS.items()}


@dataclass(frozen=True)
class Sizes:
    series: float          # um, L_N long
    diode: float           # um, L_N long
    w_p: float
    l_p: float
    leaker: tuple | None = None   # (w, l) um, shared_leaker only

    def name(self):
        text = f"s{self.series:g}_d{self.diode:g}_p{self.w_p:g}x{self.l_p:g}"
        return text + (f"_k{self.leaker[0]:g}x{self.leaker[1]:g}" if self.leaker else "")


DESIGN = ("reference_outputs", Sizes(0.5, 0.15, 0.3, 0.13))


def arrangement_of(name):
    if name not in ARRANGEMENTS:
        raise SwingError(f"no arrangement {name!r}; known: {', '.join(ARRANGEMENTS)}")
    return ARRANGEMENTS[name]


def inner_node(output):
    return layout_cell.inner(output)


def reference_node(arrangement, output):
    return layout_cell.reference(arrangement.name, output)


def reference_nodes(arrangement):
    return list(dict.fromkeys(reference_node(arrangement, output) for output in OUTPUTS))


# CANDIDATE NETLISTS
def nmos(name, nodes, w, l):
    return Mos(name, list(nodes), "sg13_lv_nmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1", "m": "1"}, -1)


def added_devices(arrangement, sizes):
    """Series NMOS between each pull-up and its output, then the devices that hold the reference nodes."""
    devices = [nmos(f"MMS{k}", (inner_node(output), reference_node(arrangement, output), output, "VSS"),
                    sizes.series, L_N) for k, output in enumerate(OUTPUTS, 1)]
    for k, node in enumerate(reference_nodes(arrangement), 1):
        devices.append(nmos(f"MMD{k}", ("VDD", "VDD", node, "VSS"), sizes.diode, L_N))
        if arrangement.shared:
            devices.append(nmos(f"MML{k}", (node, "VSS", "VSS", "VSS"), *sizes.leaker))
    return devices


def candidate(text, arrangement, sizes):
    """fa_lscvsl_1 in one arrangement, written from the fa_cvsl_1 netlist text."""
    if arrangement.shared != (sizes.leaker is not None):
        raise SwingError(f"arrangement {arrangement.name} {'needs' if arrangement.shared else 'takes no'} "
                         f"leaker size")
    try:
        lines = joined_lines(text)
        devices = mos_devices(lines)
    except SizingError as error:
        raise SwingError(f"{BASE} netlist: {error}") from None
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", BASE]]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".ends"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SwingError(f"{BASE} netlist: {len(starts)} .subckt {BASE} and {len(ends)} .ends lines, expected one "
                         f"of each in that order")
    lines[starts[0]] = lines[starts[0]].replace(BASE, CELL, 1)

    # pull-ups onto the inner nodes
    pmos = [device for device in devices if device.model == "sg13_lv_pmos"]
    drains = sorted(device.nodes[0] for device in pmos)
    if drains != sorted(OUTPUTS):
        raise SwingError(f"{BASE} netlist: PMOS drains {drains}, expected one on each of {', '.join(OUTPUTS)}")
    for device in pmos:
        output = device.nodes[0]
        if device.nodes[1] != OPPOSITE[output] or device.nodes[2:] != ["VDD", "VDD"]:
            raise SwingError(f"{BASE} netlist: PMOS {device.name} is not the cross-coupled pull-up of {output}")
        device.nodes[0] = inner_node(output)
        if arrangement.pmos_gates == "inner":
            device.nodes[1] = inner_node(OPPOSITE[output])
        device.parameters.update(w=f"{sizes.w_p:g}u", l=f"{sizes.l_p:g}u")
        lines[device.index] = device_line(device)

    body = lines[starts[0]:ends[0]] + [device_line(device) for device in added_devices(arrangement, sizes)]
    result = "\n".join(body + [lines[ends[0]]]) + "\n"
    count = len(mos_devices(joined_lines(result)))
    if count != DEVICES:
        raise SwingError(f"{CELL} {arrangement.name} has {count} devices, expected {DEVICES}")
    return result


# DECK
def free_code(logic, state):
    return "".join(str(int(state[pin])) for pin in logic.free_inputs)


def full_state(logic, free):
    state = dict(free)
    for true, complement in logic.pairs.items():
        state[complement] = not state[true]
    return state


def vectors_of(logic):
    """The legal input states of the adder, keyed by the bits of A, B and C."""
    return {free_code(logic, state): state for state in logic.states()}


def expected_outputs(logic, state):
    """Logic level of every output net of the bench at a DUT input state."""
    dut = logic.output_values(state)
    levels = dict(dut)
    for stage, (_, (true, _)) in STAGES.items():
        values = logic.output_values(full_state(logic, dict(NEXT_SIDE, A=dut[true])))
        levels.update({f"{stage}_{output}": values[output] for output in OUTPUTS})
    return levels


def stage_nets(ports, stage):
    """Nets of a next stage: A and A_N from one DUT output pair, the other inputs from side sources."""
    _, (true, complement) = STAGES[stage]
    nets = {}
    for port in ports:
        if port == "A":
            nets[port] = true
        elif port == "A_N":
            nets[port] = complement
        elif port in ("VDD", "VSS"):
            nets[port] = port
        elif port in OUTPUTS:
            nets[port] = f"{stage}_{port}"
        else:
            nets[port] = f"side_{port}"
    return nets


def input_levels(logic, free, vdd, prefix=""):
    """Voltage of each input rail for a state of the free inputs."""
    state = full_state(logic, free)
    return {f"{prefix}{pin}": vdd if state[pin] else 0.0 for pin in logic.inputs}


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def toggle_points(vdd, interval_ns, rising_first):
    """A rail toggled TOGGLES times, one edge at the start of each interval."""
    level = 0.0 if rising_first else vdd
    points = [(0.0, level)]
    for k in range(TOGGLES):
        t = (LEAD_NS + k * interval_ns + EDGE_AT_NS) * 1e-9
        points += [(t, level), (t + INPUT_RAMP_NS * 1e-9, vdd - level)]
        level = vdd - level
    return points


def running_stop_ns(interval_ns):
    return LEAD_NS + TOGGLES * interval_ns


def probe_nets(arrangement, dut=CELL):
    """Nets written to every rawfile."""
    nets = ["A", "A_N", "B", "B_N", "C", "C_N"] + list(OUTPUTS)
    if dut == CELL:
        nets += [f"xdut.{node}" for node in reference_nodes(arrangement)]
    nets += [f"{stage}_{output}" for stage in STAGES for output in OUTPUTS]
    return nets


def internal_nets(text, cell):
    """Nets of a subcircuit's devices that are not its ports, compared without regard to case as SPICE does."""
    lines = joined_lines(text)
    header = next((line.split() for line in lines if line.split()[:2] == [".subckt", cell]), None)
    if header is None:
        raise SwingError(f"no .subckt {cell}")
    try:
        nodes = [node for device in mos_devices(lines) for node in device.nodes]
    except SizingError as error:
        raise SwingError(f"{cell}: {error}") from None
    ports = {port.lower() for port in header[2:]}
    inside = {}
    for node in nodes:
        if node.lower() not in ports:
            inside.setdefault(node.lower(), node)
    return list(inside.values())


def held_nets(cell_text, base_text, dut=CELL, loaded=False):
    """Every net of the bench that no source drives."""
    nets = list(OUTPUTS) + [f"{stage}_{output}" for stage in STAGES for output in OUTPUTS]
    texts = {CELL: (cell_text, CELL), BASE: (base_text, BASE)}
    for stage, cell in [("dut", dut)] + [(stage, cell) for stage, (cell, _) in STAGES.items()]:
        nets += [f"x{stage}.{net}" for net in internal_nets(*texts[cell])]
    if loaded:
        nets += [load_net(output, k) for output in OUTPUTS for k in range(LOADS_PER_OUTPUT)]
    return nets


# LOADS AND SUPPLIES
def supply_net(group):
    return f"VDD_{group}"


def supply_source(group):
    return f"VSUPPLY_{group}"


def load_net(output, k):
    return f"load_{output}_{k}"


def supplied(nets, group):
    """Port nets with VDD moved onto the group's own supply."""
    return {port: supply_net(group) if net == "VDD" else net for port, net in nets.items()}


def load_lines(load_text):
    """LOADS_PER_OUTPUT inverters on every DUT output rail, the inverters of each rail on a supply of their own."""
    ports = [port for port, _ in directions(LOAD)]
    header = next((line.split() for line in joined_lines(load_text) if line.split()[:2] == [".subckt", LOAD]), None)
    if header is None or header[2:] != ports:
        raise SwingError(f"{LOAD} netlist: no .subckt {LOAD} with ports {' '.join(ports)}")
    lines = []
    for output in OUTPUTS:
        for k in range(LOADS_PER_OUTPUT):
            nets = supplied({"A": output, "Y": load_net(output, k), "VDD": "VDD", "VSS": "VSS"}, f"inv_{output}")
            lines.append(f"XLOAD_{output}_{k} {' '.join(nets[port] for port in ports)} {LOAD}")
    return lines


def bench_deck(arrangement, sizes, corner_, cell_text, base_text):
    title = f"* {CELL} swing bench, {arrangement.name} {sizes.name()} at {corner_['name']}"
    return swing_deck(title, arrangement, corner_, cell_text, base_text)


def check_parts(parts):
    unknown = [part for part in parts if part not in PARTS]
    if unknown or ("running" in parts and "op" not in parts) or ("hold" in parts and "running" not in parts):
        raise SwingError(f"bench parts {', '.join(parts)}: the running bench needs the operating points and the "
                         f"hold needs the running bench; known parts {', '.join(PARTS)}")


def swing_deck(title, arrangement, corner_, cell_text, base_text, dut=CELL, load_text=None, parts=PARTS, options=(),
               models=None):
    """The swing bench with dut in the DUT's place.  With load_text, inv_1 loads sit on every DUT output and
    every group of the bench draws from a supply source of its own.  models replaces the corner's model lines."""
    check_parts(parts)
    logic = cell_logic(BASE)
    loaded = load_text is not None
    vdd = corner_["vdd"]
    interval = INTERVAL_NS[corner_["name"]]
    ports = [port for port, _ in directions(BASE)]
    side = input_levels(logic, dict(NEXT_SIDE, A=False), vdd, "side_")
    side = {net: level for net, level in side.items() if net not in ("side_A", "side_A_N")}
    inputs = logic.inputs + list(side)
    first = full_state(logic, dict(RUNNING_SIDE, A=False))
    probes = " ".join(f"v({net})" for net in probe_nets(arrangement, dut))
    if loaded:
        probes += " " + " ".join(f"i({supply_source(group)})" for group in GROUPS)
    held = held_nets(cell_text, base_text, dut, loaded)
    pulled = list(expected_outputs(logic, first))

    lines = [title]
    lines += model_lines(corner_) if models is None else list(models)
    lines += [f".option {BENCH_OPTIONS}"] + [f".option {option}" for option in options]
    lines += as_instances(cell_text).splitlines() + as_instances(base_text).splitlines()
    if loaded:
        lines += as_instances(load_text).splitlines()
    lines += ["VSS VSS 0 0", "VSTEP STEP 0 DC 0", "VVDD VDD_source 0 DC 0 PWL(0 0 1 0)",
              f"BVDD VDD VDD_source V = {vdd:g} * min(V(STEP), 1)"]
    if loaded:
        lines += [f"{supply_source(group)} VDD {supply_net(group)} 0" for group in GROUPS]
    for net in inputs:
        lines += [f"V{net} {net} {net}_share DC 0 PWL(0 0 1 0)", f"E{net} {net}_share 0 VDD 0 0"]
    for net in pulled:
        lines += [f"EPULL_{net} {net}_target 0 VDD 0 0",
                  f"BPULL_{net} 0 {net} I = {PULL_S:g} * max(min(V(STEP), 2 - V(STEP)), 0) * "
                  f"(V({net}_target) - V({net}))"]
    dut_nets = {port: port for port in ports}
    lines.append(f"XDUT {' '.join((supplied(dut_nets, 'dut') if loaded else dut_nets)[port] for port in ports)} {dut}")
    for stage, (cell, _) in STAGES.items():
        nets = supplied(stage_nets(ports, stage), stage) if loaded else stage_nets(ports, stage)
        lines.append(f"X{stage.upper()} {' '.join(nets[port] for port in ports)} {cell}")
    if loaded:
        lines += load_lines(load_text)
    lines += [f".param start{k} = 0" for k in range(len(held))]
    lines.append(".ic " + " ".join(f"v({net})={{start{k}}}" for k, net in enumerate(held)))
    lines += [".control", "set filetype=binary"]

    def set_shares(levels):
        lines.extend(f"alter E{net} gain = {level / vdd:g}" for net, level in levels.items())

    def set_waves(waves):
        lines.extend(f"alter @V{net}[pwl] = [ {pwl(points)} ]" for net, points in waves.items())

    def steady(levels):
        return {net: [(0.0, level), (1.0, level)] for net, level in levels.items()}

    def vector_levels(state):
        return dict(side, **input_levels(logic, {pin: state[pin] for pin in logic.free_inputs}, vdd))

    # Operating point at every vector.  ngspice's own search fails gmin and source stepping on this bench,
    # and so does a plain sweep of the supply where a next stage's latch resolves.  One sweep of STEP from
    # 0 to 2 therefore raises the supply to VDD with every input a share of it and every output pulled
    # towards its logic level, and then takes the pull away.  The running bench's first vector is swept last.
    if "op" in parts:
        for code, state in sorted(vectors_of(logic).items(), key=lambda item: item[1] == first):
            set_shares(vector_levels(state))
            lines += [f"alter EPULL_{net} gain = {int(high)}" for net, high in expected_outputs(logic, state).items()]
            lines += [f"dc VSTEP 0 2 {SWEEP_STEP:g}", f"write op_{code}.raw v(VDD) v(STEP) {probes}"]

    # running bench and hold from every net held at the end of the last sweep, for the same reason
    if "running" in parts:
        lines.append("let last = length(v(VDD)) - 1")
        for k, net in enumerate(held):
            lines += [f"let value = v({net})[last]", f"alterparam start{k} = $&value"]
        lines.append("reset")

        set_shares({net: 0.0 for net in inputs})
        waves = steady(dict({"VDD": vdd}, **vector_levels(first)))
        waves["A"] = toggle_points(vdd, interval, True)
        waves["A_N"] = toggle_points(vdd, interval, False)
        set_waves(waves)
        stop = running_stop_ns(interval)
        lines += [f"tran {RUNNING_STEP_NS:g}n {stop:g}n 0 {RUNNING_STEP_NS:g}n", f"write running.raw time {probes}"]
    if "hold" in parts:
        lines += [f"tran {HOLD_STEP_NS:g}n {stop * 1e-3 + HOLD_US:g}u 0 {HOLD_STEP_NS:g}n",
                  f"write hold.raw time {probes}"]

    # supply ramp at every vector from 0 V, the inputs at full swing from before it
    if "ramp" in parts:
        lines += [f"alterparam start{k} = 0" for k in range(len(held))] + ["reset"]
        set_shares({net: 0.0 for net in inputs})
        for code, state in vectors_of(logic).items():
            set_waves(dict(steady(vector_levels(state)), VDD=[(0.0, 0.0), (SUPPLY_RAMP_US * 1e-6, vdd), (1.0, vdd)]))
            lines += [f"tran {RAMP_STEP_NS:g}n {SUPPLY_RAMP_US + WAIT_US:g}u 0 {RAMP_STEP_NS:g}n",
                      f"write ramp_{code}.raw time {probes}"]
    lines += ["quit", ".endc", ".end"]
    return lines


def rawfiles(logic, parts=PARTS):
    codes = list(vectors_of(logic))
    names = {"op": [f"op_{code}.raw" for code in codes], "running": ["running.raw"], "hold": ["hold.raw"],
             "ramp": [f"ramp_{code}.raw" for code in codes]}
    return [name for part in PARTS if part in parts for name in names[part]]


# MEASUREMENT
def vectors(path, wanted):
    """The vectors of a rawfile, which must hold every wanted one, each finite throughout."""
    try:
        data = measure.read_raw(path)
    except measure.MeasureError as error:
        raise SwingError(str(error)) from None
    missing = [name for name in wanted if name not in data]
    if missing:
        raise SwingError(f"{path}: no vector {', '.join(missing)}")
    broken = [name for name in wanted if not np.isfinite(data[name]).all()]
    if broken:
        raise SwingError(f"{path}: {broken[0]} holds NaN or infinity")
    return data


def read_run(path, arrangement, transient=True, dut=CELL, sources=()):
    """Vectors of one rawfile, which must hold every probed net and the current of every named source."""
    wanted = ["time"] if transient else ["v(vdd)", "v(step)"]
    wanted += [f"v({net.lower()})" for net in probe_nets(arrangement, dut)]
    wanted += [current_key(source) for source in sources]
    return vectors(path, wanted)


def wave(data, net):
    key = f"v({net.lower()})"
    if key not in data:
        raise SwingError(f"no vector {key}")
    return data[key]


def current_key(source):
    return f"i({source.lower()})"


def level_at(data, net, time):
    """Voltage of a net at a time inside the transient, interpolated."""
    t = data["time"]
    if not t[0] <= time <= t[-1] * (1 + 1e-9):
        raise SwingError(f"{time:g} s is outside the transient [{t[0]:g}, {t[-1]:g}] s")
    return float(np.interp(time, t, wave(data, net)))


def nets_at(data, nets, time=None):
    """Every net at a time of a transient, or at the end of a supply sweep when time is None."""
    return {net: float(wave(data, net)[-1]) if time is None else level_at(data, net, time) for net in nets}


def inputs_at(now, logic, state, vdd, where):
    """Fails unless every input rail of the DUT is at its state's level."""
    for net, level in input_levels(logic, {pin: state[pin] for pin in logic.free_inputs}, vdd).items():
        if abs(now[net] - level) > INPUT_TOLERANCE:
            raise SwingError(f"{where}: input {net} at {now[net]:.4g} V, set to {level:g} V")


def agree(found, expected, what, reference):
    """Fails unless every net of found lies within AGREE of expected."""
    apart = {net: abs(found[net] - level) for net, level in expected.items()}
    net = max(apart, key=apart.get)
    if apart[net] > AGREE:
        raise SwingError(f"{what} differs from {reference} by {apart[net] * 1e3:.1f} mV at {net}, more than "
                         f"{AGREE * 1e3:g} mV")


def extremes(values):
    """(name, value) of the lowest and of the highest of named values; the first name wins a tie."""
    if not values:
        raise SwingError("no values to pick the lowest and highest from")
    lowest = min(values.items(), key=lambda item: item[1])
    highest = max(values.items(), key=lambda item: item[1])
    return lowest, highest


def switched(level, high, top, vdd):
    """Whether a level counts as its logic value: a high no more than SWITCHED of VDD below top, a low no
    more than SWITCHED of VDD above VSS."""
    if high:
        return level >= top - SWITCHED * vdd
    return level <= SWITCHED * vdd


def stage_misses(logic, dut, now, vdd, where):
    """Outputs of the next stages that miss their levels, as (where, net, level, expected).

    dut holds the DUT's logic outputs and now the level of every net.  The restoring stage is held to
    VDD, the next low-swing stage to the lowest high level that the DUT shows at the same moment."""
    dut_top = min(now[output] for output, high in dut.items() if high)
    found = []
    for stage, (cell, (true, _)) in STAGES.items():
        state = full_state(logic, dict(NEXT_SIDE, A=dut[true]))
        top = vdd if cell == BASE else dut_top
        for output, high in logic.output_values(state).items():
            net = f"{stage}_{output}"
            if not switched(now[net], high, top, vdd):
                found.append((where, net, now[net], "high" if high else "low"))
    return found


def running_toggles(logic):
    """States of the running bench, from the start (toggle 0) to the last toggle of A."""
    states = [full_state(logic, dict(RUNNING_SIDE, A=bool(k % 2))) for k in range(TOGGLES + 1)]
    for before, after in zip(states, states[1:]):
        old, new = logic.output_values(before), logic.output_values(after)
        still = [output for output in OUTPUTS if old[output] == new[output]]
        if still:
            raise SwingError(f"a toggle of A with {RUNNING_SIDE} leaves {', '.join(still)} unswitched")
    return states


def half_swing_delay(t, v_in, v_out, vdd, top, in_rising, out_rising, start, stop, what):
    """ns from the input's 50 % of VDD to the output's 50 % of its own high level top, the first crossings in
    the window."""
    if top <= SWITCHED * vdd:
        raise SwingError(f"{what}: high level {top:.3g} V, not more than {SWITCHED:.0%} of VDD above VSS")
    try:
        return (measure.crossing(t, v_out, top / 2, out_rising, start, stop)
                - measure.crossing(t, v_in, vdd / 2, in_rising, start, stop)) * 1e9
    except measure.MeasureError as error:
        raise SwingError(f"{what}: {error}") from None


def measure_running(data, logic, arrangement, vdd, interval_ns):
    """High levels after the last two toggles, the worst delay of the DUT to half its own swing, the
    reference nodes' extremes and the next stages' misses at the end of every toggle."""
    nets = probe_nets(arrangement)
    t = data["time"]
    levels, delays, misses = {}, {}, []
    for k, state in enumerate(running_toggles(logic)):
        end = (LEAD_NS + k * interval_ns) * 1e-9
        now = nets_at(data, nets, end)
        values = logic.output_values(state)
        late = [output for output, high in values.items() if not high and now[output] > SWITCHED * vdd]
        if late:
            raise SwingError(f"{late[0]} at {now[late[0]]:.3g} V at the end of toggle {k}, more than "
                             f"{SWITCHED:.0%} of VDD above VSS; the interval of {interval_ns:g} ns is too short")
        misses += stage_misses(logic, values, now, vdd, f"running toggle {k}")
        if k >= TOGGLES - 1:
            levels.update({output: now[output] for output, high in values.items() if high})
        if k:
            start = end - interval_ns * 1e-9
            for output, high in values.items():
                top = now[output] if high else level_at(data, output, start)
                delays[f"toggle {k} to {output}"] = half_swing_delay(
                    t, wave(data, "A"), wave(data, output), vdd, top, bool(state["A"]), high, start, end,
                    f"{output} after toggle {k} of A")
    references = {node: (float(wave(data, f"xdut.{node}").min()), float(wave(data, f"xdut.{node}").max()))
                  for node in reference_nodes(arrangement)}
    _, (worst, delay) = extremes(delays)
    return {"levels": levels, "references": references, "misses": misses, "delay_ns": delay, "delay_at": worst,
            "end": end}


def fallback_check(folder):
    """Fails when ngspice reached an operating point only by its transient fallback, which is no DC solution."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise SwingError(f"{log}: {error.strerror}") from None
    if FALLBACK in text:
        raise SwingError(f"{log}: an operating point was reached only by ngspice's transient fallback")


def operating_point(folder, code, state, arrangement, vdd, dut=CELL, sources=()):
    """Every probed net at the end of one vector's supply sweep, and the current of every named source there."""
    data = read_run(Path(folder) / f"op_{code}.raw", arrangement, False, dut, sources)
    now = nets_at(data, probe_nets(arrangement, dut) + ["VDD", "STEP"])
    if abs(now.pop("VDD") - vdd) > INPUT_TOLERANCE or abs(now.pop("STEP") - 2) > 1e-9:
        raise SwingError(f"operating point {code}: the sweep does not end at {vdd:g} V with the pull taken away")
    inputs_at(now, cell_logic(BASE), state, vdd, f"operating point {code}")
    return now, {source: float(data[current_key(source)][-1]) for source in sources}


def measure_bench(folder, arrangement, vdd, interval_ns):
    """Every figure of one run from its rawfiles."""
    logic = cell_logic(BASE)
    folder = Path(folder)
    fallback_check(folder)
    nets = probe_nets(arrangement)
    refs = reference_nodes(arrangement)
    figures, highs, misses = {}, {}, []
    reference_values = {node: {} for node in refs}

    def state_figures(prefix, state, now):
        values = logic.output_values(state)
        for output in OUTPUTS:
            figures[f"{prefix}_{output}"] = now[output]
            if values[output]:
                highs[f"{prefix}_{output}"] = now[output]
        for node in refs:
            figures[f"{prefix}_{node}"] = reference_values[node][prefix] = now[f"xdut.{node}"]
        misses.extend(stage_misses(logic, values, now, vdd, prefix))

    # operating points
    operating = {}
    for code, state in vectors_of(logic).items():
        now, _ = operating_point(folder, code, state, arrangement, vdd)
        state_figures(f"dc_{code}", state, now)
        operating[code] = now

    # running bench, from the operating point of its first state
    data = read_run(folder / "running.raw", arrangement)
    first = running_toggles(logic)[0]
    agree(nets_at(data, nets, LEAD_NS * 1e-9), operating[free_code(logic, first)],
          "the running bench before its first toggle", "the operating point")
    running = measure_running(data, logic, arrangement, vdd, interval_ns)
    for output, level in running["levels"].items():
        figures[f"running_{output}"] = highs[f"running_{output}"] = level
    for node, (low, high) in running["references"].items():
        figures[f"running_{node}_min"] = reference_values[node]["running_min"] = low
        figures[f"running_{node}_max"] = reference_values[node]["running_max"] = high
    figures["running_delay_worst_ns"] = running["delay_ns"]
    misses += running["misses"]

    # hold after it, whose coarse steps must follow the running bench to its end
    hold = read_run(folder / "hold.raw", arrangement)
    agree(nets_at(hold, nets, running["end"]), nets_at(data, nets, running["end"]), "the hold",
          "the running bench at its end")
    state_figures("hold", running_toggles(logic)[-1], nets_at(hold, nets, running["end"] + HOLD_US * 1e-6))

    # after the supply ramp
    for code, state in vectors_of(logic).items():
        now = nets_at(read_run(folder / f"ramp_{code}.raw", arrangement), nets, (SUPPLY_RAMP_US + WAIT_US) * 1e-6)
        inputs_at(now, logic, state, vdd, f"after the supply ramp at {code}")
        state_figures(f"ramp_{code}", state, now)

    # over all states, and apart over the states in use and after the ramp
    (low_at, low), (high_at, high) = extremes(highs)
    figures.update(high_min=low, high_max=high)
    (_, figures["in_use_high_min"]), (in_use_at, figures["in_use_high_max"]) = extremes(
        {name: level for name, level in highs.items() if not name.startswith("ramp_")})
    (ramp_at, figures["ramp_high_min"]), (_, figures["ramp_high_max"]) = extremes(
        {name: level for name, level in highs.items() if name.startswith("ramp_")})
    _, (reference_at, highest) = extremes({f"{where}_{node}": level for node, values in reference_values.items()
                                           for where, level in values.items() if where.startswith("ramp_")})
    figures.update(ramp_reference_max=highest, ramp_reference_headroom=vdd - highest)
    for node, values in reference_values.items():
        (_, figures[f"{node}_min"]), (_, figures[f"{node}_max"]) = extremes(values)
    for stage in STAGES:
        figures[f"{stage}_misses"] = sum(1 for where, net, _, _ in misses
                                         if net.startswith(f"{stage}_") and not where.startswith("ramp_"))
        figures[f"ramp_{stage}_misses"] = sum(1 for where, net, _, _ in misses
                                              if net.startswith(f"{stage}_") and where.startswith("ramp_"))
    return {"figures": figures, "highs": highs, "high_min_at": low_at, "high_max_at": high_at,
            "in_use_high_max_at": in_use_at, "ramp_high_min_at": ramp_at, "ramp_reference_max_at": reference_at,
            "delay_at": running["delay_at"], "misses": misses}


def beside_vth(highs, vdd, vthn):
    """Lines that print each high level beside VDD - VTHn and VDD - 2 VTHn, for VTHn from the vth bench."""
    if not 0 < vthn < vdd:
        raise SwingError(f"VTHn of {vthn!r} V is not between 0 and VDD")
    lines = [f"vdd_minus_vthn = {vdd - vthn:.4f}", f"vdd_minus_2vthn = {vdd - 2 * vthn:.4f}"]
    lines += [f"{name}_over_vdd_minus_vthn = {level - (vdd - vthn):.4f}" for name, level in highs.items()]
    return lines


def figure_lines(result, vdd, vthn=None):
    lines = [f"vdd = {vdd:g}"]
    lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in result["figures"].items()]
    if vthn is not None:
        lines += beside_vth(result["highs"], vdd, vthn)
    return lines


# LOADS, LEAKAGE AND ENERGY
def window_integral(t, values, start, stop):
    """Integral of a sampled wave from start to stop, its ends interpolated."""
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise SwingError(f"window {start:g} to {stop:g} s is outside the transient [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    samples = np.concatenate([[np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]])
    return float(np.trapezoid(samples, times))


def operating_loads(folder, arrangement, dut, vdd):
    """Probed nets, DUT output levels and the current of every supply group at each vector's operating point."""
    folder = Path(folder)
    fallback_check(folder)
    sources = {supply_source(group): group for group in GROUPS}
    nets, currents, levels = {}, {}, {}
    for code, state in vectors_of(cell_logic(BASE)).items():
        now, amps = operating_point(folder, code, state, arrangement, vdd, dut, sources)
        nets[code] = now
        currents[code] = {group: amps[source] for source, group in sources.items()}
        levels[code] = {output: now[output] for output in OUTPUTS}
    return {"nets": nets, "currents": currents, "levels": levels}


def measure_loads(folder, arrangement, dut, vdd, interval_ns):
    """Supply current of every group at each vector's operating point and at the end of the running bench,
    the DUT's levels there, and the energy that the DUT draws from its own supply in each toggle."""
    logic = cell_logic(BASE)
    folder = Path(folder)
    sources = {supply_source(group): group for group in GROUPS}
    operating = operating_loads(folder, arrangement, dut, vdd)

    # running bench, one window per toggle
    data = read_run(folder / "running.raw", arrangement, True, dut, sources)
    states = running_toggles(logic)
    agree(nets_at(data, probe_nets(arrangement, dut), LEAD_NS * 1e-9), operating["nets"][free_code(logic, states[0])],
          "the running bench before its first toggle", "the operating point")
    t = data["time"]
    power = vdd * data[current_key(supply_source("dut"))]
    energies = []
    for k, state in enumerate(states):
        end = (LEAD_NS + k * interval_ns) * 1e-9
        now = nets_at(data, OUTPUTS, end)
        values = logic.output_values(state)
        late = [output for output, high in values.items() if not high and now[output] > SWITCHED * vdd]
        if late:
            raise SwingError(f"{dut}: {late[0]} at {now[late[0]]:.3g} V at the end of toggle {k}, more than "
                             f"{SWITCHED:.0%} of VDD above VSS")
        if k:
            energies.append(window_integral(t, power, end - interval_ns * 1e-9, end))
    at_end = {group: float(np.interp(end, t, data[current_key(source)])) for source, group in sources.items()}
    return {"operating": operating["currents"], "levels": operating["levels"], "running_end": at_end,
            "end_levels": nets_at(data, OUTPUTS, end), "energies": energies}


def worst_vector(values):
    """(name, value) of the largest of named values; the first name wins a tie."""
    _, highest = extremes(values)
    return highest


def load_lines_of(result):
    """Static current of every full-swing group fed by a DUT output, per vector and at the end of the running
    bench, and the worst of the vectors."""
    lines = []
    worst = {}
    for code, amps in result["operating"].items():
        for group in FULL_SWING:
            lines.append(f"load_{code}_{group}_A = {amps[group]:.4g}")
            worst[f"{code}_{group}"] = amps[group]
    lines += [f"load_running_end_{group}_A = {result['running_end'][group]:.4g}" for group in FULL_SWING]
    name, value = worst_vector(worst)
    return lines + [f"load_worst = {name}", f"load_worst_A = {value:.4g}"]


def leakage_and_energy(result):
    """DUT supply current per vector at its operating point, the worst vector and the mean energy per toggle."""
    # The operating point is the idle state. After activity the high level sits higher, at VDD at the end of
    # the running bench.
    leakage = {code: amps["dut"] for code, amps in result["operating"].items()}
    nonpositive = [code for code, amps in leakage.items() if not amps > 0]
    if nonpositive:
        raise SwingError(f"supply current {leakage[nonpositive[0]]:.4g} A at vector {nonpositive[0]}, expected "
                         f"a positive leakage")
    if not result["energies"] or not all(energy > 0 for energy in result["energies"]):
        raise SwingError(f"energies per toggle {result['energies']}, expected {TOGGLES} positive values")
    return leakage, worst_vector(leakage), float(np.mean(result["energies"]))


def comparison_lines(cells):
    """Leakage per vector and energy per toggle of each cell, and the ratio of the first cell to the second."""
    figures = {cell: leakage_and_energy(result) for cell, result in cells.items()}
    lines = []
    for cell, (leakage, (worst, amps), energy) in figures.items():
        lines += [f"leakage_{cell}_{code}_A = {value:.4g}" for code, value in leakage.items()]
        lines += [f"leakage_{cell}_worst = {worst}", f"leakage_{cell}_worst_A = {amps:.4g}",
                  f"energy_{cell}_per_toggle_J = {energy:.4g}"]
    (first, (leakage, (_, worst), energy)), (second, (base_leakage, (_, base_worst), base_energy)) = figures.items()
    lines += [f"leakage_ratio_{code} = {leakage[code] / base_leakage[code]:.3f}" for code in leakage]
    lines += [f"leakage_worst_ratio = {worst / base_worst:.3f}", f"energy_ratio = {energy / base_energy:.3f}"]
    return lines


# SUBTHRESHOLD HAND FIGURE
def pmos_size(text):
    """W and L in um of the one PMOS of a netlist."""
    try:
        devices = [device for device in mos_devices(joined_lines(text)) if device.model == "sg13_lv_pmos"]
        if len(devices) != 1:
            raise SwingError(f"{LOAD} netlist has {len(devices)} PMOS, expected one")
        return tuple(spice_number(devices[0].parameters[key]) * 1e6 for key in ("w", "l"))
    except SizingError as error:
        raise SwingError(f"{LOAD} netlist: {error}") from None


def pmos_deck(corner_, width, length):
    """|VGS| of the load's PMOS from 0 to VDD / 2, source and bulk at VDD and drain at VSS as in an inverter
    whose output is low."""
    vdd = corner_["vdd"]
    lines = [f"* {LOAD} PMOS {width:g}/{length:g} um below threshold at {corner_['name']}"]
    lines += model_lines(corner_) + [f".option {BENCH_OPTIONS}"]
    lines += [f"VS s 0 {vdd:g}", "VSG s g 0", "VD d 0 0",
              f"XP d g s s sg13_lv_pmos w={width:g}u l={length:g}u ng=1 m=1",
              ".control", "set filetype=binary", f"dc VSG 0 {vdd / 2:g} {PMOS_STEP_V:g}",
              "write pmos.raw v(s) v(g) v(d) i(VD)", "quit", ".endc", ".end"]
    return lines


def read_pmos(path, vdd):
    """|VGS| and drain current of the PMOS sweep, checked against the deck's bias."""
    data = vectors(path, ("v(s)", "v(g)", "v(d)", "i(vd)"))
    vsg = data["v(s)"] - data["v(g)"]
    points = round(vdd / 2 / PMOS_STEP_V) + 1
    if len(vsg) != points or abs(vsg[0]) > 1e-9 or abs(vsg[-1] - vdd / 2) > 1e-9:
        raise SwingError(f"{path}: |VGS| from {vsg[0]:g} to {vsg[-1]:g} V in {len(vsg)} points, expected 0 to "
                         f"{vdd / 2:g} V in {points}")
    if np.abs(data["v(s)"] - vdd).max() > 1e-9 or np.abs(data["v(d)"]).max() > 1e-9:
        raise SwingError(f"{path}: source not at {vdd:g} V or drain not at VSS")
    return vsg, data["i(vd)"]


def subthreshold(vsg, current):
    """Current at |VGS| = 0 and the subthreshold slope in V per decade, the steepest of the sweep."""
    if not (current > 0).all():
        raise SwingError(f"drain current {current.min():.4g} A, expected positive throughout")
    if not (np.diff(vsg) > 0).all():
        raise SwingError("|VGS| does not rise throughout the sweep")
    decades = np.gradient(np.log10(current), vsg)
    k = int(np.argmax(decades))
    if k in (0, len(vsg) - 1) or decades[k] <= 0:
        raise SwingError(f"steepest slope at |VGS| {vsg[k]:g} V, at an end of the sweep")
    return float(current[0]), float(1 / decades[k])


def hand_figure(numbers):
    """Current of one PMOS with |VGS| = VDD - level, from its current at |VGS| = 0 and its slope."""
    return numbers["i0"] * 10 ** ((numbers["vdd"] - numbers["level"]) / numbers["slope"])


def hand_numbers(currents, levels, sweep, vdd):
    """The inverter load that draws the most at an operating point, per inverter, with the figures of its
    hand calculation.  currents and levels hold each vector's supply groups and DUT outputs."""
    logic = cell_logic(BASE)
    loads = {(code, output): amps[f"inv_{output}"] for code, amps in currents.items() for output in OUTPUTS}
    (code, output), amps = worst_vector(loads)
    if not logic.output_values(vectors_of(logic)[code])[output]:
        raise SwingError(f"the loads on {output} draw most at vector {code}, where {output} is low")
    i0, slope = sweep
    return {"vector": code, "output": output, "vdd": vdd, "level": levels[code][output], "i0": i0, "slope": slope,
            "bench": amps / LOADS_PER_OUTPUT}


def hand_check(numbers):
    """Fails unless the bench figure and the hand figure lie within HAND_FACTOR of each other."""
    bench, hand = numbers["bench"], hand_figure(numbers)
    if not (bench > 0 and hand > 0):
        raise SwingError(f"bench figure {bench:.4g} A and hand figure {hand:.4g} A, expected both positive")
    if max(bench / hand, hand / bench) > HAND_FACTOR:
        raise SwingError(f"inv_1 PMOS at vector {numbers['vector']} on {numbers['output']}: bench {bench:.4g} A, "
                         f"hand {hand:.4g} A, more than a factor of {HAND_FACTOR:g} apart")
    return bench / hand


def hand_lines(numbers):
    ratio = numbers["bench"] / hand_figure(numbers)
    return [f"hand_vector = {numbers['vector']}", f"hand_output = {numbers['output']}",
            f"hand_level_V = {numbers['level']:.4f}", f"hand_i0_A = {numbers['i0']:.4g}",
            f"hand_slope_V_per_decade = {numbers['slope']:.4f}", f"hand_per_inverter_A = {hand_figure(numbers):.4g}",
            f"bench_per_inverter_A = {numbers['bench']:.4g}", f"bench_over_hand = {ratio:.3f}"]


# IDLE RANGE
def series_gate(text, output):
    """The gate net of the series NMOS between an output and its inner node."""
    try:
        devices = mos_devices(joined_lines(text))
    except SizingError as error:
        raise SwingError(f"{CELL}: {error}") from None
    ends = {output.lower(), inner_node(output).lower()}
    gates = [device.nodes[1] for device in devices if {device.nodes[0].lower(), device.nodes[2].lower()} == ends]
    if len(gates) != 1:
        raise SwingError(f"{CELL}: {len(gates)} devices between {output} and {inner_node(output)}, expected one")
    return gates[0]


def aliased_references(cell_text, arrangement):
    """The cell with each reference node that is not its series device's gate net joined to that net by a source
    of 0 V, so that the bench reads a reference merged into another net, VDD under a short, as that net."""
    lines = cell_text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.split() in ([".ends"], [".ends", CELL])]
    if len(ends) != 1:
        raise SwingError(f"{CELL}: {len(ends)} .ends lines, expected one")
    aliases = []
    for output in OUTPUTS:
        node, gate = reference_node(arrangement, output), series_gate(cell_text, output)
        if gate.lower() != node.lower() and node not in [alias.split()[1] for alias in aliases]:
            aliases.append(f"VALIAS_{node} {node} {gate} 0")
    return "\n".join(lines[:ends[0]] + aliases + lines[ends[0]:]) + "\n"


def forced_references(cell_text, arrangement):
    """The cell with every reference node tied to VDD by a source of 0 V."""
    lines = cell_text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.split() in ([".ends"], [".ends", CELL])]
    if len(ends) != 1:
        raise SwingError(f"{CELL}: {len(ends)} .ends lines, expected one")
    end = ends[0]
    forced = [f"VFORCE_{node} {node} VDD 0" for node in reference_nodes(arrangement)]
    return "\n".join(lines[:end] + forced + lines[end:]) + "\n"


def measure_idle(folder, arrangement, vdd, bound):
    """High levels and reference nodes at every vector's operating point; with the references forced, each
    must sit at VDD."""
    logic = cell_logic(BASE)
    folder = Path(folder)
    fallback_check(folder)
    highs, references = {}, {}
    for code, state in vectors_of(logic).items():
        now, _ = operating_point(folder, code, state, arrangement, vdd)
        highs[code] = {output: now[output] for output, high in logic.output_values(state).items() if high}
        references[code] = {node: now[f"xdut.{node}"] for node in reference_nodes(arrangement)}
        off = [node for node, level in references[code].items() if abs(level - vdd) > INPUT_TOLERANCE]
        if bound == "upper" and off:
            raise SwingError(f"{folder}: {off[0]} at {references[code][off[0]]:.4g} V at vector {code}, forced "
                             f"to {vdd:g} V")
    return {"highs": highs, "references": references}


def idle_lines(lower, upper):
    """Every high level's idle range, lower bound from the shunt and upper bound from the forced reference."""
    lines, least, most = [], {}, {}
    for code, levels in lower["highs"].items():
        for output, low in levels.items():
            high = upper["highs"][code][output]
            if low > high:
                raise SwingError(f"idle {output} at vector {code}: lower bound {low:.4f} V above upper bound "
                                 f"{high:.4f} V")
            lines += [f"idle_{code}_{output}_lower = {low:.4f}", f"idle_{code}_{output}_upper = {high:.4f}"]
            least[f"{code}_{output}"], most[f"{code}_{output}"] = low, high
        lines += [f"idle_{code}_{node}_lower = {level:.4f}" for node, level in lower["references"][code].items()]
    (least_at, least_level), _ = extremes(least)
    _, (most_at, most_level) = extremes(most)
    return lines + [f"idle_high_lower = {least_level:.4f}", f"idle_high_lower_at = {least_at}",
                    f"idle_high_upper = {most_level:.4f}", f"idle_high_upper_at = {most_at}"]


def shunt_test_deck(shunt):
    """A node whose only path is SHUNT_TEST_OHM to a source."""
    lines = [f"* rshunt self-test, {'with' if shunt else 'without'} the shunt", f".option {BENCH_OPTIONS}"]
    lines += [f".option rshunt={RSHUNT_OHM:g}"] if shunt else []
    lines += ["VIN in 0 DC 0", f"RFLOAT in float {SHUNT_TEST_OHM:g}", "CFLOAT float 0 1f",
              ".control", "set filetype=binary", f"dc VIN 0 {SHUNT_TEST_V:g} {SHUNT_TEST_V / 10:g}",
              "write shunt.raw v(in) v(float)", "quit", ".endc", ".end"]
    return lines


def read_shunt(path):
    """Levels of the source and of the node at the end of the self-test's sweep."""
    data = vectors(path, ("v(in)", "v(float)"))
    source, node = float(data["v(in)"][-1]), float(data["v(float)"][-1])
    if not (np.isfinite(source) and np.isfinite(node)) or abs(source - SHUNT_TEST_V) > INPUT_TOLERANCE:
        raise SwingError(f"{path}: source at {source:g} V, set to {SHUNT_TEST_V:g} V")
    return node


def shunt_check(plain, shunted):
    """Fails unless the node sits at the source without the shunt and at the divided level with it."""
    expected = {"without the shunt": (plain, SHUNT_TEST_V),
                "with the shunt": (shunted, SHUNT_TEST_V * RSHUNT_OHM / (RSHUNT_OHM + SHUNT_TEST_OHM))}
    for what, (found, level) in expected.items():
        if abs(found - level) > SHUNT_TEST_TOLERANCE * level:
            raise SwingError(f"rshunt self-test: node at {found:.4g} V {what}, expected {level:.4g} V within "
                             f"{SHUNT_TEST_TOLERANCE:.0%}")
    return [f"shunt_test_without_V = {plain:.4g}", f"shunt_test_with_V = {shunted:.4g}",
            f"shunt_test_expected_V = {expected['with the shunt'][1]:.4g}"]


# SERIES DEVICE THRESHOLD
def vth_device(width, length):
    """Name of the vth bench's device of this size."""
    found = [name for name, size in vth.DEVICES.items() if size == (width, length)]
    if not found:
        raise SwingError(f"oscvsl.vth has no device of {width:g}/{length:g} um")
    return found[0]


def vth_source(level):
    """A source voltage at 10 mV resolution."""
    return round(round(level / VTH_SOURCE_STEP) * VTH_SOURCE_STEP, 6)


# RUNS
def bench(arrangement, sizes, corner_name, out=OUT, netlists="schematic"):
    """One run of the swing bench in its own folder; its figures, also written to figures.txt.  Only the
    design has extracted netlists."""
    corner_ = corner(corner_name)
    if corner_name not in INTERVAL_NS:
        raise SwingError(f"no interval for corner {corner_name!r}; known: {', '.join(INTERVAL_NS)}")
    if netlists == "schematic":
        base_text = schematic_text(BASE)
        cell_text = candidate(base_text, arrangement, sizes)
    elif (arrangement, sizes) == design():
        base_text, cell_text = design_texts(netlists)
    else:
        raise SwingError(f"{arrangement.name} {sizes.name()} is not the design, so it has no {netlists} netlist")
    folder = Path(out) / arrangement.name / sizes.name() / corner_name
    lines = bench_deck(arrangement, sizes, corner_, cell_text, base_text)
    run_ngspice(folder, lines, rawfiles(cell_logic(BASE)))
    result = measure_bench(folder, arrangement, corner_["vdd"], INTERVAL_NS[corner_name])
    (folder / "figures.txt").write_text("\n".join(figure_lines(result, corner_["vdd"])) + "\n")
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def study_points():
    points = []
    for name, arrangement in ARRANGEMENTS.items():
        leakers = LEAKER_UM if arrangement.shared else (None,)
        for series in SERIES_UM:
            for diode in DIODE_UM:
                for w_p, l_p in PMOS_UM:
                    for leaker in leakers:
                        for corner_name in CORNERS:
                            points.append((name, Sizes(series, diode, w_p, l_p, leaker), corner_name))
    return points


def study_point(name, sizes, corner_name, out):
    """A run's figures, or why it has none."""
    try:
        result = bench(arrangement_of(name), sizes, corner_name, out)
    except (SwingError, SizingError, CharacteriseError, measure.MeasureError, OSError) as error:
        return {"error": str(error)}
    return result


def table(rows):
    lines = ["| arrangement | series um | diode um | PMOS um | leaker um | corner | highest high V | lowest high V "
             "| reference nodes V | next stages switch | worst delay to half swing ns |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, sizes, corner_name, result in rows:
        leaker = f"{sizes.leaker[0]:g}/{sizes.leaker[1]:g}" if sizes.leaker else "-"
        head = (f"| {name} | {sizes.series:g} | {sizes.diode:g} | {sizes.w_p:g}/{sizes.l_p:g} | {leaker} "
                f"| {corner_name} ")
        if "error" in result:
            lines.append(head + "| failed, see below | | | | |")
            continue
        figures = result["figures"]
        refs = [value for key, value in figures.items() if key.startswith("ref_")]
        misses = {stage: figures[f"{stage}_misses"] for stage in STAGES}
        switches = "yes" if not any(misses.values()) else \
            "no (" + ", ".join(f"{stage} {count}" for stage, count in misses.items() if count) + " misses)"
        lines.append(head + f"| {figures['high_max']:.3f} ({result['high_max_at']}) "
                     f"| {figures['high_min']:.3f} ({result['high_min_at']}) | {min(refs):.3f} to {max(refs):.3f} "
                     f"| {switches} | {figures['running_delay_worst_ns']:.3f} |")
    return lines


def study(out, jobs):
    out = Path(out)
    points = study_points()
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(study_point, *zip(*points), [out] * len(points)))
    rows = [point + (result,) for point, result in zip(points, results)]
    failures = [(name, sizes, corner_name, result["error"]) for name, sizes, corner_name, result in rows
                if "error" in result]
    lines = ["Written by `python -m oscvsl.lowswing study` from the schematic netlists.", ""]
    lines += table(rows)
    if failures:
        lines += ["", "Failed runs:", ""]
        lines += [f"- {name} {sizes.name()} {corner_name}: {error}" for name, sizes, corner_name, error in failures]
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.md").write_text("\n".join(lines) + "\n")
    (out / "study.json").write_text(json.dumps([{"arrangement": name, "sizes": asdict(sizes), "corner": corner_name,
                                                 "result": result} for name, sizes, corner_name, result in rows],
                                               indent=1) + "\n")
    print("\n".join(lines))
    return len(failures)


# DESIGN RUNS
def design():
    name, sizes = DESIGN
    return arrangement_of(name), sizes


def schematic_text(cell):
    try:
        return read_cell(SCHEMATIC / f"{cell}.spice", cell)
    except SizingError as error:
        raise SwingError(str(error)) from None


def extracted_text(cell):
    """A cell's extracted netlist, which must hold a subcircuit with the symbol's ports whose every line reads."""
    path = EXTRACTED / f"{cell}.spice"
    try:
        text = read_cell(path, cell)
        netlist_devices(path, cell, parasitics=True)
    except (SizingError, CharacteriseError, ValueError) as error:
        raise SwingError(f"extracted {cell}: {error}") from None
    except OSError as error:
        raise SwingError(f"extracted {cell}: {path}: {error.strerror}") from None
    return text


def device_key(device):
    """Model, sizes and nets of a MOS, drain and source in either order and nets in lower case."""
    try:
        sizes = tuple(round(spice_number(device.parameters.get(key, "1")) * scale, 6)
                      for key, scale in (("w", 1e6), ("l", 1e6), ("m", 1), ("ng", 1)))
    except SizingError as error:
        raise SwingError(f"{device.name}: {error}") from None
    drain, gate, source, bulk = (node.lower() for node in device.nodes)
    return device.model, sizes, gate, tuple(sorted((drain, source))), bulk


def key_text(key):
    model, (w, l, m, ng), gate, ends, bulk = key
    return f"{model} {w:g}/{l:g} um m={m:g} ng={ng:g}, gate {gate}, between {' and '.join(ends)}, bulk {bulk}"


def check_devices(found_text, expected_text):
    """Fails unless the extracted design holds exactly the devices of the written one, whatever their names."""
    try:
        found = Counter(device_key(device) for device in mos_devices(joined_lines(found_text)))
        expected = Counter(device_key(device) for device in mos_devices(joined_lines(expected_text)))
    except (SizingError, SwingError) as error:
        raise SwingError(f"extracted {CELL}: {error}") from None
    extra, missing = found - expected, expected - found
    if extra or missing or found.total() != DEVICES:
        problems = [f"{found.total()} devices, the design {expected.total()}"]
        problems += [f"{count} x {key_text(key)} not in the design" for key, count in list(extra.items())[:3]]
        problems += [f"{count} x {key_text(key)} missing" for key, count in list(missing.items())[:3]]
        raise SwingError(f"extracted {CELL} differs from the design: {'; '.join(problems)}")


def written_design():
    arrangement, sizes = design()
    return candidate(schematic_text(BASE), arrangement, sizes)


def netlist_texts(netlists, cells=(BASE, CELL, LOAD)):
    """Netlist of each cell by name: the schematic's, with the design written from fa_cvsl_1, or the extracted
    one, where fa_lscvsl_1 must hold the written design's devices."""
    if netlists == "schematic":
        return {cell: written_design() if cell == CELL else schematic_text(cell) for cell in cells}
    if netlists != "extracted":
        raise SwingError(f"no netlists {netlists!r}; known: {', '.join(NETLISTS)}")
    texts = {cell: extracted_text(cell) for cell in cells}
    if CELL in texts:
        check_devices(texts[CELL], written_design())
    return texts


def design_texts(netlists="schematic"):
    """The fa_cvsl_1 netlist and the design's."""
    texts = netlist_texts(netlists, (BASE, CELL))
    return texts[BASE], texts[CELL]


def known_corner(corner_name):
    if corner_name not in INTERVAL_NS:
        raise SwingError(f"no interval for corner {corner_name!r}; known: {', '.join(INTERVAL_NS)}")
    return corner(corner_name)


def load_bench(dut, corner_name, out, netlists="schematic"):
    """Operating points and running bench with dut in the DUT's place, inv_1 loads and every group on a
    supply of its own."""
    corner_ = known_corner(corner_name)
    arrangement, sizes = design()
    texts = netlist_texts(netlists)
    parts = ("op", "running")
    title = f"* {dut} load bench beside {CELL} {arrangement.name} {sizes.name()} at {corner_name}"
    folder = Path(out) / "loads" / dut / corner_name
    lines = swing_deck(title, arrangement, corner_, texts[CELL], texts[BASE], dut, texts[LOAD], parts)
    run_ngspice(folder, lines, rawfiles(cell_logic(BASE), parts))
    result = measure_loads(folder, arrangement, dut, corner_["vdd"], INTERVAL_NS[corner_name])
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def idle_bench(bound, corner_name, out, netlists="schematic"):
    """Operating points with every reference forced to VDD (upper) or with a shunt on every node (lower)."""
    corner_ = known_corner(corner_name)
    arrangement, sizes = design()
    base_text, cell_text = design_texts(netlists)
    if bound == "upper":
        cell_text, options = forced_references(cell_text, arrangement), ()
    elif bound == "lower":
        options = (f"rshunt={RSHUNT_OHM:g}",)
    else:
        raise SwingError(f"no idle bound {bound!r}; known: upper, lower")
    title = f"* {CELL} idle {bound} bound, {arrangement.name} {sizes.name()} at {corner_name}"
    folder = Path(out) / "idle" / bound / corner_name
    lines = swing_deck(title, arrangement, corner_, cell_text, base_text, parts=("op",), options=options)
    run_ngspice(folder, lines, rawfiles(cell_logic(BASE), ("op",)))
    return measure_idle(folder, arrangement, corner_["vdd"], bound)


def shorted_bench(corner_name, out, netlists="schematic"):
    """The swing bench with every reference node of both fa_lscvsl_1 tied to VDD, as the reference_shorted
    fault leaves them."""
    corner_ = known_corner(corner_name)
    arrangement, sizes = design()
    base_text, cell_text = design_texts(netlists)
    title = f"* {CELL} swing bench, references at VDD, {arrangement.name} {sizes.name()} at {corner_name}"
    folder = Path(out) / "shorted" / corner_name
    lines = swing_deck(title, arrangement, corner_, forced_references(cell_text, arrangement), base_text)
    run_ngspice(folder, lines, rawfiles(cell_logic(BASE)))
    result = measure_bench(folder, arrangement, corner_["vdd"], INTERVAL_NS[corner_name])
    (folder / "figures.txt").write_text("\n".join(figure_lines(result, corner_["vdd"])) + "\n")
    return result


def shunt_test(out):
    levels = []
    for shunt in (False, True):
        folder = Path(out) / "shunt_test" / ("with" if shunt else "without")
        run_ngspice(folder, shunt_test_deck(shunt), ["shunt.raw"])
        levels.append(read_shunt(folder / "shunt.raw"))
    return levels


def pmos_sweep(corner_name, out, netlists="schematic"):
    """Current at |VGS| = 0 and subthreshold slope of inv_1's PMOS."""
    corner_ = known_corner(corner_name)
    width, length = pmos_size(netlist_texts(netlists, (LOAD,))[LOAD])
    folder = Path(out) / "pmos" / corner_name
    run_ngspice(folder, pmos_deck(corner_, width, length), ["pmos.raw"])
    return subthreshold(*read_pmos(folder / "pmos.raw", corner_["vdd"]))


def series_vth(corner_name, level, out):
    """VTHn of the series device at the source voltage nearest level, by both methods of the vth bench."""
    _, sizes = design()
    source = vth_source(level)
    try:
        found = vth.run_condition(Path(out) / "vth" / corner_name, vth_device(sizes.series, L_N),
                                  known_corner(corner_name), [source])
    except vth.VthError as error:
        raise SwingError(str(error)) from None
    return {"source": source, **found[source]}


# SIGNOFF BENCH
CONFIG = ROOT / "signoff" / "oscvsl.toml"


def levels_lowest_1(config=CONFIG):
    """The `levels` lowest 1 of the design's outputs in the sign-off configuration, one number for all four."""
    try:
        found = output_levels(CELL, config)
    except CharacteriseError as error:
        raise SwingError(str(error)) from None
    missing = [output for output in OUTPUTS if output not in found]
    if missing:
        raise SwingError(f"{config}: no levels of {CELL} for {', '.join(missing)}")
    if len({found[output] for output in OUTPUTS}) != 1:
        raise SwingError(f"{config}: levels of {CELL} give the outputs different lowest 1 levels {found}")
    return found[OUTPUTS[0]]


def signoff_bench():
    """The design's swing bench at signoff's corner: both fa_lscvsl_1 from signoff's extraction, the restoring
    fa_cvsl_1 from build/extracted.  Prints its figures and VTHn of the series device at the `levels` lowest 1."""
    corner_name = signoff_setting("CORNER")
    corner_ = known_corner(corner_name)
    try:
        vdd = float(signoff_setting("VDD"))
    except ValueError:
        raise SwingError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    if abs(vdd - corner_["vdd"]) > 1e-9:
        raise SwingError(f"SIGNOFF_VDD is {vdd:g} V, the corner {corner_name} of the limits {corner_['vdd']:g} V")
    header = Path(signoff_setting("HEADER"))
    if not header.is_file():
        raise SwingError(f"{header}: corner header is missing")
    work = Path(signoff_setting("DIR"))
    lowest = levels_lowest_1()
    try:
        cell_text = read_cell(signoff_setting("NETLIST"), CELL)
    except SizingError as error:
        raise SwingError(str(error)) from None
    base_text = extracted_text(BASE)
    arrangement, sizes = design()
    title = f"* {CELL} swing bench, {arrangement.name} {sizes.name()} at {corner_name}, signoff's extraction"
    cell_text = aliased_references(cell_text, arrangement)
    lines = swing_deck(title, arrangement, corner_, cell_text, base_text, models=[f".include {header.resolve()}"])
    run_ngspice(work / "swing", lines, rawfiles(cell_logic(BASE)))
    result = measure_bench(work / "swing", arrangement, vdd, INTERVAL_NS[corner_name])
    threshold = series_vth(corner_name, lowest, work)
    print("\n".join(figure_lines(result, vdd)))
    print(f"vthn_source_V = {threshold['source']:.2f}")
    print(f"vthn_cc = {threshold['cc']:.4f}")
    print(f"vthn_gm = {threshold['gm']:.4f}")
    print(f"vdd_minus_vthn = {vdd - threshold['cc']:.4f}")
    print(f"highest high level in use at {result['in_use_high_max_at']}, lowest after the ramp at "
          f"{result['ramp_high_min_at']}, highest reference after the ramp at {result['ramp_reference_max_at']}")


def timed(function, *args):
    """A run's result or why it has none, and its seconds."""
    began = time.monotonic()
    try:
        return function(*args), None, time.monotonic() - began
    except (SwingError, SizingError, CharacteriseError, measure.MeasureError, OSError) as error:
        return None, str(error), time.monotonic() - began


def design_runs(corners, out, jobs, netlists="schematic"):
    """Every run of the design command, the series device's threshold as soon as its corner's bench is done."""
    arrangement, sizes = design()
    tasks = {}
    for corner_name in corners:
        tasks[corner_name, "bench"] = (bench, arrangement, sizes, corner_name, out, netlists)
    for corner_name in corners:
        tasks[corner_name, f"loads {CELL}"] = (load_bench, CELL, corner_name, out, netlists)
        tasks[corner_name, f"loads {BASE}"] = (load_bench, BASE, corner_name, out, netlists)
        tasks[corner_name, "idle upper"] = (idle_bench, "upper", corner_name, out, netlists)
        tasks[corner_name, "idle lower"] = (idle_bench, "lower", corner_name, out, netlists)
        tasks[corner_name, "pmos"] = (pmos_sweep, corner_name, out, netlists)
    tasks["all", "shunt test"] = (shunt_test, out)
    with ProcessPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(timed, *task) for key, task in tasks.items()}
        for corner_name in corners:
            result, error, _ = futures[corner_name, "bench"].result()
            if error is None:
                futures[corner_name, "vth"] = pool.submit(timed, series_vth, corner_name,
                                                          result["figures"]["high_min"], out)
        return {key: future.result() for key, future in futures.items()}


def corner_lines(corner_name, runs):
    """Every figure of one corner that could be taken, and why the others could not."""
    vdd = corner(corner_name)["vdd"]
    failures = []

    def result(task):
        if (corner_name, task) not in runs:
            raise SwingError(f"{task}: not run")
        value, error, _ = runs[corner_name, task]
        if error is not None:
            raise SwingError(f"{task}: {error}")
        return value

    def threshold():
        found = result("vth")
        return [f"vthn_source_V = {found['source']:.2f}", f"vthn_cc = {found['cc']:.4f}",
                f"vthn_gm = {found['gm']:.4f}"]

    def hand():
        loads = result(f"loads {CELL}")
        numbers = hand_numbers(loads["operating"], loads["levels"], result("pmos"), vdd)
        try:
            hand_check(numbers)
        except SwingError as error:
            failures.append(f"{corner_name}: {error}")
        return hand_lines(numbers)

    sections = [lambda: figure_lines(result("bench"), vdd), threshold,
                lambda: beside_vth(result("bench")["highs"], vdd, result("vth")["cc"]),
                lambda: idle_lines(result("idle lower"), result("idle upper")),
                lambda: load_lines_of(result(f"loads {CELL}")), hand,
                lambda: comparison_lines({CELL: result(f"loads {CELL}"), BASE: result(f"loads {BASE}")})]
    lines = []
    for section in sections:
        try:
            lines += section()
        except SwingError as error:
            failures.append(f"{corner_name}: {error}")
    return [f"{corner_name}_{line}" for line in lines], failures


def design_report(corners, out, jobs, netlists="schematic"):
    """Prints every figure of the design and writes them to design.txt; the number of failures.  The netlists
    are read and checked before any run."""
    netlist_texts(netlists)
    runs = design_runs(corners, out, jobs, netlists)
    lines, failures = [], []
    try:
        value, error, _ = runs["all", "shunt test"]
        if error is not None:
            raise SwingError(f"shunt test: {error}")
        lines += shunt_check(*value)
    except SwingError as error:
        failures.append(str(error))
    for corner_name in corners:
        found, failed = corner_lines(corner_name, runs)
        lines += found
        failures += failed
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "design.txt").write_text("\n".join(lines + [f"failed: {failure}" for failure in failures]) + "\n")
    print("\n".join(lines))
    for (where, task), (_, error, seconds) in runs.items():
        print(f"design: {where} {task} {'failed' if error else 'done'} in {seconds:.1f} s", file=sys.stderr)
    for failure in failures:
        print(f"design: {failure}", file=sys.stderr)
    return len(failures)


# LEAST HIGH LEVEL OF THE NEXT STAGES
@dataclass(frozen=True)
class Phase:
    free: tuple            # (pin, value) of A, B and C
    low: bool              # A and A_N switch between 0 V and the level under test, not VDD
    check: str | None      # "start" or "flip": every output must sit at its value at the end of the phase

    def state(self, logic):
        return full_state(logic, dict(self.free))


def least_phases():
    """Two full-swing toggles of A with B = 1 and C = 0, so that every output has risen once by a transition.
    Then at each side state, for each direction of A, the previous value of A at full swing, the same value
    at the level under test, and the flip at that level."""
    def phase(a, b, c, low=False, check=None):
        return Phase((("A", a), ("B", b), ("C", c)), low, check)

    side = (RUNNING_SIDE["B"], RUNNING_SIDE["C"])
    phases = [phase(False, *side), phase(True, *side), phase(False, *side)]
    for b, c in SIDE_STATES:
        phases += [phase(True, b, c), phase(False, b, c), phase(False, b, c, True, "start"),
                   phase(True, b, c, True, "flip"), phase(True, b, c), phase(True, b, c, True, "start"),
                   phase(False, b, c, True, "flip")]
    return phases


def phase_levels(logic, phase, level, vdd):
    """Voltage of every input rail in one phase."""
    state = phase.state(logic)
    return {pin: (level if phase.low and pin in ("A", "A_N") else vdd) if state[pin] else 0.0
            for pin in logic.inputs}


def phase_end(k, interval_ns):
    return (LEAD_NS + (k + 1) * interval_ns) * 1e-9


def least_waves(logic, phases, level, vdd, interval_ns):
    """PWL points of every input rail, rising with the supply into the first phase and moving EDGE_AT_NS after
    the start of each later phase."""
    first = phase_levels(logic, phases[0], level, vdd)
    waves = {net: [(0.0, 0.0), (LEAST_RAMP_NS * 1e-9, volts)] for net, volts in first.items()}
    for k, phase in enumerate(phases[1:], 1):
        t = (LEAD_NS + k * interval_ns + EDGE_AT_NS) * 1e-9
        for net, volts in phase_levels(logic, phase, level, vdd).items():
            before = waves[net][-1][1]
            if volts != before:
                waves[net] += [(t, before), (t + INPUT_RAMP_NS * 1e-9, volts)]
    return waves


def least_nets(logic):
    return logic.inputs + list(OUTPUTS) + ["VDD"]


def least_deck(cell, cell_text, corner_, level, interval_ns, phases):
    """One next stage alone, its A and A_N at level when high, from a supply ramp at 0 V."""
    logic = cell_logic(BASE)
    vdd = corner_["vdd"]
    ports = [port for port, _ in directions(BASE)]
    stop = LEAD_NS + len(phases) * interval_ns
    probes = " ".join(f"v({net})" for net in least_nets(logic))
    lines = [f"* {cell} least high level bench, A and A_N at {level:.6g} V, at {corner_['name']}"]
    lines += model_lines(corner_) + [f".option {BENCH_OPTIONS}"]
    lines += as_instances(cell_text).splitlines()
    lines += ["VSS VSS 0 0", f"VVDD VDD 0 PWL({pwl([(0.0, 0.0), (LEAST_RAMP_NS * 1e-9, vdd)])})"]
    lines += [f"V{net} {net} 0 PWL({pwl(points)})"
              for net, points in least_waves(logic, phases, level, vdd, interval_ns).items()]
    lines.append(f"XSTAGE {' '.join(ports)} {cell}")
    lines += [".control", "set filetype=binary", f"tran {RUNNING_STEP_NS:g}n {stop:g}n 0 {RUNNING_STEP_NS:g}n",
              f"write least.raw time {probes}", "quit", ".endc", ".end"]
    return lines


def read_least(path):
    """Vectors of one least-level run, which must hold every input, output and the supply."""
    return vectors(path, ["time"] + [f"v({net.lower()})" for net in least_nets(cell_logic(BASE))])


def least_misses(data, phases, cell, level, vdd, interval_ns):
    """(phase, check, output, level) of every output off its value at the end of a checked phase.  fa_cvsl_1
    is held to VDD, the low-swing stage to the level of its inputs as in the swing bench."""
    logic = cell_logic(BASE)
    top = vdd if cell == BASE else level
    found = []
    for k, phase in enumerate(phases):
        if phase.check is None:
            continue
        now = nets_at(data, logic.inputs + list(OUTPUTS) + ["VDD"], phase_end(k, interval_ns))
        expected = dict(phase_levels(logic, phase, level, vdd), VDD=vdd)
        off = [net for net, volts in expected.items() if abs(now[net] - volts) > INPUT_TOLERANCE]
        if off:
            raise SwingError(f"phase {k}: {off[0]} at {now[off[0]]:.4g} V, set to {expected[off[0]]:.4g} V")
        for output, high in logic.output_values(phase.state(logic)).items():
            if not switched(now[output], high, top, vdd):
                found.append((k, phase.check, output, now[output]))
    return found


def least_level(passes, high, steps=LEAST_STEPS, resolution=LEAST_RESOLUTION):
    """The least level that passes, by bisection between 0 V, where neither A nor A_N drives a tree, and high,
    which must pass.  passes returns True or False for a level, and raises when it cannot tell."""
    if not high / 2 ** steps <= resolution:
        raise SwingError(f"{steps} bisection steps over {high:g} V leave {high / 2 ** steps * 1e3:.2f} mV, more "
                         f"than {resolution * 1e3:g} mV")

    def verdict(level):
        found = passes(level)
        if not isinstance(found, bool):
            raise SwingError(f"the check at {level:.6g} V gave {found!r}, neither pass nor fail")
        return found

    if not verdict(high):
        raise SwingError(f"the stage does not switch with its inputs at {high:.6g} V")
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if verdict(middle):
            high = middle
        else:
            low = middle
    return high


def least_corner(corner_name):
    """The corner and its interval: the swing bench's at ss, the sizing flip check's at the sf corners."""
    if corner_name == "ss":
        return known_corner("ss"), INTERVAL_NS["ss"]
    for entry in SF_CORNERS:
        if entry["name"] == corner_name:
            return dict(entry), FLIP_STRETCH * interval_of(corner_name)
    raise SwingError(f"no least-level corner {corner_name!r}; known: ss, "
                     f"{', '.join(entry['name'] for entry in SF_CORNERS)}")


def least_tasks():
    """(stage, corner, threshold side) of every search."""
    tasks = [(stage, "ss", NOMINAL) for stage in (CELL, BASE)]
    tasks += [(stage, entry["name"], side) for entry in SF_CORNERS for stage in (CELL, BASE)
              for side in THRESHOLD_SIDES]
    return tasks


def latch_offsets(cell_text, constants, true_stronger):
    """The sizing study's offsets on the low-swing cell.  with_offsets finds a PMOS's rail from its drain or
    source, which here sits on an inner node, so each PMOS is handed over with that end on its output and moved
    back after.  An extracted PMOS may have drain and source swapped and its nets in lower case."""
    lines = joined_lines(cell_text)
    inner = {inner_node(output).lower(): output for output in OUTPUTS}
    moved = {}
    for device in mos_devices(lines):
        if device.model == "sg13_lv_pmos":
            ends = [k for k in (0, 2) if device.nodes[k].lower() in inner]
            if len(ends) != 1:
                raise SwingError(f"{CELL}: PMOS {device.name} between {device.nodes[0]} and {device.nodes[2]}, "
                                 f"{'two inner nodes' if ends else 'not an inner node'}")
            k = ends[0]
            moved[device.name] = (k, device.nodes[k])
            device.nodes[k] = inner[device.nodes[k].lower()]
            lines[device.index] = device_line(device)
    lines = joined_lines(with_offsets("\n".join(lines) + "\n", constants, true_stronger))
    for device in mos_devices(lines):
        if device.name in moved:
            k, node = moved[device.name]
            device.nodes[k] = node
            lines[device.index] = device_line(device)
    return "\n".join(lines) + "\n"


def stage_text(stage, side, netlists="schematic"):
    """Netlist of a next stage, its thresholds moved to one side or, nominal, left alone."""
    base_text, cell_text = design_texts(netlists)
    text = {CELL: cell_text, BASE: base_text}[stage]
    if side == NOMINAL:
        return text
    if side not in THRESHOLD_SIDES:
        raise SwingError(f"no threshold side {side!r}; known: {NOMINAL}, {', '.join(THRESHOLD_SIDES)}")
    constants = delvto_mm()
    if stage == CELL:
        return latch_offsets(text, constants, side == "true_stronger")
    return with_offsets(text, constants, side == "true_stronger")


def least_search(stage, corner_name, side, out, netlists="schematic"):
    """Least high level of one next stage at one corner and threshold side, and the verdict of every run."""
    corner_, interval_ns = least_corner(corner_name)
    text = stage_text(stage, side, netlists)
    phases = least_phases()
    trail = []

    def passes(level):
        folder = Path(out) / corner_name / stage / side / f"{level:.6f}"
        run_ngspice(folder, least_deck(stage, text, corner_, level, interval_ns, phases), ["least.raw"])
        fallback_check(folder)
        misses = least_misses(read_least(folder / "least.raw"), phases, stage, level, corner_["vdd"], interval_ns)
        trail.append({"level": level, "misses": misses})
        return not misses

    try:
        level = least_level(passes, corner_["vdd"])
    except SwingError as error:
        if len(trail) == 1 and trail[0]["misses"]:
            first = "; ".join(f"{output} at {volts:.3f} V at the end of phase {k} ({check})"
                              for k, check, output, volts in trail[0]["misses"][:3])
            raise SwingError(f"{error}: {len(trail[0]['misses'])} misses, first {first}") from None
        raise
    return {"level": level, "runs": trail}


def least_figures(found):
    """least_high lines of every stage and corner, each the largest over its threshold sides, and the largest of
    them at ss and over the sf corners; the failures, and the largest at ss when it could be taken.  found holds
    the level of every search that ended."""
    lines, failures, figures = [], [], {}
    groups = {}
    for stage, corner_name, side in least_tasks():
        groups.setdefault((stage, corner_name), []).append(side)
    for (stage, corner_name), sides in groups.items():
        missing = [side for side in sides if (stage, corner_name, side) not in found]
        if missing:
            failures.append(f"no least level of {stage} at {corner_name}, threshold side {', '.join(missing)}")
            continue
        side, level = worst_vector({side: found[stage, corner_name, side] for side in sides})
        figures[stage, corner_name] = level
        lines.append(f"least_high_{stage}_{corner_name} = {level:.4f}")
        if side != NOMINAL:
            lines.append(f"least_high_{stage}_{corner_name}_side = {side}")

    # largest at ss and over the sf corners
    largest = {}
    for name, corners in (("ss", ["ss"]), ("sf", [entry["name"] for entry in SF_CORNERS])):
        keys = [key for key in groups if key[1] in corners]
        missing = [f"{stage} at {corner_name}" for stage, corner_name in keys if (stage, corner_name) not in figures]
        if missing:
            failures.append(f"levels_lowest1_{name}: no least level of {', '.join(missing)}")
            continue
        worst, largest[name] = worst_vector({f"{stage}_{corner_name}": figures[stage, corner_name]
                                             for stage, corner_name in keys})
        lines += [f"levels_lowest1_{name} = {largest[name]:.4f}", f"levels_lowest1_{name}_at = {worst}"]
    return lines, failures, largest.get("ss")


def gap_lines(vdd, threshold, least):
    """The maximum high level VDD - VTHn at ss and its gap to the least level."""
    vthn = threshold["cc"]
    if not 0 < vthn < vdd:
        raise SwingError(f"VTHn of {vthn!r} V is not between 0 and VDD")
    return [f"vthn_source_ss_V = {threshold['source']:.2f}", f"vthn_cc_ss = {vthn:.4f}",
            f"vdd_minus_vthn_ss = {vdd - vthn:.4f}", f"gap_ss = {vdd - vthn - least:.4f}"]


def least_report(out, jobs, netlists="schematic"):
    """Prints every least level, the largest at ss and at the sf corners and the gap at ss, and writes them to
    least.txt; the number of failures.  The netlists are read and checked before any run."""
    out = Path(out)
    design_texts(netlists)
    with ProcessPoolExecutor(jobs) as pool:
        futures = {task: pool.submit(timed, least_search, *task, out, netlists) for task in least_tasks()}
        runs = {task: future.result() for task, future in futures.items()}
    found = {task: result["level"] for task, (result, error, _) in runs.items() if error is None}
    failures = [f"{' '.join(task)}: {error}" for task, (_, error, _) in runs.items() if error is not None]
    lines = [f"least_high_{stage}_{corner_name}_{side} = {level:.4f}" for (stage, corner_name, side), level
             in found.items()]
    figures, failed, ss_level = least_figures(found)
    lines += figures
    failures += failed

    # gap at ss, VTHn with its source at the least level
    if ss_level is not None:
        threshold, error, seconds = timed(series_vth, "ss", ss_level, out)
        runs["ss", "vth", NOMINAL] = (threshold, error, seconds)
        try:
            if error is not None:
                raise SwingError(f"vth: {error}")
            lines += gap_lines(known_corner("ss")["vdd"], threshold, ss_level)
        except SwingError as error:
            failures.append(str(error))
    out.mkdir(parents=True, exist_ok=True)
    (out / "least.txt").write_text("\n".join(lines + [f"failed: {failure}" for failure in failures]) + "\n")
    (out / "least.json").write_text(json.dumps({" ".join(task): result for task, (result, _, _) in runs.items()},
                                               indent=1) + "\n")
    print("\n".join(lines))
    for task, (result, error, seconds) in runs.items():
        count = f", {len(result['runs'])} runs" if error is None and "runs" in result else ""
        print(f"least: {' '.join(task)} {'failed' if error else 'done'} in {seconds:.1f} s{count}", file=sys.stderr)
    for failure in failures:
        print(f"least: {failure}", file=sys.stderr)
    return len(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oscvsl.lowswing")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("bench", help="one arrangement, size and corner")
    one.add_argument("--arrangement", required=True, choices=list(ARRANGEMENTS))
    one.add_argument("--corner", required=True, choices=list(CORNERS))
    one.add_argument("--series", type=float, required=True, help="series NMOS width, um")
    one.add_argument("--diode", type=float, required=True, help="diode NMOS width, um")
    one.add_argument("--pmos", type=float, nargs=2, required=True, metavar=("W", "L"), help="um")
    one.add_argument("--leaker", type=float, nargs=2, metavar=("W", "L"), help="um, shared_leaker only")
    one.add_argument("--vthn", type=float, help="VTHn at this corner, V, printed beside the levels")
    one.add_argument("--out", default=str(OUT))
    swept = commands.add_parser("study", help="the arrangements at the study's sizes, tt and ss")
    swept.add_argument("--jobs", type=int, default=1, help="runs at once, one ngspice thread each")
    swept.add_argument("--out", default=str(OUT))
    chosen = commands.add_parser("design", help="levels, idle range, load current, leakage and energy of the design")
    chosen.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    chosen.add_argument("--jobs", type=int, default=1, help="runs at once, one ngspice thread each")
    chosen.add_argument("--netlists", choices=list(NETLISTS), default="schematic")
    chosen.add_argument("--out", help="default build/lowswing/design, or design_extracted")
    least = commands.add_parser("least", help="least high level that each next stage needs, at ss and at sf")
    least.add_argument("--jobs", type=int, default=1, help="runs at once, one ngspice thread each")
    least.add_argument("--netlists", choices=list(NETLISTS), default="schematic")
    least.add_argument("--out", help="default build/lowswing/least, or least_extracted")
    commands.add_parser("swing", help="signoff's bench on the extracted design at one corner")
    shorted = commands.add_parser("shorted", help="the swing bench with the references tied to VDD")
    shorted.add_argument("--corner", required=True, choices=list(CORNERS))
    shorted.add_argument("--netlists", choices=list(NETLISTS), default="schematic")
    shorted.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    if args.command in ("design", "least") and args.out is None:
        args.out = str(FOLDERS[args.command, args.netlists])
    try:
        if args.command == "bench":
            sizes = Sizes(args.series, args.diode, *args.pmos, tuple(args.leaker) if args.leaker else None)
            result = bench(arrangement_of(args.arrangement), sizes, args.corner, args.out)
            print("\n".join(figure_lines(result, corner(args.corner)["vdd"], args.vthn)))
        elif args.command == "design":
            if args.jobs < 1:
                raise SwingError(f"--jobs is {args.jobs}, expected at least 1")
            if design_report(args.corners, args.out, args.jobs, args.netlists):
                parser.exit(1, f"{parser.prog}: some runs or checks failed; see {Path(args.out) / 'design.txt'}\n")
        elif args.command == "least":
            if args.jobs < 1:
                raise SwingError(f"--jobs is {args.jobs}, expected at least 1")
            began = time.monotonic()
            failed = least_report(args.out, args.jobs, args.netlists)
            print(f"least: {time.monotonic() - began:.0f} s in all", file=sys.stderr)
            if failed:
                parser.exit(1, f"{parser.prog}: some runs or checks failed; see {Path(args.out) / 'least.txt'}\n")
        elif args.command == "swing":
            signoff_bench()
        elif args.command == "shorted":
            result = shorted_bench(args.corner, Path(args.out) / args.netlists, args.netlists)
            print("\n".join(figure_lines(result, corner(args.corner)["vdd"])))
        elif study(args.out, args.jobs):
            parser.exit(1, f"{parser.prog}: some runs failed; see {Path(args.out) / 'study.md'}\n")
    except (SwingError, SizingError, CharacteriseError, measure.MeasureError, OSError) as error:
        parser.exit(1, f"{parser.prog}: {error}\n")


if __name__ == "__main__":
    main()
