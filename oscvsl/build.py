"""Writes build/gds/CELL.gds for the cells named on the command line."""

import argparse
import importlib

from oscvsl import layout
from oscvsl.cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        module = importlib.import_module(f"oscvsl.cells.{name}")
        if hasattr(module, "draw"):
            module.draw(args.out)
        else:
            layout.build(module.PLAN, args.out)
        print(f"wrote {args.out}/{name}.gds")


if __name__ == "__main__":
    main()
