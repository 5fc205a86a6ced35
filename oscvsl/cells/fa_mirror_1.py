"""fa_mirror_1: static single-rail mirror full adder with output inverters, 14 NMOS and 14 PMOS.

The carry stage pulls CO_N low through A.B or C.(A + B), and the sum stage
pulls S_N low through A.B.C or CO_N.(A + B + C), each mirrored in PMOS from
VDD.  An inverter on each stage gives CO and S.  Each PMOS stands over the
NMOS of its number, so every gate is one poly line from NMOS to PMOS.
"""

import os

from oscvsl import grid
from oscvsl import template as tp
from oscvsl.layout import CellPlan, Device, Pin, Strip

FUNCTIONS = {"S": "A^B^C", "CO": "(A&B)|(A&C)|(B&C)"}

W_N = 0.5                  # um, as inv_1
# The series stacks and the inverters' NMOS beside them are drawn at the least width with two contacts in
# each diffusion.  At W_N the kit's PCell puts one contact there, and the nodes inside the stacks (nc2, ns2,
# ns3), wired to nothing, keep their Metal1 under the minimum area with no room left to grow into the channel.
W_SERIES = 0.64
W_P = 0.8                  # um, as inv_1; the PMOS row holds 0.83 at most
ATTEMPTS = 1
# The order of nets in which the grid router wires the cell at the first attempt: the shortest-first order.
ORDER = ("nc2", "CO", "S", "ns3", "ns2", "pc2", "ps3", "ps2", "nc1", "ns1", "pc1", "ps1", "S_N", "CO_N", "A", "B",
         "C")

# NMOS strips from the left along Euler paths: name, gate, left, right
CARRY = (("MN1", "A", "nc1", "VSS"), ("MN2", "B", "VSS", "nc1"), ("MN3", "C", "nc1", "CO_N"))
CARRY_SERIES = (("MN4", "A", "CO_N", "nc2"), ("MN5", "B", "nc2", "VSS"), ("MN6", "CO_N", "VSS", "CO"))
SUM_SERIES = (("MN7", "S_N", "S", "VSS"), ("MN8", "C", "VSS", "ns3"), ("MN9", "B", "ns3", "ns2"),
              ("MN10", "A", "ns2", "S_N"))
SUM = (("MN11", "CO_N", "S_N", "ns1"), ("MN12", "A", "ns1", "VSS"), ("MN13", "B", "VSS", "ns1"),
       ("MN14", "C", "ns1", "VSS"))
# nets of each PMOS, from those of the NMOS under it
MIRROR = {"VSS": "VDD", "nc1": "pc1", "nc2": "pc2", "ns1": "ps1", "ns2": "ps2", "ns3": "ps3"}


def mirrored(devices):
    return [Device(f"MP{name[2:]}", gate, MIRROR.get(left, left), MIRROR.get(right, right))
            for name, gate, left, right in devices]


def grid_plan(w_n=W_N, w_series=W_SERIES, w_p=W_P):
    """Carry stage left of the sum stage, the two series strips with the inverters in the middle."""
    groups = ((CARRY, w_n), (CARRY_SERIES, w_series), (SUM_SERIES, w_series), (SUM, w_n))
    nmos = [Strip("n", width, [Device(*device) for device in devices]) for devices, width in groups]
    nmos[0].x = tp.PMOS_SIDE_MARGIN        # the PMOS over it keeps its own margin to the edge
    pmos = [Strip("p", w_p, mirrored(devices), over=(k, 0)) for k, (devices, _) in enumerate(groups)]
    return CellPlan(
        name="fa_mirror_1",
        strips=nmos + pmos,
        pins=[Pin(net, None, None) for net in ("A", "B", "C", "S", "CO")],
        layers=("GatPoly", "Metal1", "Metal2", "Metal3"),
        align=True,
    )


def devices(plan):
    return [device for strip in plan.strips for device in strip.devices]


def draw(out_dir):
    # A plan change that ORDER no longer wires at the first attempt fails the build here.
    builder, _ = grid.wire(grid_plan(), attempts=ATTEMPTS, order=ORDER)
    builder.write(os.path.join(out_dir, "fa_mirror_1.gds"))
    return builder
