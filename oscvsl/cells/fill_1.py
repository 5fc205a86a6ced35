"""fill_1: one-site filler, rails and wells only."""

import os

from oscvsl import template as tp
from oscvsl.layout import CellBuilder


def draw(out_dir):
    b = CellBuilder("fill_1")
    b.width = tp.SITE_WIDTH
    b.rails_and_wells()
    b.write(os.path.join(out_dir, "fill_1.gds"))
    return b
