import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from oscvsl.routecheck import RouteCheckError, violations

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "block" / "report.tcl"
KIT_CONFIG = ROOT / "blocks" / "add8_kit" / "config.mk"
KIT_SDC = ROOT / "blocks" / "add8" / "constraint.sdc"
KIT_DESIGN = "add8_kit"
KIT_PLATFORM = "ihp-sg13g2"
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_INPUTS = ("blocks/add8_kit", "blocks/add8/constraint.sdc", "scripts/block/report.tcl", "oscvsl/blockreport.py")
FLOW_FOLDERS = ("results", "logs", "reports", "objects")
REPORT_MINUTES = 10
FLOW_MINUTES = 60
UTILIZATION_TOLERANCE = 1e-4

# OUTPUT OF report.tcl
TEXT = ("openroad_version", "design", "liberty", "path_group", "path_startpoint", "path_start_clock",
        "path_endpoint", "path_end_clock")
COUNTS = ("cell_count", "tap_count", "fill_count", "unannotated_drivers", "unloaded_drivers", "partially_unannotated_drivers",
          "inputs_without_delay", "outputs_without_delay", "unconstrained_endpoints", "path_groups")
NUMBERS = ("cell_area", "tap_area", "core_area", "die_area", "utilization", "path_arrival_ns", "leakage_w")
# "none" and "unconstrained" stand for a path without a required time
PATH_NUMBERS = ("path_required_ns", "path_slack_ns")
LINE = re.compile(r"^([a-z][a-z0-9_]*(?:\.\S+)?) = (.*)$")
COUNT = re.compile(r"^\d+$")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?$")


class BlockReportError(Exception):
    pass


def parse(text):
    """Figures of one report.tcl run; every figure must be there exactly once and read as its kind."""
    values = {}
    cells = {}
    for line in text.splitlines():
        found = LINE.match(line)
        if not found:
            continue
        name, value = found.group(1), found.group(2).strip()
        if name.startswith("cells."):
            master = name[len("cells."):]
            if master in cells:
                raise BlockReportError(f"{name}: given twice")
            cells[master] = read_count(name, value)
            continue
        if name in values:
            raise BlockReportError(f"{name}: given twice")
        if name in TEXT:
            if not value or " " in value:
                raise BlockReportError(f"{name}: not a name: {value!r}")
            values[name] = value
        elif name in COUNTS:
            values[name] = read_count(name, value)
        elif name in NUMBERS:
            values[name] = read_number(name, value)
        elif name in PATH_NUMBERS:
            values[name] = value if value in ("none", "unconstrained") else read_number(name, value)
        else:
            raise BlockReportError(f"{name}: not a figure of report.tcl")
    missing = [name for name in TEXT + COUNTS + NUMBERS + PATH_NUMBERS if name not in values]
    if missing:
        raise BlockReportError(f"missing from the report: {', '.join(missing)}")
    values["cells"] = dict(sorted(cells.items()))
    return values


def read_count(name, value):
    if not COUNT.match(value):
        raise BlockReportError(f"{name}: not a count: {value!r}")
    return int(value)


def read_number(name, value):
    if not NUMBER.match(value):
        raise BlockReportError(f"{name}: not a number: {value!r}")
    return float(value)


def judge(values):
    """The figures of one corner, or an error when the block is not fully timed or the figures disagree."""
    for name in ("unannotated_drivers", "partially_unannotated_drivers", "inputs_without_delay",
                 "outputs_without_delay", "unconstrained_endpoints"):
        if values[name]:
            raise BlockReportError(f"{name} = {values[name]}")
    if values["path_groups"] != 1:
        raise BlockReportError(f"{values['path_groups']} path groups reported, one expected")
    if values["path_group"] == "unconstrained" or not isinstance(values["path_slack_ns"], float):
        raise BlockReportError(f"the worst path {values['path_startpoint']} to {values['path_endpoint']} "
                               "is unconstrained")
    for side in ("path_start_clock", "path_end_clock"):
        if values[side] != values["path_group"]:
            raise BlockReportError(f"{side} is {values[side]}, the path group {values['path_group']}")
    if not isinstance(values["path_required_ns"], float):
        raise BlockReportError("the worst path has no required time")
    if sum(values["cells"].values()) != values["cell_count"]:
        raise BlockReportError(f"cells by master add up to {sum(values['cells'].values())}, "
                               f"cell_count is {values['cell_count']}")
    if values["core_area"] <= 0:
        raise BlockReportError("the core has no area")
    utilization = (values["cell_area"] + values["tap_area"]) / values["core_area"]
    if not math.isclose(utilization, values["utilization"], abs_tol=UTILIZATION_TOLERANCE):
        raise BlockReportError(f"utilization {values['utilization']} is not (cell + tap area) / core area "
                               f"= {utilization:.5f}")
    return values


def worst(corners):
    """Name of the corner whose worst path has the least slack."""
    if not corners:
        raise BlockReportError("no corner to compare")
    return min(corners, key=lambda name: corners[name]["path_slack_ns"])


# RUNS
def corner_name(liberty):
    return Path(liberty).name.removesuffix(".lib")


