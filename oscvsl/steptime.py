"""Runs one build step and books its core-seconds, or prints the booked steps of one run."""

import argparse
import datetime
import os
import resource
import subprocess
import sys
import time

import numpy as np

LOG = os.path.join("build", "steps.tsv")
RUN = "OSCVSL_RUN"  # environment variable naming the run of make
FIELDS = "run, step, core-s, wall-s, status"


def run(name, step, command):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    os.makedirs(os.path.dirname(LOG), exist_ok=True)
    with open(LOG, "a") as log:
        log.write(f"{name}\t{step}\t{core:.1f}\t{wall:.1f}\t{result.returncode}\n")
    return result.returncode


def read(path, name):
    runs = {}
    with open(path) as log:
        for number, line in enumerate(log, 1):
            fields = line.rstrip("\n").split("\t")
            garbled = ValueError(f"{path}:{number}: expected {FIELDS}")
            if len(fields) != 5 or not fields[0] or not fields[1]:
                raise garbled
            try:
                core, wall, status = float(fields[2]), float(fields[3]), int(fields[4])
            except ValueError:
                raise garbled from None
            booked, step = fields[0], fields[1]
            total = runs.setdefault(booked, {}).setdefault(step, [0.0, 0.0, 0])
            total[0] += core
            total[1] += wall
            total[2] = total[2] or status
    if not runs:
        raise ValueError(f"{path}: no steps booked")
    if name not in runs:
        raise ValueError(f"{path}: run {name} has no steps booked, the last run booked is {booked}")
    return runs[name]


# CHARACTERISATION PROJECTION
# the plan's twelve cells: inputs set independently, characterisation states, transistors
PLANNED = {
    "fa_cvsl_1": (3, 1, 22), "fa_lscvsl_1": (3, 2, 30), "fa_mirror_1": (3, 1, 28), "inv_1": (1, 1, 2),
    "tap_1": (0, 1, 0), "fill_1": (0, 1, 0), "and2_cvsl_1": (2, 1, 6), "xor2_cvsl_1": (2, 1, 8),
    "dr_1": (1, 1, 4), "buf_2": (1, 1, 4), "tiehi_1": (0, 1, 2), "tielo_1": (0, 1, 2),
}
CORNERS = ("tt", "ss")
CHARACTERISATION = "characterisation"
BUDGET_CORE_S = 24 * 60


def weight(cell):
    """Transient points of a cell, each moving input in every side state, times its transistors."""
    inputs, states, transistors = PLANNED[cell]
    return inputs * 2 ** max(inputs - 1, 0) * states * transistors


def projection(steps):
    """Core-seconds of characterisation for every planned cell at every corner, measured or projected.

    A straight line through the measured cells' core-seconds a corner against their weight projects
    the unbuilt cells; a cell with no transient costs what the dearest such measured cell did."""
    measured = {}
    for step, (core, _, _) in steps.items():
        parts = step.split(":")
        if parts[0] != CHARACTERISATION:
            continue
        if len(parts) != 3 or parts[1] not in CORNERS or parts[2] not in PLANNED:
            raise ValueError(f"step {step}: expected {CHARACTERISATION}:CORNER:CELL of a planned cell")
        measured.setdefault(parts[2], {})[parts[1]] = core
    if not measured:
        return []
    for cell, corners in measured.items():
        if set(corners) != set(CORNERS):
            raise ValueError(f"{cell} is booked at {sorted(corners)}, not at every corner {list(CORNERS)}")
    per_corner = {cell: sum(corners.values()) / len(CORNERS) for cell, corners in measured.items()}
    fitted = [(weight(cell), core) for cell, core in per_corner.items() if weight(cell)]
    fixed = {cell: core for cell, core in per_corner.items() if not weight(cell)}
    if len({w for w, _ in fitted}) < 2 or not fixed:
        raise ValueError("the projection needs two measured cells of unequal weight and one with no transient")
    slope, intercept = np.polyfit([w for w, _ in fitted], [core for _, core in fitted], 1)
    if slope <= 0:
        raise ValueError(f"measured core-seconds do not grow with weight (slope {slope:.3g})")
    fixed_cell = max(fixed, key=fixed.get)
    rows = []
    for cell in PLANNED:
        if cell in measured:
            rows.append((cell, sum(measured[cell].values()), "measured"))
        elif weight(cell):
            rows.append((cell, max(intercept + slope * weight(cell), 0.0) * len(CORNERS), "projected"))
        else:
            rows.append((cell, fixed[fixed_cell] * len(CORNERS), f"as {fixed_cell}"))
    return rows


