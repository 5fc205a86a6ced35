"""Writes one Liberty file a corner from the characteriser's results, with a jinja2 template."""

import argparse
import json
import re
from pathlib import Path

import jinja2

from oscvsl.cells import MODELLED
from oscvsl.characterise import LEAST_LOAD_PF, LOAD_SHARES, SLEWS_NS, corner as read_corner

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = "liberty.lib.j2"
FILLERS = ("fill_1",)
DEFAULT_LOADS = [LEAST_LOAD_PF] + [round(0.3 * share, 5) for share in LOAD_SHARES]


class LibertyError(ValueError):
    pass


def library_name(corner):
    vdd = f"{corner['vdd']:.2f}".replace(".", "p")
    return f"oscvsl_{corner['name']}_{vdd}V_{corner['temp']:g}C"


def fmt(value):
    return f"{float(value):.6g}"


def row(values):
    return ", ".join(fmt(value) for value in values)


def sdf(when):
    """A Liberty when condition in the Verilog form that sdf_cond takes."""
    text = re.sub(r"!\s*(\w+)", r"\1 == 1'b0", when)
    text = re.sub(r"(?<![\w'])([A-Za-z_]\w*)(?! ==)(?!\w)", r"\1 == 1'b1", text)
    return text.replace("&", " && ").replace("|", " || ").replace("  ", " ")


def load(results, corner, cells):
    records = []
    for cell in cells:
        path = Path(results) / corner / f"{cell}.json"
        try:
            record = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise LibertyError(f"{path}: {error}") from None
        if record.get("cell") != cell or record.get("corner", {}).get("name") != corner:
            raise LibertyError(f"{path}: holds {record.get('cell')} at {record.get('corner')}, not {cell} at {corner}")
        if "arcs" in record:
            try:
                if list(record["slews"]) != list(SLEWS_NS):
                    raise LibertyError(f"{path}: slew index differs from the kit's")
                values = [float(state["value"]) for state in record["leakage"]]
            except (KeyError, TypeError, ValueError) as error:
                raise LibertyError(f"{path}: cannot read {error}") from None
            if not values:
                raise LibertyError(f"{path}: no leakage states")
            record["cell_leakage"] = sum(values) / len(values)
        record["filler"] = cell in FILLERS
        records.append(record)
    return records


def render(records, corner):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template(TEMPLATE)
    try:
        return template.render(name=library_name(corner), corner=corner, cells=records, slews=SLEWS_NS,
                               default_loads=DEFAULT_LOADS, fmt=fmt, row=row, sdf=sdf)
    except (jinja2.UndefinedError, KeyError, TypeError, ValueError) as error:
        raise LibertyError(f"results of {', '.join(r['cell'] for r in records)} at {corner['name']}: "
                           f"{error}") from None


def write(corner_name, results=ROOT / "build" / "char", out=ROOT / "build" / "lib", cells=MODELLED):
    corner = read_corner(corner_name)
    text = render(load(results, corner_name, cells), corner)
    path = Path(out) / f"{library_name(corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--results", default=str(ROOT / "build" / "char"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    args = parser.parse_args(argv)
    for corner in args.corners:
        try:
            print(f"wrote {write(corner, args.results, args.out)}")
        except LibertyError as error:
            parser.exit(1, f"{parser.prog}: {error}\n")


if __name__ == "__main__":
    main()
