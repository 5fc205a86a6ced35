"""Routing proof of the adders: an 8-bit ripple chain and a 6 by 6 array of each, placed and routed with taps
and a power grid, beside the same blocks of kit cells on the stock platform."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from oscvsl import template as tp

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "routecheck"
SCRIPT = ROOT / "scripts" / "routecheck" / "route.tcl"
# our own libraries and their adders, merged and judged by the routed check
ADDERS = {"oscvsl": "fa_cvsl_1", "lscvsl": "fa_lscvsl_1", "mirror": "fa_mirror_1"}
LIBRARIES = (*ADDERS, "kit")
DUAL_RAIL = ("oscvsl", "lscvsl")
BLOCKS = {"chain8": {"utilization": 50, "aspect": 0.3}, "array6": {"utilization": 50, "aspect": 1.0}}
ROW_CELLS = (*ADDERS.values(), "tap_1", "fill_1")
MIXED_ROW = 2              # the row of the low-swing array whose even columns are fa_cvsl_1
# fa_lscvsl_1 is 42 sites wide, and at 50 % the row pieces between taps left one chain adder no place
LOW_SWING_UTILIZATION = 40
OPENROAD_MINUTES = 20
SIGNOFF_MINUTES = 20


class RouteCheckError(Exception):
    pass


# NETLISTS
def chain_adders(bits=8):
    """(instance, A, B, C, S, CO) of a ripple chain, on single-rail net names."""
    adders = []
    for bit in range(bits):
        carry_in = "CI" if bit == 0 else f"c{bit}"
        carry_out = "CO" if bit == bits - 1 else f"c{bit + 1}"
        adders.append((f"u{bit}", f"A{bit}", f"B{bit}", carry_in, f"S{bit}", carry_out))
    return adders


def array_adders(size=6):
    """A carry-save array: B from the sum of the adder above and to the right, C from the carry above."""
    adders = []
    for row in range(size):
        for column in range(size):
            b = f"b_{row}_{column}" if row == 0 or column == size - 1 else f"s_{row - 1}_{column + 1}"
            c = f"ci_{row}_{column}" if row == 0 else f"co_{row - 1}_{column}"
            adders.append((f"u_{row}_{column}", f"a_{row}_{column}", b, c, f"s_{row}_{column}",
                           f"co_{row}_{column}"))
    return adders


def ports(adders):
    """Inputs that no adder drives and outputs that no adder reads."""
    driven = {net for adder in adders for net in adder[4:]}
    read = {net for adder in adders for net in adder[1:4]}
    inputs = [net for net in dict.fromkeys(n for adder in adders for n in adder[1:4]) if net not in driven]
    outputs = [net for net in dict.fromkeys(n for adder in adders for n in adder[4:]) if net not in read]
    return inputs, outputs


def adders_of(block):
    if block == "chain8":
        return chain_adders(8)
    if block == "array6":
        return array_adders(6)
    raise RouteCheckError(f"no block {block}")


def verilog(block, library):
    """Structural Verilog of a block: our dual-rail adders with both rails, fa_mirror_1 or the kit-cell adder on
    single rails."""
    if library not in LIBRARIES:
        raise RouteCheckError(f"no library {library}")
    adders = adders_of(block)
    inputs, outputs = ports(adders)
    internal = [net for net in dict.fromkeys(n for adder in adders for n in adder[4:]) if net not in outputs]
    name = module_name(block, library)
    rails = (lambda net: [net, f"{net}_N"]) if library in DUAL_RAIL else (lambda net: [net])
    port_list = [p for net in inputs + outputs for p in rails(net)]
    lines = [f"// written by oscvsl.routecheck: {block} of {library} cells",
             f"module {name} ({', '.join(port_list)});"]
    lines += [f"  input {', '.join(p for net in inputs for p in rails(net))};",
              f"  output {', '.join(p for net in outputs for p in rails(net))};"]
    if internal:
        lines.append(f"  wire {', '.join(p for net in internal for p in rails(net))};")
    for instance, a, b, c, s, co in adders:
        if library in DUAL_RAIL:
            pins = [("A", a), ("A_N", f"{a}_N"), ("B", b), ("B_N", f"{b}_N"), ("C", c), ("C_N", f"{c}_N"),
                    ("S", s), ("S_N", f"{s}_N"), ("CO", co), ("CO_N", f"{co}_N")]
            lines.append(cell_line(adder_cell(block, library, instance), instance, pins))
        elif library in ADDERS:
            pins = [("A", a), ("B", b), ("C", c), ("S", s), ("CO", co)]
            lines.append(cell_line(adder_cell(block, library, instance), instance, pins))
        else:
            # P = A ^ B, S = P ^ C, CO = !(A B + P C) inverted
            p, co_b = f"{instance}_p", f"{instance}_co_b"
            lines.append(f"  wire {p}, {co_b};")
            lines.append(cell_line("sg13g2_xor2_1", f"{instance}_xor_p", [("A", a), ("B", b), ("X", p)]))
            lines.append(cell_line("sg13g2_xor2_1", f"{instance}_xor_s", [("A", p), ("B", c), ("X", s)]))
            lines.append(cell_line("sg13g2_a22oi_1", f"{instance}_aoi",
                                   [("A1", a), ("A2", b), ("B1", p), ("B2", c), ("Y", co_b)]))
            lines.append(cell_line("sg13g2_inv_1", f"{instance}_inv", [("A", co_b), ("Y", co)]))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cell_line(cell, instance, pins):
    return f"  {cell} {instance} ({', '.join(f'.{pin}({net})' for pin, net in pins)});"


def adder_cell(block, library, instance):
    """The library's adder, but fa_cvsl_1 in the mixed row of the lscvsl array."""
    if library == "lscvsl" and block == "array6":
        row, column = (int(part) for part in instance.split("_")[1:])
        if row == MIXED_ROW and column % 2 == 0:
            return "fa_cvsl_1"
    return ADDERS[library]


