"""Runs one build step and books its core-seconds, or prints the booked steps."""

import argparse
import os
import resource
import subprocess
import sys
import time

LOG = os.path.join("build", "steps.tsv")


def run(step, command):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    os.makedirs(os.path.dirname(LOG), exist_ok=True)
    with open(LOG, "a") as log:
        log.write(f"{step}\t{core:.1f}\t{wall:.1f}\t{result.returncode}\n")
    return result.returncode


def read(path):
    steps = {}
    with open(path) as log:
        for number, line in enumerate(log, 1):
            fields = line.rstrip("\n").split("\t")
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected step, core-s, wall-s, status")
            step, core, wall, status = fields[0], float(fields[1]), float(fields[2]), int(fields[3])
            total = steps.setdefault(step, [0.0, 0.0, 0])
            total[0] += core
            total[1] += wall
            total[2] = total[2] or status
    if not steps:
        raise ValueError(f"{path}: no steps booked")
    return steps


def report(path):
    steps = read(path)
    lines = ["| step | core-s | wall-s | core-s over two cores |", "|---|---|---|---|"]
    for step, (core, wall, status) in steps.items():
        mark = "" if status == 0 else " (failed)"
        lines.append(f"| {step}{mark} | {core:.0f} | {wall:.0f} | {core / 2:.0f} |")
    core = sum(v[0] for v in steps.values())
    wall = sum(v[1] for v in steps.values())
    lines.append(f"| total | {core:.0f} | {wall:.0f} | {core / 2:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", help="step name, or 'report'")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    if args.step == "report":
        print(report(args.command[0] if args.command else LOG))
        return 0
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    return run(args.step, command)


if __name__ == "__main__":
    sys.exit(main())
