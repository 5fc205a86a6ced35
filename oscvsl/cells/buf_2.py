"""buf_2: non-inverting buffer of double drive, 4 transistors.

An inverter of inv_1's size drives an output inverter of twice its width.
The PMOS row holds 0.83 um at most, so MN2 and MP2 are drawn as two fingers
each (ng = 2 in the schematic).  Each PMOS stands over the NMOS of its
number, so every gate is one poly line from NMOS to PMOS.
"""

import os

from oscvsl import grid
from oscvsl import template as tp
from oscvsl.layout import CellPlan, Device, Pin, Strip

FUNCTIONS = {"X": "A"}

W_N = 0.5                  # um, as inv_1, and each finger of MN2
W_P = 0.8                  # um, as inv_1, and each finger of MP2; the PMOS row holds 0.83 at most
ATTEMPTS = 1
# The order of nets in which the grid router wires the cell at the first attempt: the shortest-first order.
ORDER = ("X", "A", "n1")

# NMOS strip from the left along its only Euler path: name, gate, left, right.  A finger carries the name of
# its schematic device and its own number.
NMOS = (("MN1", "A", "n1", "VSS"), ("MN2_1", "n1", "VSS", "X"), ("MN2_2", "n1", "X", "VSS"))
MIRROR = {"VSS": "VDD"}    # nets of each PMOS, from those of the NMOS under it


def grid_plan(w_n=W_N, w_p=W_P):
    """Both rows from the PMOS side margin, the pins as bars on fixed tracks.

    The pins are fixed as in inv_1 because the grid router, when it places a
    pin itself, holds a Via2's Metal3 pad over a crossing on the middle
    tracks and fails without Metal3 among its layers.  A runs on x = 0.72
    over the tracks at 1.05 and 1.47, X on x = 1.68 over 0.63 and 1.05.
    """
    nmos = Strip("n", w_n, [Device(*device) for device in NMOS], x=tp.PMOS_SIDE_MARGIN)
    pmos = Strip("p", w_p, [Device(f"MP{name[2:]}", gate, MIRROR.get(left, left), MIRROR.get(right, right))
                            for name, gate, left, right in NMOS], over=(0, 0))
    return CellPlan(
        name="buf_2",
        strips=[nmos, pmos],
        pins=[Pin("A", 0.72, 1.05, to_y=1.47), Pin("X", 1.68, 0.63, to_y=1.05)],
        layers=("GatPoly", "Metal1", "Metal2"),
        align=True,
    )


def devices(plan):
    return [device for strip in plan.strips for device in strip.devices]


def draw(out_dir):
    # A plan change that ORDER no longer wires at the first attempt fails the build here.
    builder, _ = grid.wire(grid_plan(), attempts=ATTEMPTS, order=ORDER)
    builder.write(os.path.join(out_dir, "buf_2.gds"))
    return builder