# BUDGET
# rows of the plan's CI budget: core-seconds, minutes on two cores, and the steps booked against each
BUDGET = (
    ("set-up and unit tests", 2 * 60, 2, ("unit",)),
    ("netlists, GDS, LEF, extraction", 4 * 60, 2, ("netlists", "gds", "lef", "extract")),
    ("characterisation, tt and ss", 24 * 60, 12, (CHARACTERISATION, "liberty", "verilog")),
    ("benches, studies and the output-region bench", 10 * 60, 5, ("bench",)),
    ("routed block", 24 * 60, 14, ("routing",)),
    ("signoff run", 40 * 60, 20, ("signoff",)),
)
OUTSIDE_CI = ("sizing", "routecheck", "add8-kit")


def budget(steps):
    """Core-seconds of each budget row, and of the steps that CI does not run; an unknown step is an error."""
    rows = {name: 0.0 for name, _, _, _ in BUDGET}
    outside = 0.0
    for step, (core, _, _) in steps.items():
        kind = step.split(":")[0]
        owners = [name for name, _, _, kinds in BUDGET if kind in kinds]
        if owners:
            rows[owners[0]] += core
        elif kind in OUTSIDE_CI:
            outside += core
        else:
            raise ValueError(f"step {step}: no row of the budget")
    return rows, outside


def started(name):
    """The start of a run of make, from its name."""
    try:
        return datetime.datetime.strptime(name.split("-")[0], "%Y%m%dT%H%M%SZ").replace(tzinfo=datetime.timezone.utc)
    except ValueError:
        raise ValueError(f"run {name!r} does not begin with its start time") from None


def report(path, name, now=None):
    steps = read(path, name)
    lines = [f"run {name}", "", "| step | core-s | wall-s | core-s over two cores |", "|---|---|---|---|"]
    for step, (core, wall, status) in steps.items():
        mark = "" if status == 0 else " (failed)"
        lines.append(f"| {step}{mark} | {core:.0f} | {wall:.0f} | {core / 2:.0f} |")
    core = sum(v[0] for v in steps.values())
    wall = sum(v[1] for v in steps.values())
    lines.append(f"| total | {core:.0f} | {wall:.0f} | {core / 2:.0f} |")
    if now is not None:
        elapsed = (now - started(name)).total_seconds()
        ratio = f", {elapsed / (core / 2):.2f} times the core-seconds over two cores" if core > 0 else ""
        lines += ["", f"wall time from the start of the run to this report: {elapsed:.0f} s{ratio}"]
        cores = sorted(os.sched_getaffinity(0))
        lines.append(f"cores this report may run on: {len(cores)} ({', '.join(map(str, cores))})")
    booked, outside = budget(steps)
    lines += ["", "| budget row | core-s | budget core-s | two cores, min | budget, min |", "|---|---|---|---|---|"]
    for name, limit, minutes, _ in BUDGET:
        mark = " (over)" if booked[name] > limit else ""
        lines.append(f"| {name}{mark} | {booked[name]:.0f} | {limit} | {booked[name] / 120:.1f} | {minutes} |")
    if outside:
        lines.append(f"| outside CI | {outside:.0f} | - | {outside / 120:.1f} | - |")
    rows = projection(steps)
    if rows:
        lines += ["", f"characterisation of the plan's {len(PLANNED)} cells at {', '.join(CORNERS)}", "",
                  "| cell | core-s | source |", "|---|---|---|"]
        lines += [f"| {cell} | {value:.0f} | {source} |" for cell, value, source in rows]
        total = sum(value for _, value, _ in rows)
        lines.append(f"| total | {total:.0f} | {total / 2 / 60:.1f} min on two cores, "
                     f"budget {BUDGET_CORE_S / 2 / 60:.0f} min |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", help="step name, or 'report' followed by [LOG] [--run NAME]")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    if args.step == "report":
        reporting = argparse.ArgumentParser(prog=f"{parser.prog} report")
        reporting.add_argument("log", nargs="?", default=LOG)
        reporting.add_argument("--run", default=os.environ.get(RUN), help=f"run to report, by default ${RUN}")
        options = reporting.parse_args(args.command)
        if not options.run:
            parser.error(f"no run to report: pass --run NAME or set {RUN}")
        try:
            print(report(options.log, options.run, now=datetime.datetime.now(datetime.timezone.utc)))
        except (OSError, ValueError) as error:
            parser.exit(1, f"{parser.prog}: {error}\n")
        return 0

    # book only rows that name their run
    name = os.environ.get(RUN, "")
    if not name or "\t" in name or "\n" in name:
        parser.error(f"{RUN} must name the run of make, without tabs or newlines")
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    return run(name, args.step, command)


if __name__ == "__main__":
    sys.exit(main())
