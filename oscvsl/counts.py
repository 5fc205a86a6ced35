"""Prints the MOS devices of a cell's netlist as `CELL = N` for the counts bench."""

import argparse
import os
import sys

from oscvsl.schematic import netlist_devices


def count(netlist, cell):
    devices = netlist_devices(netlist, cell, parasitics=True)
    return sum(devices.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist given and SIGNOFF_NETLIST is not set")
    try:
        total = count(args.netlist, args.cell)
    except (OSError, ValueError) as error:
        print(f"counts: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
