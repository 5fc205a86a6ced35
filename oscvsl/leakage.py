"""The leakage bench: power from every source of each cell at every legal input vector, apart from the characteriser."""

import argparse
import os
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from oscvsl.cells import MODELLED
from oscvsl.characterise import ROOT, CharacteriseError, corner, kit_paths, run_ngspice
from oscvsl.logic import cell_logic, directions

EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "leakage"
MIRROR = "fa_mirror_1"
BENCH_CELL = MIRROR        # the bench's cell in the sign-off configuration, read from signoff's extraction
ADDERS = ("fa_cvsl_1", "fa_lscvsl_1", MIRROR)
CELLS = tuple(dict.fromkeys([cell for cell in MODELLED if cell_logic(cell) is not None] + list(ADDERS)))
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LeakageError(RuntimeError):
    pass


# DECK
def vector_code(logic, state):
    return "".join("1" if state[pin] else "0" for pin in logic.free_inputs)


def deck(cell, logic, netlist, models, vdd):
    """One copy of the cell for every legal vector, each with a supply and input sources of its own, and one
    operating point."""
    ports = [port for port, _ in directions(cell)]
    lines = [f"* {cell} leakage bench, one copy a vector"] + list(models)
    lines += [f".include {Path(netlist).resolve()}", "VSS VSS 0 0"]
    names = []
    for state in logic.states():
        code = vector_code(logic, state)
        nets = {"VSS": "VSS", "VDD": f"vdd_{code}"}
        lines.append(f"VDD_{code} vdd_{code} 0 {vdd:g}")
        for pin in logic.inputs:
            nets[pin] = f"{pin}_{code}"
            lines.append(f"V{pin}_{code} {pin}_{code} 0 {vdd if state[pin] else 0:g}")
        for pin in logic.outputs:
            nets[pin] = f"{pin}_{code}"
        lines.append(f"X{code} {' '.join(nets[port] for port in ports)} {cell}")
        names += [(f"i_vdd_{code}", f"i(VDD_{code})")] + [(f"i_{pin}_{code}", f"i(V{pin}_{code})")
                                                           for pin in logic.inputs]
        names += [(f"v_{pin}_{code}", f"v({pin}_{code})") for pin in logic.outputs]
    lines += [".control", "op"]
    for name, vector in names:
        lines += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    lines += ["quit", ".endc", ".end"]
    return lines


