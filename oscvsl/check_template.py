import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from oscvsl import lef
from oscvsl import template as tp
from oscvsl.layout import LAYERS

NAMES = {value: key for key, value in LAYERS.items()}
WIRE_HALF = 80                    # a 0.16 um wire ending on a crossing
REACH = 10000                     # window around rails and side edges


def dbu(value):
    return int(round(value * 1000))


def span_text(low, high):
    return f"{lef.um(low)}..{lef.um(high)} um"


# LEF
def read_lef(path, cell):
    text = Path(path).read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if macro is None:
        raise ValueError(f"no MACRO {cell}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if not (size and origin and site):
        raise ValueError("MACRO lacks SIZE, ORIGIN or SITE")
    pins = {}
    for name, block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        pins[name] = metal1(block)
    return {"size": tuple(dbu(float(v)) for v in size.groups()),
            "origin": tuple(dbu(float(v)) for v in origin.groups()),
            "site": site.group(1), "pins": pins}


def metal1(block):
    shapes = db.Region()
    layer = None
    for keyword, values in re.findall(r"\b(LAYER|RECT|POLYGON)\s+([^;]*);", block):
        if keyword == "LAYER":
            layer = values.strip()
        elif layer == "Metal1":
            numbers = [dbu(float(v)) for v in values.split()]
            if keyword == "RECT":
                shapes.insert(db.Box(*numbers))
            else:
                shapes.insert(db.Polygon([db.Point(x, y) for x, y in zip(numbers[0::2], numbers[1::2])]))
    return shapes.merged()


# GEOMETRY
def rail_span(shapes, centre, width):
    """y range around centre that shapes cover over the whole cell width."""
    low, high = centre - REACH, centre + REACH
    for gap in (db.Region(db.Box(0, low, width, high)) - shapes).each():
        b = gap.bbox()
        if b.top <= centre:
            low = max(low, b.top)
        elif b.bottom >= centre:
            high = min(high, b.bottom)
        else:
            return None
    return low, high


def side_spans(shapes, x0, x1):
    inside = shapes & db.Region(db.Box(x0, -REACH, x1, dbu(tp.HEIGHT) + REACH))
    return sorted((p.bbox().bottom, p.bbox().top) for p in inside.merged().each())


def holds_wire_end(shapes, crossings):
    for x, y in crossings:
        end = db.Region(db.Box(x - WIRE_HALF, y - WIRE_HALF, x + WIRE_HALF, y + WIRE_HALF))
        if (end - shapes).is_empty():
            return True
    return False


# CHECK
def check_cell(gds_path, lef_path, cell):
    try:
        layout, top = lef.read_gds(gds_path, cell)
        box = lef.boundary(layout, top)
    except lef.LefError as err:
        return [f"{cell}: {err}"]
    found = []
    width, height = box.width(), box.height()
    half = dbu(tp.RAIL_WIDTH) // 2
    rails = {"VSS": 0, "VDD": dbu(tp.HEIGHT)}

    # BOUNDARY
    if (box.left, box.bottom) != (0, 0):
        found.append(f"{cell}: prBoundary origin at ({lef.um(box.left)}, {lef.um(box.bottom)}), not 0 0")
    if height != dbu(tp.HEIGHT):
        found.append(f"{cell}: prBoundary height {lef.um(height)} um, not {tp.HEIGHT}")
    if width <= 0 or width % dbu(tp.SITE_WIDTH):
        found.append(f"{cell}: prBoundary width {lef.um(width)} um is not a whole number of sites")

    # LEF VIEW
    try:
        view = read_lef(lef_path, cell)
    except (OSError, ValueError) as err:
        found.append(f"{cell}: LEF {lef_path}: {err}")
        view = None
    if view:
        if view["size"] != (width, height):
            found.append(f"{cell}: LEF SIZE {lef.um(view['size'][0])} BY {lef.um(view['size'][1])} "
                         "differs from prBoundary")
        if view["origin"] != (0, 0):
            found.append(f"{cell}: LEF ORIGIN is not 0 0")
        if view["site"] != tp.SITE_NAME:
            found.append(f"{cell}: LEF SITE {view['site']}, not {tp.SITE_NAME}")

    # RAILS
    sources = {layer: lef.region(layout, top, layer) for layer in ("Metal1", "Metal1.pin")}
    if view:
        for net in rails:
            sources[f"LEF pin {net}"] = view["pins"].get(net, db.Region())
    for source, shapes in sources.items():
        for net, centre in rails.items():
            if source.startswith("LEF") and not source.endswith(net):
                continue
            span = rail_span(shapes, centre, width)
            if span != (centre - half, centre + half):
                where = "does not cover the cell width" if span is None else f"spans {span_text(*span)}"
                found.append(f"{cell}: {net} rail on {source} {where}, not "
                             f"{span_text(centre - half, centre + half)}")

    # WELLS AND IMPLANTS
    tie = getattr(tp, "PSD_TIE_Y", None)
    allowed = {"NWell": [(dbu(tp.NWELL_EDGE), dbu(tp.HEIGHT))],
               "pSD": [(dbu(tp.PSD_EDGE), dbu(tp.HEIGHT))] + ([(dbu(tie[0]), dbu(tie[1]))] if tie else [])}
    for layer, spans in allowed.items():
        shapes = lef.region(layout, top, layer)
        for side, x0 in (("left", 0), ("right", width - 1)):
            for span in side_spans(shapes, x0, x0 + 1):
                if span not in spans:
                    note = ""
                    if layer == "pSD" and span[1] <= dbu(tp.PSD_EDGE) and not tie:
                        note = " (template has no PSD_TIE_Y)"
                    found.append(f"{cell}: {layer} at the {side} edge spans {span_text(*span)}, not "
                                 f"{' or '.join(span_text(*s) for s in spans)}{note}")

    # SIGNAL PINS ON TRACKS
    crossings = [(dbu(x), dbu(y)) for x in tp.tracks_x(width / 1000) for y in tp.tracks_y()]
    try:
        pins = {("GDS", name): db.Region(shapes) for name, shapes in lef.pin_shapes(layout, top).items()}
    except lef.LefError as err:
        found.append(f"{cell}: {err}")
        pins = {}
    if view:
        pins.update({("LEF", name): shapes for name, shapes in view["pins"].items()})
    for (source, name), shapes in sorted(pins.items(), key=lambda item: item[0]):
        if name not in rails and not holds_wire_end(shapes, crossings):
            found.append(f"{cell}: {source} pin {name} holds no track crossing 0.08 um inside its shape")

    # INSIDE THE BOUNDARY
    inside = db.Region(box)
    rail_boxes = db.Region()
    for centre in rails.values():
        rail_boxes.insert(db.Box(0, centre - half, width, centre + half))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        if name in ("NWell", "pSD", "prBoundary"):
            continue
        outside = db.Region(top.begin_shapes_rec(index)) - inside
        if name.startswith("Metal1"):
            outside -= rail_boxes
        outside = outside.merged()
        if not outside.is_empty():
            found.append(f"{cell}: {name} reaches beyond the boundary at {lef.scaled_box(outside.bbox())}")
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            if not box.contains(db.Point(text.x, text.y)):
                found.append(f"{cell}: label {text.string} on {name} lies outside the boundary")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold oscvsl cells to the row template.")
    parser.add_argument("gds_dir")
    parser.add_argument("lef_dir")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    found = []
    for cell in args.cells:
        found += check_cell(Path(args.gds_dir) / f"{cell}.gds", Path(args.lef_dir) / f"{cell}.lef", cell)
    for line in found:
        print(line)
    print(f"checked {len(args.cells)} cells against the template: {len(found)} violations")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
