"""Prints the MOS devices of a cell's netlist as `CELL = N` for the counts bench."""

import argparse
import os
import sys
from pathlib import Path

from oscvsl.schematic import netlist_devices

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"


def count(netlist, cell):
    devices = netlist_devices(netlist, cell, parasitics=True)
    return sum(devices.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--also", nargs="+", default=[], metavar="CELL",
                        help=f"more cells, each from its netlist in {EXTRACTED}")
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist given and SIGNOFF_NETLIST is not set")
    netlists = [(args.cell, args.netlist)] + [(cell, str(EXTRACTED / f"{cell}.spice")) for cell in args.also]
    try:
        totals = [(cell, count(netlist, cell)) for cell, netlist in netlists]
    except (OSError, ValueError) as error:
        print(f"counts: {error}", file=sys.stderr)
        return 1
    for cell, total in totals:
        print(f"{cell} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
