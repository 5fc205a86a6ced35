import argparse
import os
import sys

import klayout.db as db

from oscvsl import template as tp
from oscvsl.layout import LAYERS
from oscvsl.schematic import _placed, _records

CLASSES = {"tap_1": "CORE WELLTAP", "fill_1": "CORE SPACER"}
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
OBS_LAYERS = {"Metal1": ("Metal1", "Via1"), "Metal2": ("Metal2", "Via1", "Via2"),
              "Metal3": ("Metal3", "Via2")}
OWN_LAYERS = ("Metal2", "Metal3")   # a pin's net above its Metal1.pin
HOPS = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via2", "Metal2"))
HEADER = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
          "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", ""]


class LefError(Exception):
    pass


# GDS
def read_gds(path, cell_name):
    path = str(path)
    if not os.path.isfile(path):
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise LefError(f"{path}: cannot read GDS ({err})") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{path}: database unit is {layout.dbu} um, not 0.001")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, *names):
    shapes = db.Region()
    for name in names:
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            shapes += db.Region(cell.begin_shapes_rec(index))
    return shapes.merged()


def boundary(layout, cell):
    polygons = list(region(layout, cell, "prBoundary").each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"{cell.name}: needs exactly one prBoundary box, found {len(polygons)} polygons")
    return polygons[0].bbox()


def labels(layout, cell):
    index = layout.find_layer(*LAYERS["Metal1.text"])
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return sorted((text.string, text.x, text.y) for text in texts.each())


def pin_shapes(layout, cell):
    """Merged Metal1.pin polygons by the label that sits on them."""
    polygons = list(region(layout, cell, "Metal1.pin").each())
    owner = {}
    for name, x, y in labels(layout, cell):
        hits = [k for k, polygon in enumerate(polygons) if polygon.inside(db.Point(x, y))]
        if not hits:
            raise LefError(f"{cell.name}: label {name} at ({um(x)}, {um(y)}) "
                           "has no Metal1.pin shape under it")
        for k in hits:
            if owner.setdefault(k, name) != name:
                raise LefError(f"{cell.name}: one Metal1.pin shape carries labels {owner[k]} and {name}")
    pins = {}
    for k, polygon in enumerate(polygons):
        if k not in owner:
            raise LefError(f"{cell.name}: Metal1.pin shape at {scaled_box(polygon.bbox())} has no label")
        pins.setdefault(owner[k], []).append(polygon)
    return pins


def pin_metal(layout, cell, pins):
    """Metal2 and Metal3 of each pin's net by layer, and the faults of that wiring.

    A net grows from its Metal1.pin shapes through Via1 to Metal2 and through
    Via2 between Metal2 and Metal3 until nothing new joins.  pins holds every
    Metal1.pin polygon of a label, so Metal1 is not followed further.
    """
    vias = {name: region(layout, cell, name) for name in ("Via1", "Via2")}
    polygons = {layer: list(region(layout, cell, layer).each()) for layer in OWN_LAYERS}
    owners = {layer: [[] for _ in polygons[layer]] for layer in OWN_LAYERS}
    for name, shapes in sorted(pins.items()):
        net = {"Metal1": db.Region(shapes), "Metal2": db.Region(), "Metal3": db.Region()}
        grown = True
        while grown:
            grown = False
            for below, via, above in HOPS:
                landed = vias[via].interacting(net[below])
                for k, polygon in enumerate(polygons[above]):
                    if name not in owners[above][k] and not landed.interacting(db.Region(polygon)).is_empty():
                        owners[above][k].append(name)
                        net[above].insert(polygon)
                        grown = True

    # FAULTS
    owned = {name: {layer: [] for layer in OWN_LAYERS} for name in pins}
    faults = []
    for layer in OWN_LAYERS:
        for polygon, names in zip(polygons[layer], owners[layer]):
            if len(names) > 1:
                faults.append(f"{layer} at {scaled_box(polygon.bbox())} joins pins {' and '.join(sorted(names))}")
            elif names and layer == "Metal2":
                landed = vias["Via1"].interacting(db.Region(polygon))
                astray = [via.bbox() for via in landed.not_inside(db.Region(pins[names[0]])).each()]
                if astray:
                    first = min(astray, key=lambda b: (b.left, b.bottom))
                    faults.append(f"Via1 at {scaled_box(first)} joins Metal2 of pin {names[0]} "
                                  "to Metal1 outside its Metal1.pin")
            for name in names:
                owned[name][layer].append(polygon)
    return owned, faults