# MEASUREMENT
def read_figures(text):
    """name = value lines of a run, every value a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LeakageError(f"cannot read {line.strip()!r}") from None
    return found


def powers(figures, logic, vdd):
    """nW from every source at each vector; every output must sit on its side of VDD/2."""
    result = {}
    for state in logic.states():
        code = vector_code(logic, state)
        wanted = [f"i_vdd_{code}"] + [f"i_{pin}_{code}" for pin in logic.inputs] + \
            [f"v_{pin}_{code}" for pin in logic.outputs]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise LeakageError(f"{logic.name}: no {missing[0]} in the run")
        for pin, high in logic.output_values(state).items():
            level = figures[f"v_{pin}_{code}"]
            if (level > vdd / 2) != high:
                raise LeakageError(f"{logic.name}: {pin} at {level:.3g} V at vector {code}")
        drivers = sum(figures[f"i_{pin}_{code}"] * (vdd if state[pin] else 0.0) for pin in logic.inputs)
        result[code] = -(figures[f"i_vdd_{code}"] * vdd + drivers) * 1e9
    return result


def worst(values):
    """(vector, value) of the largest; the first vector wins a tie."""
    if not values:
        raise LeakageError("no vectors to pick the worst from")
    return max(values.items(), key=lambda item: item[1])


def ratio(numerator, denominator):
    if denominator <= 0:
        raise LeakageError(f"worst leakage of {denominator!r} nW to divide by is not positive")
    return numerator / denominator


def cell_leakage(cell, corner_name, models, out=OUT, extracted=EXTRACTED, own=None):
    """nW at each legal vector of one cell; own maps a cell to a netlist of its own."""
    netlist = Path((own or {}).get(cell, Path(extracted) / f"{cell}.spice"))
    if not netlist.is_file():
        raise LeakageError(f"{netlist}: extracted netlist of {cell} is missing")
    logic = cell_logic(cell)
    if logic is None:
        raise LeakageError(f"{cell} has no logic")
    vdd = corner(corner_name)["vdd"]
    folder = Path(out) / corner_name / cell
    try:
        run_ngspice(folder, deck(cell, logic, netlist, models, vdd), [])
    except CharacteriseError as error:
        raise LeakageError(str(error)) from None
    return powers(read_figures((folder / "run.log").read_text()), logic, vdd)


def report(corner_name, models, out=OUT, extracted=EXTRACTED, cells=CELLS, own=None):
    """Figure lines of every cell, and the reasons of those that could not be taken."""
    lines, failures, worst_of = [], [], {}
    for cell in cells:
        try:
            values = cell_leakage(cell, corner_name, models, out, extracted, own)
        except LeakageError as error:
            failures.append(str(error))
            continue
        lines += [f"{cell}_{code or 'constant'} = {value:.6g}" for code, value in values.items()]
        vector, value = worst(values)
        worst_of[cell] = value
        lines += [f"{cell}_worst = {value:.6g}", f"{cell} leaks most at vector {vector or 'of no input'}"]
    for adder in ADDERS[:2]:
        if adder in worst_of and MIRROR in worst_of:
            lines.append(f"{adder}_to_mirror = {ratio(worst_of[adder], worst_of[MIRROR]):.4f}")
    return lines, failures


# AGAINST LIBERTY
def when_of(logic, code):
    return "&".join(pin if bit == "1" else f"!{pin}" for pin, bit in zip(logic.free_inputs, code))


def liberty_states(path, cell):
    """nW of each leakage_power group of a cell in a Liberty file, by its when."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise LeakageError(f"{path}: {error.strerror}") from None
    except Exception as error:  # liberty-parser raises several kinds
        raise LeakageError(f"{path}: {error}") from None
    unit = str(library["leakage_power_unit"]).strip('"')
    scale = {"1pW": 1e-3, "1nW": 1.0}.get(unit)
    if scale is None:
        raise LeakageError(f"{path}: leakage_power_unit {unit!r} is not 1pW or 1nW")
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise LeakageError(f"{path}: {len(groups)} cells {cell}")
    found = {}
    for group in groups[0].get_groups("leakage_power"):
        found[str(group["when"]).strip('"').replace(" ", "")] = float(group["value"]) * scale
    if not found:
        raise LeakageError(f"{path}: {cell} has no leakage_power")
    return found


def mismatches(liberty, bench, logic, tolerance=0.02):
    """Vectors whose Liberty entry is missing or lies more than tolerance from the bench."""
    found = []
    for code, value in bench.items():
        entry = liberty.get(when_of(logic, code))
        if entry is None or abs(entry - value) > tolerance * value:
            found.append((code, entry, value))
    extra = set(liberty) - {when_of(logic, code) for code in bench}
    found += [(when, liberty[when], None) for when in sorted(extra)]
    return found


# COMMANDS
def signoff_bench():
    corner_name = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    work = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (corner_name and header and work and netlist):
        raise LeakageError("SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_NETLIST must be set")
    if not Path(header).is_file():
        raise LeakageError(f"{header}: corner header is missing")
    return report(corner_name, [f".include {Path(header).resolve()}"], Path(work), own={BENCH_CELL: Path(netlist)})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="signoff's bench at one corner")
    own = commands.add_parser("run", help="one corner with the project's own model lines")
    own.add_argument("--corner", required=True)
    own.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            lines, failures = signoff_bench()
        else:
            models, _ = kit_paths()
            process = corner(args.corner)["process"]
            lines, failures = report(args.corner, [f".lib {models} mos_{process}",
                                                   f".temp {corner(args.corner)['temp']:g}"], Path(args.out))
    except (LeakageError, CharacteriseError, OSError) as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    print("\n".join(lines))
    if failures:
        parser.exit(1, "".join(f"{parser.prog}: {failure}\n" for failure in failures))


if __name__ == "__main__":
    main()
