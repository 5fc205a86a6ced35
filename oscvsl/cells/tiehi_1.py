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


def grid_plan():
    """The NMOS diode at the left edge, the PMOS pull-up over it."""
    nmos = Strip("n", W_N, [Device("MN1", "n1", "n1", "VSS")], x=round(tp.PMOS_SIDE_MARGIN - GATE_SHIFT, 4))
    pmos = Strip("p", W_P, [Device("MP1", "n1", "VDD", "H")], over=(0, 0, GATE_SHIFT))
    return CellPlan(
        name="tiehi_1",
        strips=[nmos, pmos],
        pins=[Pin("H", None, None)],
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
        raise grid.WiringError(f"tiehi_1: wired on Metal3 at y = {tracks}")
    builder.write(os.path.join(out_dir, "tiehi_1.gds"))
    return builder
