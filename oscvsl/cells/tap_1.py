"""tap_1: ties NWell to VDD and the substrate to VSS; no devices.

The N+ tie sits in a hole of the pSD band, which otherwise runs full width as
in every cell.  The pSD patch over the substrate tie runs the full width too,
so abutted taps merge.
"""

import os

from oscvsl import template as tp
from oscvsl.layout import CONT, M1_ENDCAP, CellBuilder


def draw(out_dir):
    b = CellBuilder("tap_1")
    b.width = tp.TAP_WIDTH
    w, h = b.width, tp.HEIGHT
    x0, x1 = tp.TIE_X
    cx = (x0 + x1) / 2

    b.rails()

    # wells and implant
    b.box("NWell", 0, tp.NWELL_EDGE, w, h)
    hx0, hy0, hx1, hy1 = tp.PSD_HOLE
    b.box("pSD", 0, tp.PSD_EDGE, hx0, h)
    b.box("pSD", hx1, tp.PSD_EDGE, w, h)
    b.box("pSD", hx0, tp.PSD_EDGE, hx1, hy0)
    b.box("pSD", hx0, hy1, hx1, h)
    b.box("pSD", 0, tp.PSD_TIE_Y[0], w, tp.PSD_TIE_Y[1])

    # substrate tie
    y0, y1 = tp.TIE_SUBSTRATE_Y
    cy = (y0 + y1) / 2
    b.box("Activ", x0, y0, x1, y1)
    b.box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
    b.box("Metal1", cx - 0.08, 0, cx + 0.08, cy + CONT / 2 + M1_ENDCAP, "VSS")

    # well tie
    y0, y1 = tp.TIE_NWELL_Y
    cy = (y0 + y1) / 2
    b.box("Activ", x0, y0, x1, y1)
    b.box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
    b.box("Metal1", cx - 0.08, cy - CONT / 2 - M1_ENDCAP, cx + 0.08, h, "VDD")

    b.write(os.path.join(out_dir, "tap_1.gds"))
    return b
