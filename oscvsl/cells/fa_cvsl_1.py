"""fa_cvsl_1: static dual-rail CVSL full adder, 18 NMOS and 4 PMOS.

Sum tree: C and C_N at the foot (sx1, sx2), B and B_N above (sy1 = B ^ C,
sy2 = its complement), A and A_N pull S_N or S down.  Carry tree: B and B_N at
the foot (cp1, cp2), C and C_N above (cy = B ^ C), A and A_N on cy; CO_N falls
through B.C or A.cy, CO through B_N.C_N or A_N.cy.  Two cross-coupled PMOS
pairs hold the rails.  Each tree is one diffusion strip along an Euler path,
the carry tree left of the sum tree, and the PMOS pairs stand at the two ends
of the row.
"""

import os
import tempfile

from oscvsl import check_template, grid, lef
from oscvsl import template as tp
from oscvsl.layout import CellBuilder, CellPlan, Device, Pin, Strip

# each output in the rails that its own tree reads
FUNCTIONS = {
    "S": "A^B^C",
    "S_N": "A_N^B_N^C_N",
    "CO": "(A&B)|(A&C)|(B&C)",
    "CO_N": "(A_N&B_N)|(A_N&C_N)|(B_N&C_N)",
}
PAIRS = {"A": "A_N", "B": "B_N", "C": "C_N"}

W_N = 1.0
W_P = 0.3
GAP = 3.36                 # um between the trees: the first of GAPS that wires at W_N and W_P
GAPS = tuple(round(k * tp.SITE_WIDTH, 2) for k in range(9))   # tried in turn by the sizing sweep
ATTEMPTS = 3
# The order of nets in which the grid router wires the cell at the first attempt: the one its third
# attempt reached from the shortest-first order.  Starting there draws the same cell in a third of the time.
ORDER = ("A_N", "A", "B", "C_N", "B_N", "C", "sx1", "CO", "cy", "cp1", "sx2", "sy1", "sy2", "CO_N", "S", "cp2",
         "S_N")

# Euler paths chosen for the least overlap of horizontal nets (seven at most): name, gate, left, right
CARRY = (("MN15", "C_N", "cp2", "CO"), ("MN18", "A_N", "CO", "cy"), ("MN17", "A", "cy", "CO_N"),
         ("MN13", "C", "CO_N", "cp1"), ("MN14", "C_N", "cp1", "cy"), ("MN16", "C", "cy", "cp2"),
         ("MN12", "B_N", "cp2", "VSS"), ("MN11", "B", "VSS", "cp1"))
SUM = (("MN2", "C_N", "sx2", "VSS"), ("MN1", "C", "VSS", "sx1"), ("MN3", "B_N", "sx1", "sy1"),
       ("MN5", "B", "sy1", "sx2"), ("MN6", "B_N", "sx2", "sy2"), ("MN8", "A", "sy2", "S_N"),
       ("MN7", "A_N", "S_N", "sy1"), ("MN9", "A", "sy1", "S"), ("MN10", "A_N", "S", "sy2"),
       ("MN4", "B", "sy2", "sx1"))


def tree(devices):
    return [Device(*device) for device in devices]


def grid_plan(w_n=W_N, w_p=W_P, gap=GAP):
    """The cell on the block router's grid: carry tree left of the sum tree in one NMOS row.

    Every gate runs on its own GatPoly column to a contact the router places.
    The PMOS pairs stand beyond the ends of the NMOS row, where no tree net
    has to pass under them, and gap opens room between the two trees.
    """
    carry = Strip("n", w_n, tree(CARRY), x=1.0)
    sum_ = Strip("n", w_n, tree(SUM), gap=gap)
    carry_pullup = Strip("p", w_p, [
        Device("MP3", "CO_N", "CO", "VDD"),
        Device("MP4", "CO", "VDD", "CO_N"),
    ], x=tp.PMOS_SIDE_MARGIN)
    sum_pullup = Strip("p", w_p, [
        Device("MP2", "S", "S_N", "VDD"),
        Device("MP1", "S_N", "VDD", "S"),
    ], over=(1, 10, 0.51))
    return CellPlan(
        name="fa_cvsl_1",
        strips=[carry, sum_, carry_pullup, sum_pullup],
        pins=[Pin(net, None, None) for net in
              ("A", "A_N", "B", "B_N", "C", "C_N", "S", "S_N", "CO", "CO_N")],
        layers=("GatPoly", "Metal1", "Metal2", "Metal3"),
        align=True,
    )


def draw(out_dir):
    builder, _ = grid.wire(grid_plan(), attempts=ATTEMPTS, order=ORDER)
    builder.write(os.path.join(out_dir, "fa_cvsl_1.gds"))
    return builder


def layout_verdict(w_n, w_p, l_p, gap=GAP):
    """Area, wiring and Metal3 tracks of the cell on the block router's grid at a size and gap, for the
    sizing sweep.

    A wired cell is held to the template check as well.  The placer draws
    every device at L = 0.13 um, so a longer PMOS is not drawn.
    """
    size = grid_plan(w_n, w_p, gap)
    builder = CellBuilder(size.name)
    builder.place_strips(size)
    verdict = {"area_um2": round(builder.width * tp.HEIGHT, 4), "wired": False, "tracks": []}
    if abs(l_p - 0.13) > 1e-9:
        return dict(verdict, why=f"not drawn: the placer has no PMOS of L = {l_p:g} um")
    try:
        builder, _ = grid.wire(size, attempts=ATTEMPTS)
    except grid.WiringError as error:
        return dict(verdict, why=str(error))
    except (RuntimeError, ValueError) as error:
        return dict(verdict, why=f"the generator fails: {error}")
    with tempfile.TemporaryDirectory(prefix="oscvsl-verdict-") as folder:
        builder.write(os.path.join(folder, f"{size.name}.gds"))
        lef.write_cell(size.name, folder, folder)
        found = check_template.check_cell(os.path.join(folder, f"{size.name}.gds"),
                                          os.path.join(folder, f"{size.name}.lef"),
                                          os.path.join("xschem", f"{size.name}.sym"), size.name)
    if found:
        return dict(verdict, why=f"wired, but the template check finds {len(found)} faults: {found[0]}")
    return dict(verdict, wired=True, why="wired on the grid and clean in the template check",
                tracks=grid.metal3_tracks(builder))
