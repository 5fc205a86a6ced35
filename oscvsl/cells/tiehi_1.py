"""tiehi_1: constant 1 on H, one NMOS and one PMOS.

A diode-connected NMOS holds n1, the gate of the PMOS pull-up, low, so no
gate is tied straight to a rail.  The PMOS stands over the NMOS, and one
poly line joins the two gates.
"""

import os

from oscvsl import grid
from oscvsl import template as tp
from oscvsl.layout import CellPlan, Device, Pin, Strip

FUNCTIONS = {"H": "1"}

W_N = 0.15                 # um, the kit's least width
W_P = 0.30                 # um, the least width whose PCell fits three sites
# Below W = 0.30 um the kit's PCell stands the gate 0.03 um further from the first contact.  The PMOS moves
# right by as much to stay on the NMOS's poly line, and the NMOS starts as much further left, so that the
# PMOS keeps its side margin and the cell stays three sites wide.
GATE_SHIFT = 0.03
ATTEMPTS = 1
# The order of nets in which the grid router wires the cell at the first attempt: the shortest-first order.
ORDER = ("H", "n1")


def tie_plan(name, output, nmos, pmos):
    """A tie cell: its NMOS at the left edge, its PMOS over it on the same poly line."""
    return CellPlan(
        name=name,
        strips=[Strip("n", W_N, [nmos], x=round(tp.PMOS_SIDE_MARGIN - GATE_SHIFT, 4)),
                Strip("p", W_P, [pmos], over=(0, 0, GATE_SHIFT))],
        pins=[Pin(output, None, None)],
        layers=("GatPoly", "Metal1", "Metal2", "Metal3"),
    )


def draw_tie(plan, order, out_dir):
    # A plan change that the order no longer wires at the first attempt fails the build here.
    builder, _ = grid.wire(plan, attempts=ATTEMPTS, order=order)
    # The router is given Metal3 because its pin landings need that layer, but a tie cell must draw none.
    tracks = grid.metal3_tracks(builder)
    if tracks:
        raise grid.WiringError(f"{plan.name}: wired on Metal3 at y = {tracks}")
    builder.write(os.path.join(out_dir, f"{plan.name}.gds"))
    return builder


def grid_plan():
    """The NMOS diode at the left edge, the PMOS pull-up over it."""
    return tie_plan("tiehi_1", "H", Device("MN1", "n1", "n1", "VSS"), Device("MP1", "n1", "VDD", "H"))


def devices(plan):
    return [device for strip in plan.strips for device in strip.devices]


def draw(out_dir):
    return draw_tie(grid_plan(), ORDER, out_dir)
