import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from oscvsl import lef
from oscvsl import template as tp
from oscvsl.layout import LAYERS
from oscvsl.schematic import symbol_ports

NAMES = {value: key for key, value in LAYERS.items()} | {(49, 0): "Via3", (50, 0): "Metal4"}
WIRE_HALF = 80                    # a 0.16 um wire ending on a crossing
REACH = 10000                     # window around rails and side edges
ACCESS = 2                        # free track crossings of a signal pin

# Via1_XY of the kit: half sizes of its landings, either Metal1 one will do
LANDINGS = {"Metal2": ((100, 145),), "Metal1": ((145, 105), (105, 145))}
VIA2_PAD = (145, 100)             # half sizes of a Via2's Metal3 pad
VIA2_CUT = 190
SPACING = {"Metal3": 210, "Metal2": 210, "Metal1": 180}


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
        pins[name] = {}
        for port in re.findall(r"^\s*PORT\s*$(.*?)^\s*END\s*$", block, re.M | re.S):
            add_layers(pins[name], port, f"PIN {name}")
    obs = {}
    for block in re.findall(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S):
        add_layers(obs, block, "OBS")
    return {"size": tuple(dbu(float(v)) for v in size.groups()),
            "origin": tuple(dbu(float(v)) for v in origin.groups()),
            "site": site.group(1), "pins": pins, "obs": obs}


def add_layers(layers, block, where):
    """Shapes of a PORT or OBS block into layers, a Region by layer name."""
    *statements, rest = block.split(";")
    if rest.strip():
        raise ValueError(f"{where}: cannot read {rest.strip()!r}")
    layer = None
    for statement in statements:
        keyword, *values = statement.split() or [""]
        try:
            numbers = [dbu(float(v)) for v in values]
        except (ValueError, OverflowError):
            numbers = None
        if keyword == "LAYER" and len(values) == 1:
            layer = values[0]
            layers.setdefault(layer, db.Region())
        elif layer is None or numbers is None:
            raise ValueError(f"{where}: cannot read {statement.strip()!r}")
        elif keyword == "RECT" and len(numbers) == 4:
            layers[layer].insert(db.Box(*numbers))
        elif keyword == "POLYGON" and len(numbers) >= 6 and len(numbers) % 2 == 0:
            layers[layer].insert(db.Polygon([db.Point(x, y) for x, y in zip(numbers[0::2], numbers[1::2])]))
        else:
            raise ValueError(f"{where}: cannot read {statement.strip()!r}")
    for shapes in layers.values():
        shapes.merge()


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


def clearance(box, others, spacing):
    """Distance from box to the nearest of others, or None when all keep spacing."""
    shape = db.Region(box)
    if not shape.interacting(others).is_empty():
        return 0
    return min((pair.distance() for pair in shape.separation_check(others, spacing).each()), default=None)


def landing_fault(x, y, others):
    """Why a Via1 on the crossing (x, y) would come too near another net, or None."""
    for layer, halves in LANDINGS.items():
        gaps = [clearance(db.Box(x - w, y - h, x + w, y + h), others[layer], SPACING[layer]) for w, h in halves]
        if None in gaps:
            continue
        if max(gaps) == 0:
            return f"the Via1's {layer} landing touches another net's {layer}"
        return f"the Via1's {layer} landing comes within {lef.um(max(gaps))} um of another net's {layer}"
    return None


def way_out(x, y, others, height):
    """Why a landing on the crossing (x, y) has neither a Via2 nor its Metal2 track to an edge, or None."""
    w, h = VIA2_PAD
    gap = clearance(db.Box(x - w, y - h, x + w, y + h), others["Metal3"], SPACING["Metal3"])
    if gap is None:
        return None
    half = dbu(tp.METAL2_LANE) // 2
    for low, high in ((0, y), (y, height)):
        if clearance(db.Box(x - half, low, x + half, high), others["Metal2"], SPACING["Metal2"]) is None:
            return None
    near = "touches" if gap == 0 else f"comes within {lef.um(gap)} um of"
    return (f"the landing has no way out, as a Via2's Metal3 pad {near} another net's Metal3 "
            "and other nets' Metal2 blocks its track above and below")


