"""fa_lscvsl_1: fa_cvsl_1 with the low-swing series and reference NMOS of the reference paper, 30 devices.

Each PMOS of the two cross-coupled pairs pulls an inner node x_<output>, and a
series NMOS joins that node to its output with its gate on a reference node,
which a diode-connected NMOS from VDD charges.  In "reference" each PMOS gate
is on the opposite inner node, in "reference_outputs" on the opposite output.
"shared_leaker" has one reference node per output pair, held by a diode from
VDD and an off NMOS leaker to VSS.  The trees are those of fa_cvsl_1, and the
series NMOS of each output pair stand under its PMOS pair.
"""

import math
import os
import tempfile
from pathlib import Path

from oscvsl import check_template, grid, lef
from oscvsl import template as tp
from oscvsl.cells import fa_cvsl_1
from oscvsl.layout import DBU, GRID_Y, SPACE, WIDTH, CellBuilder, CellPlan, Device, Pin, Strip, tie_column

CELL = "fa_lscvsl_1"
DEVICES = 30
OUTPUTS = ("S", "S_N", "CO", "CO_N")
PAIR = {"S": "sum", "S_N": "sum", "CO": "carry", "CO_N": "carry"}
# name: (what each PMOS gate is on, one reference node per output pair)
ARRANGEMENTS = {
    "reference": ("inner", False),
    "reference_outputs": ("outputs", False),
    "shared_leaker": ("inner", True),
}
# the function and rails of fa_cvsl_1
FUNCTIONS = fa_cvsl_1.FUNCTIONS
PAIRS = fa_cvsl_1.PAIRS
PINS = tuple(net for pair in PAIRS.items() for net in pair) + tuple(FUNCTIONS)
RAILS = ("VDD", "VSS")
SYMBOLS = str(Path(__file__).resolve().parents[2] / "xschem")

L = 0.13                   # um, the placer's only length
W_N = fa_cvsl_1.W_N
ARRANGEMENT = "reference_outputs"   # the low-swing study's choice, at its sizes
W_SERIES = 0.5
W_DIODE = 0.15
W_P = 0.3
W_LEAKER = 0.15
GAP = 1.44                 # um between the trees: the first of fa_cvsl_1.GAPS that wires at the sizes above
# The carry pair's outer reference node crosses its VDD strap on Metal3, and the track nearest the cell's left
# edge leaves no room for a Via2 there, so the diodes move right until that node's column reaches the next track.
EDGE_GAP = 0.2
ATTEMPTS = fa_cvsl_1.ATTEMPTS
# The order of nets in which the grid router wires the cell at the first attempt: the one that grid.wire
# returned when it wired the cell from the shortest-first order at GAP.
ORDER = ("sx1", "cp2", "C", "A_N", "A", "B", "C_N", "B_N", "S_N", "CO_N", "S", "CO", "sy2", "sx2", "x_CO", "x_CO_N",
         "x_S_N", "x_S", "ref_CO", "ref_S", "cy", "cp1", "sy1", "ref_CO_N", "ref_S_N")


# NETS
def arrangement_of(name):
    if name not in ARRANGEMENTS:
        raise ValueError(f"{CELL}: no arrangement {name!r}; known: {', '.join(ARRANGEMENTS)}")
    return ARRANGEMENTS[name]


def inner(output):
    return f"x_{output}"


def reference(arrangement, output):
    _, shared = arrangement_of(arrangement)
    return f"ref_{PAIR[output]}" if shared else f"ref_{output}"


def number(output):
    return OUTPUTS.index(output) + 1


# DEVICES
def pullup(device, gates):
    """A cross-coupled PMOS of fa_cvsl_1 with its drain moved onto the inner node."""
    left, right = (inner(net) if net in OUTPUTS else net for net in (device.left, device.right))
    gate = inner(device.gate) if gates == "inner" else device.gate
    return Device(device.name, gate, left, right)


def series(arrangement, output):
    return Device(f"MS{number(output)}", reference(arrangement, output), inner(output), output)


def references(arrangement, outputs, w_diode, w_leaker):
    """Strips that hold the reference nodes of one output pair, outputs in their order from the left.

    Two diodes share their VDD diffusion.  A shared reference node has one
    diode, its VDD diffusion on the left, and a leaker, and the two share the
    node's diffusion when they are equally wide.
    """
    _, shared = arrangement_of(arrangement)
    if not shared:
        first, second = outputs
        return [Strip("n", w_diode, [Device(f"MD{number(first)}", "VDD", reference(arrangement, first), "VDD"),
                                     Device(f"MD{number(second)}", "VDD", "VDD", reference(arrangement, second))])]
    node = reference(arrangement, outputs[0])
    k = 1 if PAIR[outputs[0]] == "sum" else 2
    diode, leaker = Device(f"MD{k}", "VDD", "VDD", node), Device(f"ML{k}", "VSS", node, "VSS")
    if abs(w_diode - w_leaker) < 1e-9:
        return [Strip("n", w_diode, [diode, leaker])]
    return [Strip("n", w_diode, [diode]), Strip("n", w_leaker, [leaker])]


