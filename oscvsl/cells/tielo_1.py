"""tielo_1: constant 0 on L, one NMOS and one PMOS.

A diode-connected PMOS holds p1, the gate of the NMOS pull-down, high, so
no gate is tied straight to a rail.  The PMOS stands over the NMOS, and one
poly line joins the two gates, as in tiehi_1.
"""

from oscvsl.cells.tiehi_1 import draw_tie, tie_plan
from oscvsl.layout import Device

FUNCTIONS = {"L": "0"}

# The order of nets in which the grid router wires the cell at the first attempt: the shortest-first order.
ORDER = ("L", "p1")


def grid_plan():
    """The NMOS pull-down at the left edge, the PMOS diode over it."""
    return tie_plan("tielo_1", "L", Device("MN1", "p1", "VSS", "L"), Device("MP1", "p1", "p1", "VDD"))


def draw(out_dir):
    return draw_tie(grid_plan(), ORDER, out_dir)