def pin_access(shapes, others, crossings, height):
    """Free crossings of a pin and the first reason that a crossing inside it is not free."""
    free, reason = 0, None
    for x, y in crossings:
        end = db.Region(db.Box(x - WIRE_HALF, y - WIRE_HALF, x + WIRE_HALF, y + WIRE_HALF))
        if not (end - shapes).is_empty():
            continue
        fault = landing_fault(x, y, others) or way_out(x, y, others, height)
        if fault is None:
            free += 1
        elif reason is None:
            reason = f"at ({lef.um(x)}, {lef.um(y)}) {fault}"
    if reason is None:
        reason = f"no {'other ' if free else ''}crossing lies 0.08 um inside its shape"
    return free, reason


def lanes(width, height):
    """Vertical Metal2 lanes on the vertical tracks and horizontal Metal3 lanes across the cell."""
    strips = {"Metal2": db.Region(), "Metal3": db.Region()}
    half = dbu(tp.METAL2_LANE) // 2
    for x in tp.tracks_x(width / 1000):
        strips["Metal2"].insert(db.Box(dbu(x) - half, -REACH, dbu(x) + half, height + REACH))
    half = dbu(tp.METAL3_LANE) // 2
    for y in tp.METAL3_TRACKS:
        strips["Metal3"].insert(db.Box(0, dbu(y) - half, width, dbu(y) + half))
    return strips


def first_of(shapes):
    """Place of the leftmost of shapes, and how many more there are."""
    boxes = sorted((p.bbox() for p in shapes.merged().each()), key=lambda b: (b.left, b.bottom))
    if not boxes:
        return None
    more = f" and {len(boxes) - 1} more places" if len(boxes) > 1 else ""
    return f"{lef.scaled_box(boxes[0])}{more}"