def utilization(block, library):
    return LOW_SWING_UTILIZATION if library == "lscvsl" else BLOCKS[block]["utilization"]


def module_name(block, library):
    return {"oscvsl": block, "lscvsl": f"ls_{block}", "mirror": f"mi_{block}"}.get(library, f"kit_{block}")


# LOGS AND REPORTS
def violations(log_text):
    """Violations after each detailed-routing iteration; the last is the block's figure."""
    counts = [int(n) for n in re.findall(r"Number of violations = (\d+)\.", log_text)]
    if not counts:
        raise RouteCheckError("the detailed router printed no violation count")
    if "Complete detail routing" not in log_text:
        raise RouteCheckError("the detailed router did not finish")
    return counts


def route_seconds(log_text):
    found = re.findall(r"^detailed_route_seconds (\d+(?:\.\d+)?)$", log_text, re.M)
    if len(found) != 1:
        raise RouteCheckError("the run printed no single detailed_route_seconds line")
    return float(found[0])


def routed_verdict(report_path, folder):
    """Status of signoff's routed check, its items, and the markers of the kit's DRC in its reports."""
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise RouteCheckError(f"{report_path}: no signoff report") from None
    except json.JSONDecodeError as error:
        raise RouteCheckError(f"{report_path}: not JSON ({error})") from None
    check = report.get("checks", {}).get("routed")
    if not isinstance(check, dict) or "status" not in check or "items" not in check:
        raise RouteCheckError(f"{report_path}: no routed check")
    databases = sorted(Path(folder).glob("*.lyrdb"))
    if check["status"] != "error" and not databases:
        raise RouteCheckError(f"{folder}: the routed check left no DRC report")
    return {"status": check["status"], "items": {item["name"]: item["text"] for item in check["items"]},
            "drc_markers": sum(drc_markers(path) for path in databases)}


def drc_markers(path):
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise RouteCheckError(f"{path}: not a report database ({error})") from None
    return database.num_items()


# RUNS
def place_and_route(block, library, out):
    folder = Path(out) / module_name(block, library)
    folder.mkdir(parents=True, exist_ok=True)
    name = module_name(block, library)
    (folder / f"{name}.v").write_text(verilog(block, library))
    environment = dict(os.environ, ROUTE_ROW_CELLS=" ".join(ROW_CELLS) if library in ADDERS else "",
                       ROUTE_DESIGN=name, ROUTE_OUT=str(folder),
                       ROUTE_UTILIZATION=str(utilization(block, library)), ROUTE_ASPECT=str(BLOCKS[block]["aspect"]),
                       ROUTE_TAP_DISTANCE=f"{tp.TAP_DISTANCE:.2f}")
    start = time.monotonic()
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=OPENROAD_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RouteCheckError(f"{name}: OpenROAD took over {OPENROAD_MINUTES} minutes") from None
    seconds = time.monotonic() - start
    (folder / "openroad.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR ", result.stdout, re.M):
        raise RouteCheckError(f"{name}: OpenROAD failed, see {folder / 'openroad.log'}")
    counts = violations(result.stdout)
    return {"block": block, "library": library, "design": name, "iterations": counts, "violations": counts[-1],
            "route_s": route_seconds(result.stdout), "openroad_s": round(seconds, 1),
            "instances": instances(folder / f"{name}.def")}