def report(netlist, spef, liberty, odb, sdc, log=None):
    """One report.tcl run on one corner, judged."""
    inputs = {"REPORT_NETLIST": netlist, "REPORT_SPEF": spef, "REPORT_LIBERTY": liberty, "REPORT_ODB": odb,
              "REPORT_SDC": sdc}
    for name, path in inputs.items():
        if not Path(path).is_file():
            raise BlockReportError(f"{name.removeprefix('REPORT_').lower()}: no file {path}")
    environment = dict(os.environ, **{name: str(Path(path).resolve()) for name, path in inputs.items()})
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(SCRIPT)], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=REPORT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BlockReportError(f"report.tcl took over {REPORT_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    if log:
        Path(log).write_text(output)
    if result.returncode != 0 or re.search(r"^\[ERROR ", output, re.M):
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise BlockReportError(f"report.tcl failed on {corner_name(liberty)}: {last[0]}")
    return judge(parse(result.stdout))


def check_route(log_text):
    """Violations after each detailed-routing iteration, from the flow's route log; the last must be none."""
    try:
        counts = violations(log_text)
    except RouteCheckError as error:
        raise BlockReportError(f"the flow's route log has no finished detailed routing: {error}") from None
    if counts[-1]:
        raise BlockReportError(f"{counts[-1]} routing violations left after detailed routing")
    return counts


def run_name():
    """The commit the run is on, whether the files it reads differ from it, and the date."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *KIT_INPUTS], cwd=ROOT, capture_output=True,
                            text=True)
    if commit.returncode != 0 or status.returncode != 0:
        raise BlockReportError("git cannot name the commit of the run")
    return {"commit": commit.stdout.strip(), "inputs_changed": bool(status.stdout.strip()),
            "run": os.environ.get("OSCVSL_RUN"),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")}


def kit(out, jobs):
    """The kit's add8 through the stock platform, then its report at the typical corner."""
    if "FLOW_HOME" not in os.environ:
        raise BlockReportError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)
    name = run_name()

    # FLOW
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={KIT_CONFIG}", f"WORK_HOME={out}",
               f"JOBS={jobs}"]
    # The flow's steps run in order with JOBS threads each, so a calling make's jobserver is not passed on.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS")}
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                                timeout=FLOW_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BlockReportError(f"the flow took over {FLOW_MINUTES} minutes") from None
    seconds = time.monotonic() - start
    (out / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockReportError(f"the flow failed, see {out / 'flow.log'}")
    logs = out / "logs" / KIT_PLATFORM / KIT_DESIGN / "base"
    results = out / "results" / KIT_PLATFORM / KIT_DESIGN / "base"
    try:
        iterations = check_route((logs / "5_2_route.log").read_text())
    except FileNotFoundError:
        raise BlockReportError(f"{logs / '5_2_route.log'}: missing") from None

    # REPORT
    liberty = flow_home / "platforms" / KIT_PLATFORM / "lib" / KIT_LIBERTY
    corner = corner_name(liberty)
    values = report(results / "6_final.v", results / "6_final.spef", liberty, results / "6_final.odb", KIT_SDC,
                    log=out / f"report_{corner}.log")
    record = {"block": KIT_DESIGN, "config": str(KIT_CONFIG.relative_to(ROOT)), "cores": jobs,
              "flow_s": round(seconds, 1), "route_violations": iterations, **name,
              "corners": {corner: values}, "worst_corner": corner}
    (out / "report.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def table(corners):
    lines = ["| corner | cell area um2 | cells | taps | core area um2 | utilisation | worst path | arrival ns "
             "| slack ns | leakage nW |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, v in corners.items():
        lines.append(f"| {corner} | {v['cell_area']:.2f} | {v['cell_count']} | {v['tap_count']} "
                     f"| {v['core_area']:.1f} | {100 * v['utilization']:.1f} % "
                     f"| {v['path_startpoint']} to {v['path_endpoint']} | {v['path_arrival_ns']:.4f} "
                     f"| {v['path_slack_ns']:.4f} | {v['leakage_w'] * 1e9:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a routed block: area, worst path and leakage.")
    commands = parser.add_subparsers(dest="command", required=True)
    kit_parser = commands.add_parser("kit", help="route the kit's add8 on the stock platform and report it")
    kit_parser.add_argument("--out", default=str(ROOT / "build" / KIT_DESIGN))
    kit_parser.add_argument("--jobs", type=int, default=1)
    report_parser = commands.add_parser("report", help="report a routed block, one corner for each Liberty")
    for name in ("netlist", "spef", "odb", "sdc"):
        report_parser.add_argument(f"--{name}", required=True)
    report_parser.add_argument("--liberty", required=True, action="append")
    report_parser.add_argument("--out", help="folder for report.json and the logs")
    args = parser.parse_args(argv)
    try:
        if args.command == "kit":
            record = kit(args.out, args.jobs)
            corners = record["corners"]
            written = Path(args.out) / "report.json"
        else:
            out = Path(args.out) if args.out else None
            if out:
                out.mkdir(parents=True, exist_ok=True)
            corners = {}
            for liberty in args.liberty:
                corner = corner_name(liberty)
                if corner in corners:
                    raise BlockReportError(f"{corner}: given twice")
                log = out / f"report_{corner}.log" if out else None
                corners[corner] = report(args.netlist, args.spef, liberty, args.odb, args.sdc, log=log)
            record = {"corners": corners, "worst_corner": worst(corners)}
            written = out / "report.json" if out else None
            if written:
                written.write_text(json.dumps(record, indent=1) + "\n")
    except BlockReportError as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    print(table(corners))
    print(f"worst corner: {record['worst_corner']}")
    if written:
        print(f"wrote {written}")


if __name__ == "__main__":
    sys.exit(main())