def grid_plan(arrangement=ARRANGEMENT, w_n=W_N, w_series=W_SERIES, w_diode=W_DIODE, w_p=W_P, gap=GAP,
              w_leaker=W_LEAKER):
    """fa_cvsl_1's plan with each output pair's pull-up group at its own end of the cell.

    From the left: the carry pair's reference devices and series NMOS, the
    carry tree, the gap, the sum tree, and the sum pair's series NMOS and
    reference devices.  Each PMOS pair stands over its series NMOS, inner
    node over inner node, so the inner and reference nets stay at their end
    and only the trees' nets cross between the trees.

    Every diode's VDD diffusion is strapped straight up to the rail, which
    closes Metal1 across the cell there, so the reference devices stand
    outermost and one reference node of each pair crosses its strap above
    Metal1.
    """
    gates, _ = arrangement_of(arrangement)
    base = fa_cvsl_1.grid_plan(w_n, w_p, gap)
    carry_pullup, sum_pullup = (Strip("p", w_p, [pullup(device, gates) for device in strip.devices])
                                for strip in base.strips if strip.kind == "p")

    # carry group at the left end
    strips = references(arrangement, ("CO_N", "CO"), w_diode, w_leaker)
    strips[0].gap = EDGE_GAP
    carry_series = len(strips)
    strips += [Strip("n", w_series, [series(arrangement, output)]) for output in ("CO", "CO_N")]
    strips.append(Strip("n", w_n, fa_cvsl_1.tree(fa_cvsl_1.CARRY)))

    # sum group at the right end
    strips.append(Strip("n", w_n, fa_cvsl_1.tree(fa_cvsl_1.SUM), gap=gap))
    sum_series = len(strips)
    strips += [Strip("n", w_series, [series(arrangement, output)]) for output in ("S_N", "S")]
    strips += references(arrangement, ("S", "S_N"), w_diode, w_leaker)

    carry_pullup.over = (carry_series, 0)
    sum_pullup.over = (sum_series, 0)
    return CellPlan(name=CELL, strips=strips + [carry_pullup, sum_pullup],
                    pins=[Pin(net, None, None) for net in PINS],
                    layers=base.layers, align=True)


def devices(plan):
    return [device for strip in plan.strips for device in strip.devices]


# DRAWABILITY
def placed(plan):
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    return builder


def rail_gates(plan):
    """Devices whose gate is on a rail and that the placer cannot tie to it.

    The placer contacts such a gate on the strap of the device's own
    diffusion on that rail, which runs up to VDD from an NMOS and down to
    VSS from a PMOS, so a leaker's gate on VSS is not drawn.
    """
    return [device.name for strip in plan.strips for k, device in enumerate(strip.devices)
            if device.gate in RAILS and tie_column(strip, k) is None]


def straps_under_pmos(plan, builder):
    """NMOS diffusions on VDD whose straight Metal1 strap up to the VDD rail comes within spacing of a PMOS
    strip's Metal1."""
    half = WIDTH["Metal1"] / 2
    reach = SPACE["Metal1"] + half
    spans = []
    for index, strip in enumerate(plan.strips):
        if strip.kind == "p":
            columns = [x for (k, _), x in builder.strap_x.items() if k == index]
            spans.append((min(columns) - half, max(columns) + half))
    found = []
    for index, strip in enumerate(plan.strips):
        if strip.kind != "n":
            continue
        nets = [strip.devices[0].left] + [device.right for device in strip.devices]
        for column, net in enumerate(nets):
            x = builder.strap_x[(index, column)]
            if net == "VDD" and any(low - reach + 1e-9 < x < high + reach - 1e-9 for low, high in spans):
                names = [device.name for k, device in enumerate(strip.devices) if k in (column - 1, column)]
                found.append(f"{'/'.join(names)} at x = {x:g} um")
    return found