def instances(def_path):
    text = Path(def_path).read_text()
    found = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not found:
        raise RouteCheckError(f"{def_path}: no COMPONENTS section")
    masters = re.findall(r"^\s+- \S+ (\S+) ", found.group(2), re.M)
    if len(masters) != int(found.group(1)):
        raise RouteCheckError(f"{def_path}: {len(masters)} components read of {found.group(1)}")
    return dict(sorted({m: masters.count(m) for m in set(masters)}.items()))


def merge_gds(design, folder):
    """The routed DEF with the row cells' GDS in place of their LEF views."""
    folder = Path(folder)
    stock = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    technology = db.Technology()
    technology.load(str(stock / "sg13g2.lyt"))
    options = technology.load_layout_options
    options.lefdef_config.map_file = str(stock / "sg13g2.map")
    options.lefdef_config.read_lef_with_def = False
    options.lefdef_config.lef_files = [
        str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
        str(ROOT / "lef" / "site.lef")] + [str(ROOT / "lef" / f"{cell}.lef") for cell in ROW_CELLS]
    layout = db.Layout()
    layout.read(str(folder / f"{design}.def"), options)
    top = layout.cell(design)
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    for cell in ROW_CELLS:
        layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(design).copy_tree(top)
    empty = [cell.name for cell in merged.each_cell() if cell.is_empty()]
    if empty:
        raise RouteCheckError(f"{design}: no GDS for {', '.join(empty)}")
    merged.write(str(folder / f"{design}.gds"))


def routed_check(block, out):
    """signoff's routed check on the block, through its own configuration."""
    config = ROOT / "signoff" / f"routecheck_{block}.toml"
    if not config.exists():
        raise RouteCheckError(f"{config}: missing")
    try:
        result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "routed"], cwd=ROOT,
                                capture_output=True, text=True, timeout=SIGNOFF_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RouteCheckError(f"{block}: signoff took over {SIGNOFF_MINUTES} minutes") from None
    (Path(out) / block / "signoff.log").write_text(result.stdout + result.stderr)
    work = ROOT / "build" / "signoff" / f"routecheck-{block}"
    return routed_verdict(work / "report.json", work / "routed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--libraries", nargs="+", default=list(LIBRARIES), choices=LIBRARIES)
    args = parser.parse_args(argv)
    records = []
    try:
        for block in args.blocks:
            if block not in BLOCKS:
                raise RouteCheckError(f"no block {block}")
            for library in args.libraries:
                record = place_and_route(block, library, args.out)
                if library in ADDERS:
                    merge_gds(record["design"], Path(args.out) / record["design"])
                    record["routed"] = routed_check(record["design"], args.out)
                records.append(record)
    except RouteCheckError as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "routecheck.json").write_text(json.dumps(records, indent=1) + "\n")
    print(table(records))
    print(f"wrote {Path(args.out) / 'routecheck.json'}")
    failed = [r["design"] for r in records if r["violations"] or r.get("routed", {}).get("status", "pass") != "pass"]
    if failed:
        parser.exit(1, f"{parser.prog}: not routed clean: {', '.join(failed)}\n")


def table(records):
    lines = ["| block | cells | instances | violations after each iteration | routed check | DRC markers "
             "| detailed route s | OpenROAD s |", "|---|---|---|---|---|---|---|---|"]
    for r in records:
        routed = r.get("routed")
        lines.append(f"| {r['block']} | {r['library']} | {sum(r['instances'].values())} "
                     f"| {', '.join(map(str, r['iterations']))} "
                     f"| {routed['status'] if routed else 'not judged'} "
                     f"| {routed['drc_markers'] if routed else '-'} | {r['route_s']:.0f} | {r['openroad_s']:.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