# CHECK
def check_cell(gds_path, lef_path, symbol_path, cell):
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

    # PINS OF THE SYMBOL
    try:
        pin_polygons = lef.pin_shapes(layout, top)
        gds_pins = {name: db.Region(polygons) for name, polygons in pin_polygons.items()}
    except lef.LefError as err:
        found.append(f"{cell}: {err}")
        gds_pins = None
    try:
        ports = set(symbol_ports(symbol_path))
    except ValueError as err:
        found.append(f"{cell}: symbol {err}")
        ports = None
    for source, pins in (("GDS", gds_pins), ("LEF", view["pins"] if view else None)):
        if ports is None or pins is None:
            continue
        for name in sorted(ports - set(pins)):
            found.append(f"{cell}: {source} lacks pin {name} of the symbol")
        for name in sorted(set(pins) - ports):
            found.append(f"{cell}: {source} has pin {name}, which the symbol lacks")

    # RAILS
    sources = {layer: lef.region(layout, top, layer) for layer in ("Metal1", "Metal1.pin")}
    if view:
        for net in rails:
            sources[f"LEF pin {net}"] = view["pins"].get(net, {}).get("Metal1", db.Region())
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
    allowed = {"NWell": [(dbu(tp.NWELL_EDGE), dbu(tp.HEIGHT))],
               "pSD": [(dbu(tp.PSD_EDGE), dbu(tp.HEIGHT)), (dbu(tp.PSD_TIE_Y[0]), dbu(tp.PSD_TIE_Y[1]))]}
    for layer, spans in allowed.items():
        shapes = lef.region(layout, top, layer)
        for side, x0 in (("left", 0), ("right", width - 1)):
            for span in side_spans(shapes, x0, x0 + 1):
                if span not in spans:
                    found.append(f"{cell}: {layer} at the {side} edge spans {span_text(*span)}, not "
                                 f"{' or '.join(span_text(*s) for s in spans)}")

    # PIN ACCESS
    crossings = [(dbu(x), dbu(y)) for x in tp.tracks_x(width / 1000) for y in tp.tracks_y()]
    nets = {}
    owned, faults = {}, []
    if gds_pins is not None:
        owned, faults = lef.pin_metal(layout, top, pin_polygons)
        metal = {layer: lef.region(layout, top, layer) for layer in lef.OWN_LAYERS}
        metal["Metal1"] = lef.region(layout, top, "Metal1", "Metal1.pin")
        vias = lef.region(layout, top, "Via1")
        for name, shapes in gds_pins.items():
            own = {layer: db.Region(owned[name][layer]) for layer in lef.OWN_LAYERS}
            own["Metal1"] = shapes + metal["Metal1"].interacting(vias.interacting(own["Metal2"]))
            nets[("GDS", name)] = (shapes, {layer: metal[layer] - own[layer] for layer in tp.LEF_LAYERS})
    if view:
        for name, layers in view["pins"].items():
            others = {layer: view["obs"].get(layer, db.Region()).dup() for layer in tp.LEF_LAYERS}
            for other in set(view["pins"]) - {name}:
                for layer in tp.LEF_LAYERS:
                    others[layer] += view["pins"][other].get(layer, db.Region())
            nets[("LEF", name)] = (layers.get("Metal1", db.Region()), others)
    for (source, name), (shapes, others) in sorted(nets.items(), key=lambda item: item[0]):
        if name in rails:
            continue
        free, reason = pin_access(shapes, others, crossings, height)
        if free < ACCESS:
            noun = "crossing" if free == 1 else "crossings"
            found.append(f"{cell}: {source} pin {name} has {free} free track {noun}, fewer than {ACCESS}, "
                         f"and {reason}")

    # OWN-NET METAL2 AND METAL3
    found += [f"{cell}: GDS {fault}" for fault in faults]
    for name, metal in sorted(owned.items()):
        if not view or name not in view["pins"]:
            continue
        for layer in lef.OWN_LAYERS:
            own = db.Region(metal[layer])
            lacking = (own - view["pins"][name].get(layer, db.Region())).merged()
            if not lacking.is_empty():
                found.append(f"{cell}: LEF PIN {name} lacks its net's {layer} at "
                             f"{lef.scaled_box(lacking.bbox())}")
            stray = (own & view["obs"].get(layer, db.Region())).merged()
            if not stray.is_empty():
                found.append(f"{cell}: LEF OBS holds {layer} of pin {name} at "
                             f"{lef.scaled_box(stray.bbox())}")

    # LAYERS
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        if name not in tp.CELL_LAYERS and not top.begin_shapes_rec(index).at_end():
            found.append(f"{cell}: GDS draws on {name}, a layer the template does not allow, "
                         f"at {lef.scaled_box(top.bbox(index))}")
    drawn = {("GDS", layer): lef.region(layout, top, layer) for layer in lef.OWN_LAYERS}
    if view:
        blocks = {f"LEF PIN {name}": layers for name, layers in view["pins"].items()}
        blocks["LEF OBS"] = view["obs"]
        for source, layers in blocks.items():
            for name in sorted(set(layers) - set(tp.LEF_LAYERS)):
                found.append(f"{cell}: {source} names {name}, a layer the template does not allow")
            for layer in lef.OWN_LAYERS:
                drawn[(source, layer)] = layers.get(layer, db.Region())

    # METAL3 CELLS
    # Metal3 and Via2 belong to the adders alone, so that the block router
    # keeps every Metal3 track over the other cells of a row.
    cuts = lef.region(layout, top, "Via2")
    for (source, layer), shapes in [*drawn.items(), (("GDS", "Via2"), cuts)]:
        if layer != "Metal2" and cell not in tp.METAL3_CELLS and not shapes.is_empty():
            found.append(f"{cell}: {source} draws {layer} at {first_of(shapes)}, which only "
                         f"{', '.join(tp.METAL3_CELLS)} may use")

    # METAL2 AND METAL3 LANES
    strips = lanes(width, height)
    band = db.Region(db.Box(-REACH, dbu(tp.RAIL_KEEPOUT), width + REACH, height - dbu(tp.RAIL_KEEPOUT)))
    for (source, layer), shapes in drawn.items():
        astray = first_of(shapes - strips[layer])
        if astray:
            found.append(f"{cell}: {source} {layer} leaves the track lanes at {astray}")
        near = first_of(shapes - band)
        if near:
            found.append(f"{cell}: {source} {layer} comes within {tp.RAIL_KEEPOUT} um of a rail centre "
                         f"at {near}")

    # VIA2 CUTS
    cut = VIA2_CUT // 2
    sites = {db.Box(dbu(x) - cut, dbu(y) - cut, dbu(x) + cut, dbu(y) + cut)
             for x in tp.tracks_x(width / 1000) for y in tp.METAL3_TRACKS}
    astray = first_of(db.Region([p for p in cuts.each() if not (p.is_box() and p.bbox() in sites)]))
    if astray:
        found.append(f"{cell}: GDS Via2 at {astray} is not a {lef.um(VIA2_CUT)} um cut "
                     "centred on a vertical track and a Metal3 track")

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
    parser.add_argument("--symbols", default="xschem")
    args = parser.parse_args(argv)
    found = []
    for cell in args.cells:
        found += check_cell(Path(args.gds_dir) / f"{cell}.gds", Path(args.lef_dir) / f"{cell}.lef",
                            Path(args.symbols) / f"{cell}.sym", cell)
    for line in found:
        print(line)
    print(f"checked {len(args.cells)} cells against the template: {len(found)} violations")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
