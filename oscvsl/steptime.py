"""Runs one build step and books its core-seconds, or prints the booked steps of one run."""

import argparse
import os
import resource
import subprocess
import sys
import time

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


def report(path, name):
    steps = read(path, name)
    lines = [f"run {name}", "", "| step | core-s | wall-s | core-s over two cores |", "|---|---|---|---|"]
    for step, (core, wall, status) in steps.items():
        mark = "" if status == 0 else " (failed)"
        lines.append(f"| {step}{mark} | {core:.0f} | {wall:.0f} | {core / 2:.0f} |")
    core = sum(v[0] for v in steps.values())
    wall = sum(v[1] for v in steps.values())
    lines.append(f"| total | {core:.0f} | {wall:.0f} | {core / 2:.0f} |")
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
            print(report(options.log, options.run))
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