# SYMBOL
def symbol_directions(sym_path):
    try:
        records = _records(sym_path)
    except ValueError as err:
        raise LefError(f"symbol {err}") from None
    directions = {}
    for tag, fields in records:
        if tag == "B" and fields and fields[0] == "5":
            attributes = _placed(sym_path, tag, fields, 4)
            directions[attributes.get("name")] = attributes.get("dir")
    return directions


# FORMAT
def um(value):
    whole, fraction = divmod(abs(value), 1000)
    text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return "-" + text if value < 0 else text


def scaled_box(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"


def shape_lines(polygons, indent):
    simple = []
    for polygon in polygons:
        if polygon.holes():
            simple.extend(db.Region(polygon).decompose_convex_to_region().merged().each())
        else:
            simple.append(polygon)
    lines = []
    for polygon in sorted(simple, key=lambda p: (p.bbox().bottom, p.bbox().left, str(p))):
        if polygon.is_box():
            b = polygon.bbox()
            lines.append(f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        else:
            points = " ".join(f"{um(p.x)} {um(p.y)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def macro_lines(layout, cell, directions):
    box = boundary(layout, cell)
    pins = pin_shapes(layout, cell)
    if set(directions) != set(pins):
        raise LefError(f"{cell.name}: symbol pins {sorted(directions)} differ from "
                       f"labelled pins {sorted(pins)}")
    owned, faults = pin_metal(layout, cell, pins)
    if faults:
        raise LefError(f"{cell.name}: {faults[0]}")
    name = cell.name
    lines = [f"MACRO {name}", f"  CLASS {CLASSES.get(name, 'CORE')} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;",
             f"  SITE {tp.SITE_NAME} ;"]

    # PINS
    for pin in sorted(pins):
        lines.append(f"  PIN {pin}")
        if pin in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        elif directions[pin] in DIRECTIONS:
            lines += [f"    DIRECTION {DIRECTIONS[directions[pin]]} ;", "    USE SIGNAL ;"]
        else:
            raise LefError(f"{cell.name}: symbol pin {pin} has no dir=in, out or inout")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += shape_lines(pins[pin], "        ")
        for layer in OWN_LAYERS:
            if owned[pin][layer]:
                lines += [f"      LAYER {layer} ;"] + shape_lines(owned[pin][layer], "        ")
        lines += ["    END", f"  END {pin}"]

    # OBSTRUCTIONS
    covered = {"Metal1": region(layout, cell, "Metal1.pin")}
    for layer in OWN_LAYERS:
        covered[layer] = db.Region([p for metal in owned.values() for p in metal[layer]])
    obs = []
    for layer, sources in OBS_LAYERS.items():
        shapes = region(layout, cell, *sources)
        if layer in covered:
            shapes -= covered[layer]
        if not shapes.is_empty():
            obs += [f"    LAYER {layer} ;"] + shape_lines(list(shapes.merged().each()), "      ")
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    return lines + [f"END {name}", "", "END LIBRARY"]


def write_cell(cell_name, gds_dir, out_dir, symbol_dir="xschem"):
    gds_path = os.path.join(gds_dir, f"{cell_name}.gds")
    layout, cell = read_gds(gds_path, cell_name)
    directions = symbol_directions(os.path.join(symbol_dir, f"{cell_name}.sym"))
    lines = [f"# written by oscvsl.lef from {gds_path}"] + HEADER + macro_lines(layout, cell, directions)
    return write_lines(os.path.join(out_dir, f"{cell_name}.lef"), lines)


def write_site(out_dir):
    name = tp.SITE_NAME
    lines = ["# written by oscvsl.lef from oscvsl/template.py"] + HEADER + [
        f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {um(round(tp.SITE_WIDTH * 1000))} BY {um(round(tp.HEIGHT * 1000))} ;",
        f"END {name}", "", "END LIBRARY"]
    return write_lines(os.path.join(out_dir, "site.lef"), lines)


def write_lines(path, lines):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF views of oscvsl cells from their GDS.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--symbols", default="xschem")
    args = parser.parse_args(argv)
    try:
        print(f"wrote {write_site(args.out)}")
        for name in args.cells:
            print(f"wrote {write_cell(name, args.gds, args.out, args.symbols)}")
    except LefError as err:
        sys.exit(f"oscvsl.lef: {err}")


if __name__ == "__main__":
    main()