def crowded_terminals(builder):
    """Nets with a diffusion column on which every node of the router's grid lies within Metal1 spacing of a
    rail."""
    half = WIDTH["Metal1"] / 2
    low = tp.RAIL_WIDTH / 2 + SPACE["Metal1"] + half
    high = tp.HEIGHT - low
    found = []
    for net, terminals in builder.terminals.items():
        for layer, box in terminals:
            bottom = max(box.bottom * DBU + half, low)
            top = min(box.top * DBU - half, high)
            if net not in RAILS and layer == "Metal1" and net not in found \
                    and math.floor(top / GRID_Y + 1e-6) < math.ceil(bottom / GRID_Y - 1e-6):
                found.append(net)
    return found


def not_drawn(plan, builder, l_p=L, l_leaker=L):
    """Why the placer cannot draw the plan as its netlist reads, or an empty list."""
    reasons = []
    if abs(l_p - L) > 1e-9:
        reasons.append(f"the placer has no PMOS of L = {l_p:g} um")
    if any(device.name.startswith("ML") for device in devices(plan)) and abs(l_leaker - L) > 1e-9:
        reasons.append(f"the placer has no NMOS of L = {l_leaker:g} um for the leakers")
    tied = rail_gates(plan)
    if tied:
        reasons.append(f"the placer cannot tie a gate to a rail ({', '.join(tied)})")
    crossing = straps_under_pmos(plan, builder)
    if crossing:
        reasons.append(f"the VDD strap of an NMOS runs into a PMOS strip ({', '.join(crossing)})")
    crowded = crowded_terminals(builder)
    if crowded:
        reasons.append(f"diffusion contacts of {', '.join(crowded)} come within Metal1 spacing of a rail")
    return reasons


# DRAWING AND VERDICT
def draw(out_dir):
    plan = grid_plan()
    reasons = not_drawn(plan, placed(plan))
    if reasons:
        raise grid.WiringError(f"{CELL}: not drawn: {'; '.join(reasons)}")
    # A plan change that ORDER no longer wires at the first attempt fails the build here.
    builder, _ = grid.wire(plan, attempts=1, order=ORDER)
    builder.write(os.path.join(out_dir, f"{CELL}.gds"))
    return builder


def wired_verdict(plan, gds_dir=None):
    """Wiring and Metal3 tracks of a plan on the block router's grid, held to the template check.

    The GDS is kept in gds_dir when one is given.
    """
    try:
        builder, _ = grid.wire(plan, attempts=ATTEMPTS)
    except grid.WiringError as error:
        return {"wired": False, "tracks": [], "why": str(error)}
    except (RuntimeError, ValueError) as error:
        return {"wired": False, "tracks": [], "why": f"the generator fails: {error}"}
    tracks = grid.metal3_tracks(builder)
    with tempfile.TemporaryDirectory(prefix="oscvsl-verdict-") as scratch:
        folder = gds_dir or scratch
        builder.write(os.path.join(folder, f"{plan.name}.gds"))
        try:
            lef.write_cell(plan.name, folder, scratch, SYMBOLS)
        except lef.LefError as error:
            return {"wired": False, "tracks": tracks, "why": f"wired, but no LEF is written: {error}"}
        found = check_template.check_cell(os.path.join(folder, f"{plan.name}.gds"),
                                          os.path.join(scratch, f"{plan.name}.lef"),
                                          os.path.join(SYMBOLS, f"{plan.name}.sym"), plan.name)
    if found:
        return {"wired": False, "tracks": tracks,
                "why": f"wired, but the template check finds {len(found)} faults: {found[0]}"}
    return {"wired": True, "tracks": tracks, "why": "wired on the grid and clean in the template check"}


def layout_verdict(arrangement, w_series, w_diode, w_p, l_p, w_n=W_N, gap=GAP, leaker=None, gds_dir=None):
    """Area, width in sites, wiring and Metal3 tracks of one size and gap, for the low-swing study.

    leaker is (w, l) in um, for shared_leaker only.
    """
    _, shared = arrangement_of(arrangement)
    if shared != (leaker is not None):
        raise ValueError(f"{CELL}: arrangement {arrangement} {'needs' if shared else 'takes no'} leaker size")
    w_leaker, l_leaker = leaker if shared else (W_LEAKER, L)
    plan = grid_plan(arrangement, w_n, w_series, w_diode, w_p, gap, w_leaker)
    builder = placed(plan)
    sites = int(round(builder.width / tp.SITE_WIDTH))
    verdict = {"area_um2": round(builder.width * tp.HEIGHT, 4), "sites": sites}
    reasons = not_drawn(plan, builder, l_p, l_leaker)
    if reasons:
        return dict(verdict, wired=False, tracks=[], why=f"not drawn: {'; '.join(reasons)}")
    return dict(verdict, **wired_verdict(plan, gds_dir))
