"""tielo_1: constant 0 on L, one NMOS and one PMOS.

A diode-connected PMOS holds p1, the gate of the NMOS pull-down, high, so
no gate is tied straight to a rail.  The PMOS stands over the NMOS, and one
poly line joins the two gates.
"""

import os

from oscvsl import grid
from oscvsl import template as tp
from oscvsl.layout import CellPlan, Device, Pin, Strip

FUNCTIONS = {"L": "0"}

W_N = 0.15                 # um, the kit's least width
W_P = 0.30                 # um, the least width whose PCell fits three sites
# Below W = 0.30 um the kit's PCell stands the gate 0.03 um further from the first contact.  The PMOS moves
# right by as much to stay on the NMOS's poly line, and the NMOS starts as much further left, so that the
# PMOS keeps its side margin and the cell stays three sites wide.
GATE_SHIFT = 0.03
ATTEMPTS = 1
# The order of nets in which the grid router wires the cell at the first attempt: the shortest-first order.
ORDER = ("L", "p1")


def grid_plan():
    """The NMOS pull-down at the left edge, the PMOS diode over it."""
    nmos = Strip("n", W_N, [Device("MN1", "p1", "VSS", "L")], x=round(tp.PMOS_SIDE_MARGIN - GATE_SHIFT, 4))
    pmos = Strip("p", W_P, [Device("MP1", "p1", "p1", "VDD")], over=(0, 0, GATE_SHIFT))
    return CellPlan(
        name="tielo_1",
        strips=[nmos, pmos],
        pins=[Pin("L", None, None)],
        layers=("GatPoly", "Metal1", "Metal2", "Metal3"),
    )


def devices(plan):
    return [device for strip in plan.strips for device in strip.devices]


def draw(out_dir):
    # A plan change that ORDER no longer wires at the first attempt fails the build here.
    builder, _ = grid.wire(grid_plan(), attempts=ATTEMPTS, order=ORDER)
    # The router is given Metal3 because its pin landings need that layer, but this cell must draw none.
    tracks = grid.metal3_tracks(builder)
    if tracks:
        raise grid.WiringError(f"tielo_1: wired on Metal3 at y = {tracks}")
    builder.write(os.path.join(out_dir, "tielo_1.gds"))
    return builder
