"""Placer and wiring helpers shared by every oscvsl cell generator."""

import copy
import heapq
import itertools
import os
import sys
import tempfile
from dataclasses import dataclass, field

import numpy as np
import klayout.db as db

from oscvsl import template as tp

DBU = 0.001
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "prBoundary": (189, 4),
}
KEEP_FROM_PCELL = ("Activ", "GatPoly", "Cont")   # Metal1 pads are drawn from the contacts

# RULES (um)
CONT = 0.16
CONT_POLY_ENCLOSURE = 0.07
M1_ENDCAP = 0.05
WIDTH = {"GatPoly": 0.13, "Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20}
SPACE = {"GatPoly": 0.18, "Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}
POLY_TO_ACTIV = 0.07             # Gat.d
CONT_TO_ACTIV = 0.14             # Cnt.e, for a contact on GatPoly
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144}
VIA = 0.19
VIA_PAD = 0.29                    # 0.05 endcap enclosure on all four sides
VIA_SPACE = 0.22
GATE_CONTACT_N = 0.29            # gate contact centre above the NMOS active
GATE_CONTACT_P = 0.35            # and below the PMOS active
VIA1_LANDING = 0.105              # half width of the Via1's upright Metal1 landing
RAILS = ("VSS", "VDD")


def um(value):
    return int(round(value / DBU))


def _load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    python_dir = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python_dir):
        raise RuntimeError(f"no IHP SG13G2 KLayout library under {python_dir}")
    for path in (python_dir, os.path.join(python_dir, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    # The kit's library writes and deletes fixed file names in the temporary
    # directory while it loads, so parallel builds each get a directory of their own.
    with tempfile.TemporaryDirectory(prefix="oscvsl-pycell-") as private:
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("SG13_dev was not registered")


@dataclass
class Device:
    name: str
    gate: str
    left: str
    right: str


@dataclass
class Strip:
    """Devices in a row sharing diffusion, left to right."""
    kind: str                      # "n" or "p"
    width: float
    devices: list
    x: float = None                # left edge of the first Activ; placed when None
    over: tuple = None             # (strip, column[, shift]): first contact column above that one
    gap: float = 0.0               # space beyond the kit's minimum to the strip before it


@dataclass
class Pin:
    net: str
    track_x: float
    track_y: float
    to_x: float = None             # the pad reaches across to this column
    to_y: float = None             # a bar along the track up or down to this track


@dataclass
class CellPlan:
    name: str
    strips: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    shared_gates: list = field(default_factory=list)   # (n device, p device) on one poly
    width_sites: int = None
    layers: tuple = ("Metal1", "Metal2")
    align: bool = False            # every NMOS contact column within a Via1's reach of a vertical track


def tie_column(strip, k):
    """The contact column where the gate of device k meets the strap of its own rail diffusion, or None.

    The contact fits on the strap only on the side of the Activ that faces
    the rail (VDD above an NMOS, VSS below a PMOS), and only where no gate
    of another net stands on the column's far side, which its poly would
    come within spacing of.
    """
    device = strip.devices[k]
    if device.gate != {"n": "VDD", "p": "VSS"}[strip.kind]:
        return None
    nets = [strip.devices[0].left] + [other.right for other in strip.devices]
    for column, far in ((k, k - 1), (k + 1, k + 1)):
        beyond = strip.devices[far].gate if 0 <= far < len(strip.devices) else device.gate
        if nets[column] == device.gate and beyond == device.gate:
            return column
    return None


class CellBuilder:
    """Draws one cell: devices from the kit's PCells, rails, wells, pins."""

    def __init__(self, name):
        _load_kit()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*ld) for key, ld in LAYERS.items()}
        self.net_shapes = []       # (layer, db.Box, net)
        self.terminals = {}        # net -> list of (layer, db.Box)
        self.gate_x = {}           # device name -> gate centre
        self.pin_boxes = []
        self.late_pins = []        # placed after routing, at a free track crossing
        self.grid_x0 = None
        self.keepout = False       # Metal2 and Metal3 keep RAIL_KEEPOUT from the rail centres
        self.strap_x = {}          # (strip, column) -> x
        self.columns = set()       # contact and gate columns, on the router's grid
        self.poly_columns = {}     # gate x -> GatPoly node range and contact range, for the router
        self.poly_shapes = []      # (layer, db.Box, net) of the gates
        self.footprints = {}       # (kind, width) -> contact pitch, gate centre, Activ height
        self.ties = set()          # (layer, db.Box) drawn to tie gates to their rails
        self.width = 0.0

    # DRAWING
    def box(self, layer, x0, y0, x1, y1, net=None):
        b = db.Box(um(x0), um(y0), um(x1), um(y1))
        self.cell.shapes(self.index[layer]).insert(b)
        if net is not None and layer.startswith("Metal") and "." not in layer:
            self.net_shapes.append((layer, b, net))
        return b

    def terminal(self, net, layer, b):
        self.terminals.setdefault(net, []).append((layer, b))

    def pcell_device(self, kind, x, y, width, length=0.13):
        model = "nmos" if kind == "n" else "pmos"
        params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": "1"}
        variant = self.layout.create_cell(model, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"SG13_dev {model} could not be placed")
        holder = self.layout.create_cell(f"_{model}")
        holder.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        holder.flatten(True)
        for li in self.layout.layer_indexes():
            info = self.layout.get_info(li)
            keep = any(LAYERS[k] == (info.layer, info.datatype) for k in KEEP_FROM_PCELL)
            if not keep:
                holder.shapes(li).clear()
        shift = db.Trans(um(x), um(y))
        self.cell.insert(db.CellInstArray(holder.cell_index(), shift))
        self.cell.flatten(True)
        return variant

    # PLACEMENT
    def footprint(self, kind, width):
        """Contact pitch, gate centre from the Activ's left edge and Activ height of one device.

        Below W = 0.30 um the kit's PCell widens the diffusion under each
        contact to 0.30 um and moves it 0.03 um further from the gate, so
        these are read from the PCell itself.
        """
        key = (kind, round(width, 4))
        if key not in self.footprints:
            variant = self.layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                              {"w": f"{width:.3f}u", "l": "0.130u", "ng": "1"})
            if variant is None:
                raise RuntimeError(f"SG13_dev {kind}mos could not be placed")
            bounds = {name: db.Region(variant.begin_shapes_rec(self.index[name])).merged()
                      for name in ("Activ", "GatPoly", "Cont")}
            active = bounds["Activ"].bbox()
            contacts = sorted(c.bbox().center().x for c in bounds["Cont"].each())
            gate = bounds["GatPoly"].bbox().center().x
            self.footprints[key] = (round((contacts[-1] - contacts[0]) * DBU, 4),
                                    round((gate - active.left) * DBU, 4), round(active.height() * DBU, 4))
        return self.footprints[key]

    def place_strips(self, plan):
        """Single-finger PCells at the contacted pitch; neighbours share diffusion."""
        cursor = {"n": tp.NMOS_SIDE_MARGIN, "p": tp.PMOS_SIDE_MARGIN}
        right = 0.0
        nmos = [k for k, strip in enumerate(plan.strips) if strip.kind == "n"]
        last_n = nmos[-1]
        left_strap = None
        for index, strip in enumerate(plan.strips):
            pitch, gate, _ = self.footprint(strip.kind, strip.width)
            x = strip.x if strip.x is not None else cursor[strip.kind] + strip.gap
            if strip.over is not None:
                where, shift = strip.over[:2], (strip.over[2] if len(strip.over) > 2 else 0.0)
                x = round(self.strap_x[where] - 0.15 + shift, 4)
            elif plan.align and strip.kind == "n":
                after = [plan.strips[k].gap for k in nmos if k > index][:1]
                x = self.aligned(strip, x, left_strap, index == last_n,
                                 bool(after) and after[0] >= tp.TRACK_PITCH_X - 1e-9)
            else:
                if self.grid_x0 is None:
                    self.grid_x0 = round((x + 0.15) % GRID_X, 4)
                x = self.snap_up(x + 0.15) - 0.15    # contact columns on the routing grid
            if self.grid_x0 is None:
                self.grid_x0 = round((x + 0.15) % GRID_X, 4)
            if strip.kind == "n":
                y = tp.NMOS_ACTIVE_BOTTOM
            else:
                y = tp.PMOS_ACTIVE_TOP - strip.width
            for k, dev in enumerate(strip.devices):
                x0 = x + k * pitch
                self.pcell_device(strip.kind, x0, y, strip.width)
                self.gate_x[dev.name] = (strip.kind, round(x0 + gate, 4), y, strip.width)
                self.columns.add(round(x0 + gate, 4))
                for side, net in ((0, dev.left), (1, dev.right)):
                    cx = round(x0 + 0.15 + side * pitch, 4)
                    self.diffusion_terminal(net, cx, y, strip.width)
                    self.strap_x[(index, k + side)] = cx
                    self.columns.add(cx)
            if strip.kind == "n":
                left_strap = self.strap_x[(index, len(strip.devices))]
            end = x + len(strip.devices) * pitch + 0.30
            margin = tp.NMOS_SIDE_MARGIN if strip.kind == "n" else tp.PMOS_SIDE_MARGIN
            cursor[strip.kind] = end + 0.21
            right = max(right, end + margin)
        sites = int(np.ceil(right / tp.SITE_WIDTH - 1e-6))
        if plan.width_sites is not None:
            if plan.width_sites < sites:
                raise ValueError(f"{plan.name}: devices need {sites} sites")
            sites = plan.width_sites
        self.width = round(sites * tp.SITE_WIDTH, 3)

    def aligned(self, strip, x, left_strap, last, open_after=False):
        """Leftmost x from the given one where every contact column off the rails takes a Via1 on a track.

        The Via1's upright Metal1 landing must keep spacing to the columns on
        either side, so a column is reachable only from a track within about
        0.15 um of it; columns drift 0.03 um against the tracks per device.
        Failing that, the end columns at a cell edge are let off, and then
        also those beside a gap of a track pitch or more (the strip's own gap,
        or open_after for the next NMOS strip's), where Metal1 can leave
        the column sideways.
        """
        nets = [strip.devices[0].left] + [dev.right for dev in strip.devices]
        first = left_strap is None
        passes = [(False, False), (first, last),
                  (first or strip.gap >= tp.TRACK_PITCH_X - 1e-9, last or open_after)]
        for ends in dict.fromkeys(passes):
            for step in range(int(tp.TRACK_PITCH_X / 0.005) + 1):
                start = round(x + step * 0.005, 4)
                if self._reaches(strip, nets, start, left_strap, last, ends):
                    return start
        raise ValueError(f"no place for a strip of {len(strip.devices)} devices puts its columns near tracks")

    def _reaches(self, strip, nets, start, left_strap, last, ends):
        """Whether every column off the rails, but the first and last as ends lets off, takes a Via1."""
        pitch = self.footprint(strip.kind, strip.width)[0]
        half, space = 0.08, SPACE["Metal1"]
        land = VIA1_LANDING
        straps = [start + 0.15 + k * pitch for k in range(len(nets))]
        end = start + len(strip.devices) * pitch + 0.30
        width = np.ceil((end + tp.NMOS_SIDE_MARGIN) / tp.SITE_WIDTH - 1e-6) * tp.SITE_WIDTH
        tracks = tp.tracks_x(width)
        for k, (cx, net) in enumerate(zip(straps, nets)):
            let_off = (k == 0 and ends[0]) or (k == len(nets) - 1 and ends[1])
            if net in RAILS or let_off:
                continue
            before = straps[k - 1] if k else left_strap
            low = before + half + space if before is not None else tp.SHAPE_SIDE_MARGIN["Metal1"]
            if k + 1 < len(straps):
                high = straps[k + 1] - half - space
            else:
                high = width - tp.SHAPE_SIDE_MARGIN["Metal1"] if last else cx + pitch - half - space
            if not any(low <= xt - land and xt + land <= high and abs(xt - cx) <= half + land for xt in tracks):
                return False
        return True

    def snap(self, x):
        return round(self.grid_x0 + round((x - self.grid_x0) / GRID_X) * GRID_X, 4)

    def snap_up(self, x):
        return round(self.grid_x0 + np.ceil((x - self.grid_x0) / GRID_X - 1e-6) * GRID_X, 4)

    def diffusion_terminal(self, net, cx, y, width):
        column = db.Box(um(cx - 0.09), um(y), um(cx + 0.09), um(y + width))
        contacts = [s.bbox() for s in self.cell.shapes(self.index["Cont"]).each()
                    if column.contains(s.bbox().center())]
        if not contacts:
            raise RuntimeError(f"{self.name}: no contact in the diffusion at x={cx:.3f}")
        bottom = min(c.bottom for c in contacts) * DBU - M1_ENDCAP
        top = max(c.top for c in contacts) * DBU + M1_ENDCAP
        b = db.Box(um(cx - 0.08), um(bottom), um(cx + 0.08), um(top))
        for layer, other, owner in self.net_shapes:
            if layer == "Metal1" and other == b:
                if owner != net:
                    raise ValueError(f"diffusion at x={cx:.3f} is both {owner} and {net}")
                return
        self.cell.shapes(self.index["Metal1"]).insert(b)
        self.net_shapes.append(("Metal1", b, net))
        self.terminal(net, "Metal1", b)

    def gate_columns(self, plan):
        """Gates as GatPoly terminals, each free to run along its own column to a contact the router places.

        A column keeps Gat.d from diffusion of the other row, and its contacts
        keep Cnt.e from its own.
        """
        actives = {"n": [], "p": []}
        for strip in plan.strips:
            side = self.footprint(strip.kind, strip.width)[0] / 2 + 0.15
            for dev in strip.devices:
                kind, gx, y, width = self.gate_x[dev.name]
                actives[kind].append((gx - side, gx + side, y, y + width))
        reach = CONT / 2 + CONT_POLY_ENCLOSURE + POLY_TO_ACTIV
        half = WIDTH["GatPoly"] / 2
        edge = tp.SHAPE_SIDE_MARGIN["Metal1"]
        for index, strip in enumerate(plan.strips):
            for k, dev in enumerate(strip.devices):
                if dev.gate in RAILS:
                    self.tie_gate(index, strip, k)
                    continue
                kind, gx, y, width = self.gate_x[dev.name]
                gate = self.box("GatPoly", gx - half, y - 0.18, gx + half, y + width + 0.18)
                self.poly_shapes.append(("GatPoly", gate, dev.gate))
                self.terminal(dev.gate, "GatPoly", gate)
                other = [a for a in actives["p" if kind == "n" else "n"] if a[0] - reach < gx < a[1] + reach]
                near = CONT_TO_ACTIV + CONT / 2
                if kind == "n":
                    top = min([a[2] for a in other], default=tp.HEIGHT + POLY_TO_ACTIV - edge)
                    span = (y - 0.18 + half, top - POLY_TO_ACTIV - half, y + width + near, top - reach)
                else:
                    bottom = max([a[3] for a in other], default=-POLY_TO_ACTIV + edge)
                    span = (bottom + POLY_TO_ACTIV + half, y + width + 0.18 - half, bottom + reach, y - near)
                low, high, via_low, via_high = self.poly_columns.get(gx, (9.0, -9.0, 9.0, -9.0))
                self.poly_columns[gx] = (min(low, span[0]), max(high, span[1]),
                                         min(via_low, span[2]), max(via_high, span[3]))

    def tie_gate(self, index, strip, k):
        """A gate on a rail, contacted on the strap that joins its own diffusion to that rail."""
        dev = strip.devices[k]
        column = tie_column(strip, k)
        if column is None:
            raise ValueError(f"{self.name}: the gate of {dev.name} on {dev.gate} has no strap of its own "
                             "diffusion to meet")
        kind, gx, y, _ = self.gate_x[dev.name]
        height = self.footprint(kind, strip.width)[2]
        cx = self.strap_x[(index, column)]
        edge, cy = (y + height, y + height + GATE_CONTACT_N) if kind == "n" else (y, y - GATE_CONTACT_P)
        half, head = WIDTH["GatPoly"] / 2, CONT / 2 + CONT_POLY_ENCLOSURE
        # the poly from gate to contact is as high as the contact's poly, to leave no notch
        pieces = [("GatPoly", (gx - half, min(edge, cy), gx + half, max(edge, cy))),
                  ("GatPoly", (min(gx - half, cx - head), cy - head, max(gx + half, cx + head), cy + head)),
                  ("Cont", (cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2))]
        for layer, piece in pieces:
            drawn = db.Box(*(um(v) for v in piece))
            if (layer, drawn) in self.ties:
                continue
            self.ties.add((layer, drawn))
            self.box(layer, *piece)
            if layer == "GatPoly":
                self.poly_shapes.append((layer, drawn, dev.gate))

    def gate_contacts(self, plan):
        shared = {n: p for n, p in plan.shared_gates}
        skip = set(shared.values())
        for strip in plan.strips:
            for dev in strip.devices:
                if dev.name in skip:
                    continue
                kind, gx, y, width = self.gate_x[dev.name]
                if dev.name in shared:
                    _, _, py, _ = self.gate_x[shared[dev.name]]
                    self.box("GatPoly", gx - 0.065, y + width, gx + 0.065, py)
                cy = y + width + GATE_CONTACT_N if kind == "n" else y - GATE_CONTACT_P
                half = CONT / 2 + CONT_POLY_ENCLOSURE
                if kind == "n":
                    self.box("GatPoly", gx - 0.065, y + width, gx + 0.065, cy)
                else:
                    self.box("GatPoly", gx - 0.065, cy, gx + 0.065, y)
                self.box("GatPoly", gx - half, cy - half, gx + half, cy + half)
                self.box("Cont", gx - CONT / 2, cy - CONT / 2, gx + CONT / 2, cy + CONT / 2)
                pad = self.box("Metal1", gx - 0.08, cy - CONT / 2 - M1_ENDCAP,
                               gx + 0.08, cy + CONT / 2 + M1_ENDCAP, dev.gate)
                self.terminal(dev.gate, "Metal1", pad)

    # TEMPLATE
    def rails(self):
        w, h, r = self.width, tp.HEIGHT, tp.RAIL_WIDTH / 2
        self.box("Metal1", 0, -r, w, r, "VSS")
        self.box("Metal1", 0, h - r, w, h + r, "VDD")
        self.box("Metal1.pin", 0, -r, w, r)
        self.box("Metal1.pin", 0, h - r, w, h + r)
        self.label("VSS", w / 2, 0)
        self.label("VDD", w / 2, h)
        self.box("prBoundary", 0, 0, w, h)

    def rails_and_wells(self):
        self.rails()
        self.box("NWell", 0, tp.NWELL_EDGE, self.width, tp.HEIGHT)
        self.box("pSD", 0, tp.PSD_EDGE, self.width, tp.HEIGHT)

    def rail_taps(self):
        """Source diffusions on VSS or VDD strapped straight to their rail."""
        for net, layer_box in list(self.terminals.items()):
            if net not in ("VSS", "VDD"):
                continue
            for layer, b in layer_box:
                x0, x1 = b.left * DBU, b.right * DBU
                if net == "VSS":
                    self.box("Metal1", x0, 0, x1, b.bottom * DBU, "VSS")
                else:
                    self.box("Metal1", x0, b.top * DBU, x1, tp.HEIGHT, "VDD")
        self.terminals.pop("VSS", None)
        self.terminals.pop("VDD", None)

    def label(self, text, x, y):
        self.cell.shapes(self.index["Metal1.text"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pins(self, plan):
        for pin in plan.pins:
            if pin.track_x is None:
                self.late_pins.append(pin)
                continue
            gx = self.snap(pin.track_x if pin.to_x is None else pin.to_x)
            x0 = min(pin.track_x, gx) - 0.08
            x1 = max(pin.track_x, gx) + 0.08
            y0, y1 = pin.track_y - 0.13, pin.track_y + 0.13
            if pin.to_y is not None:
                y0, y1 = min(pin.track_y, pin.to_y) - 0.08, max(pin.track_y, pin.to_y) + 0.08
            if not self.free("Metal1", pin.net, (x0, y0, x1, y1)):
                raise ValueError(f"{self.name}: pin {pin.net} at ({pin.track_x}, {pin.track_y}) "
                                 "is too close to another net")
            b = self.box("Metal1", x0, y0, x1, y1, pin.net)
            self.terminal(pin.net, "Metal1", b)
            self.pin_boxes.append((pin, b))

    def free(self, layer, net, box):
        """True where box keeps its spacing to every other net on layer."""
        x0, y0, x1, y1 = box
        margin = tp.SHAPE_SIDE_MARGIN[layer] - 1e-9
        if x0 < margin or x1 > self.width - margin:
            return False
        keep = tp.RAIL_KEEPOUT if self.keepout else margin
        if layer != "Metal1" and (y0 < keep - 1e-9 or y1 > tp.HEIGHT - keep + 1e-9):
            return False
        for lyr, shape, owner in self.net_shapes:
            if lyr != layer or owner == net:
                continue
            b = shape.bbox()
            dx = max(b.left * DBU - x1, x0 - b.right * DBU, 0)
            dy = max(b.bottom * DBU - y1, y0 - b.top * DBU, 0)
            if dx * dx + dy * dy < SPACE[layer] ** 2 - 1e-9:
                return False
        return True

    def finish_pins(self):
        """Pin shapes cover all Metal1 of the net, so the LEF pin is true."""
        merged = {}
        for layer, b, net in self.net_shapes:
            if layer == "Metal1" and net not in ("VSS", "VDD"):
                merged.setdefault(net, db.Region()).insert(b)
        for pin, b in self.pin_boxes:
            for poly in merged[pin.net].merged().each():
                self.cell.shapes(self.index["Metal1.pin"]).insert(poly)
                if poly.inside(db.Point(um(pin.track_x), um(pin.track_y))):
                    self.label(pin.net, pin.track_x, pin.track_y)
                else:
                    # a piece joined above Metal1 carries a label of its own
                    inner = next(db.Region(poly).decompose_convex_to_region().each()).bbox().center()
                    self.label(pin.net, inner.x * DBU, inner.y * DBU)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        keep = db.SaveLayoutOptions()
        keep.add_cell(self.cell.cell_index())
        self.layout.write(path, keep)


GRID_X = 0.085
GRID_Y = 0.07
GREED = 1.5                       # weight on the A* estimate: faster, slightly longer wires
WINDOW = 16                       # grid columns searched beyond a connection's ends first
FAR = (-1, -1)                    # search state: no via within RUN steps
RUN = 6                           # grid steps on a layer between two vias: minimum area and cut spacing


class Router:
    """Negotiated-congestion maze router on a rule-sized grid over Metal1 to Metal3.

    Every net is routed alone first; nets whose wires come within spacing of
    another net's are ripped up and routed again with the shared places made
    dearer each round, until no two nets conflict.
    """

    COST = {"Metal1": (4.0, 4.0), "Metal2": (6.0, 1.0), "Metal3": (1.0, 6.0)}  # (x step, y step)
    VIA_COST = 1.0
    ROUNDS = 60
    ALONG = {}                    # layer -> the only way its islands may grow

    def __init__(self, builder, layers):
        self.b = builder
        self.layers = list(layers)
        self.x0 = builder.grid_x0 if builder.grid_x0 is not None else 0.0
        self.nx = int((builder.width - self.x0) / GRID_X) + 1
        self.ny = int(tp.HEIGHT / GRID_Y) + 1
        self.xs = self.x0 + np.arange(self.nx) * GRID_X
        self.ys = np.arange(self.ny) * GRID_Y
        shape = (self.ny, self.nx)
        self.kinds = [(layer, kind) for layer in self.layers for kind in ("wire", "via")]
        self.cuts = ["Via1", "Via2"][:len(self.layers) - 1]
        self.fixed = {key: np.zeros(shape, dtype=np.int64) for key in self.kinds}
        self.usage = {key: np.zeros(shape, dtype=np.int32) for key in self.kinds + self.cuts}
        self.history = {key: np.zeros(shape) for key in self.kinds + self.cuts}
        self.nets = {}
        self.routes = {}
        self.edge = {(layer, kind): self._edge_mask(layer, half)
                     for layer in self.layers
                     for kind, half in (("wire", WIDTH[layer] / 2), ("via", VIA_PAD / 2))}
        for layer, b, net in builder.net_shapes:
            if layer in self.layers:
                for kind in ("wire", "via"):
                    rows, cols, mask = self._stamp(layer, kind, _um_box(b.bbox()))
                    self.fixed[(layer, kind)][rows, cols] |= np.where(mask, self.bit(net), 0)

    def bit(self, net):
        if net not in self.nets:
            if len(self.nets) >= 62:
                raise RuntimeError(f"{self.b.name}: more nets than the router tracks")
            self.nets[net] = 1 << len(self.nets)
        return self.nets[net]

    def xy(self, i, j):
        return self.x0 + i * GRID_X, j * GRID_Y

    def _edge_mask(self, layer, half):
        """Nodes whose shape would come within half a spacing of the cell's edges.

        Abutted cells and flipped rows bring another cell's metal to the far
        side of every edge, so each cell keeps half the spacing on its side.
        """
        keep = tp.SHAPE_SIDE_MARGIN[layer] + half - 1e-6
        ok_x = (self.xs >= keep) & (self.xs <= self.b.width - keep)
        ok_y = (self.ys >= keep) & (self.ys <= tp.HEIGHT - keep)
        return ~(ok_y[:, None] & ok_x[None, :])

    def _stamp(self, key, kind, box):
        """Grid nodes where a wire or via of another net would violate spacing to box."""
        x0, y0, x1, y1 = box
        if key in ("Via1", "Via2"):
            half, space = VIA / 2, VIA_SPACE
        else:
            half = WIDTH[key] / 2 if kind == "wire" else VIA_PAD / 2
            space = SPACE[key]
        reach = space + half
        i0 = max(int(np.ceil((x0 - reach - self.x0) / GRID_X - 1e-9)), 0)
        i1 = min(int(np.floor((x1 + reach - self.x0) / GRID_X + 1e-9)), self.nx - 1)
        j0 = max(int(np.ceil((y0 - reach) / GRID_Y - 1e-9)), 0)
        j1 = min(int(np.floor((y1 + reach) / GRID_Y + 1e-9)), self.ny - 1)
        xs, ys = self.xs[i0:i1 + 1], self.ys[j0:j1 + 1]
        dx = np.maximum(np.maximum(x0 - half - xs, xs - x1 - half), 0)
        dy = np.maximum(np.maximum(y0 - half - ys, ys - y1 - half), 0)
        mask = dx[None, :] ** 2 + dy[:, None] ** 2 < space ** 2 - 1e-6
        return slice(j0, j1 + 1), slice(i0, i1 + 1), mask

    def _blocked(self, net):
        """Nodes that fixed shapes of other nets forbid, per layer and kind."""
        other = ~self.bit(net)
        blocked = {}
        for key in self.kinds:
            blocked[key] = (self.fixed[key] & other) != 0
            blocked[key] |= self.edge[key]
        return blocked

    def terminal_groups(self, net, blocked):
        groups = []
        for layer, b in self.b.terminals.get(net, []):
            half = WIDTH[layer] / 2
            x0, y0, x1, y1 = _um_box(b)
            ii = np.nonzero((self.xs >= x0 + half - 1e-4) & (self.xs <= x1 - half + 1e-4))[0]
            jj = np.nonzero((self.ys >= y0 + half - 1e-4) & (self.ys <= y1 - half + 1e-4))[0]
            group = {(layer, int(i), int(j)) for i in ii for j in jj
                     if not blocked[(layer, "wire")][j, i]}
            if not group:
                raise RuntimeError(f"{self.b.name}: terminal of {net} has no legal grid node")
            groups.append(group)
        return groups

    # NEGOTIATION
    def route(self, order):
        """Routes every net; returns the nets still in conflict (empty when done)."""
        pressure = 0.5
        again = list(order)
        for _ in range(self.ROUNDS):
            for net in again:
                self._rip(net)
                self._route_net(net, pressure)
            clashing = [net for net in order if net in self.routes and self._clashes(net)]
            missing = [net for net in order if net not in self.routes]
            if missing:
                return missing
            if not clashing:
                return []
            for net in clashing:
                for key, i, j in self.routes[net]["points"]:
                    self.history[key][j, i] += 1.0
            pressure *= 1.6
            again = clashing
        return clashing

    def _route_net(self, net, pressure):
        blocked = self._blocked(net)
        groups = self.terminal_groups(net, blocked)
        if len(groups) < 2:
            self.routes[net] = {"paths": [], "points": [], "stamps": {}}
            return
        tree = set(groups[0])
        pending = [set(g) for g in groups[1:]]
        paths = []
        for cut in self.cuts:
            blocked[cut] = np.zeros((self.ny, self.nx), dtype=bool)
        while pending:
            path = self._search(tree, pending, blocked, pressure)
            if path is None:
                return
            self._block_own_cuts(blocked, path)
            reached = path[-1]
            for g in groups:
                if reached in g:
                    tree |= g
            pending = [g for g in pending if reached not in g]
            tree |= set(path)
            paths.append(path)
        self._place(net, paths)

    def _block_own_cuts(self, blocked, path):
        """A later via of the same net keeps cut spacing, or sits on the same spot."""
        _, cuts = self._shapes([path])
        for cut, box in cuts:
            rows, cols, mask = self._stamp(cut, "cut", box)
            blocked[cut][rows, cols] |= mask
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                lower = min(self.layers.index(a[0]), self.layers.index(b[0]))
                blocked[self.cuts[lower]][a[2], a[1]] = False

    def _search(self, sources, targets, blocked, pressure):
        """A* within a window around the ends, then over the whole cell if that fails."""
        ends = [n[1] for n in sources] + [n[1] for g in targets for n in g]
        window = (max(min(ends) - WINDOW, 0), min(max(ends) + WINDOW, self.nx - 1))
        path = self._search_in(sources, targets, blocked, pressure, window)
        if path is None and window != (0, self.nx - 1):
            path = self._search_in(sources, targets, blocked, pressure, (0, self.nx - 1))
        return path

    def _search_in(self, sources, targets, blocked, pressure, window):
        """A* over (layer, i, j); a layer above Metal1 is left only RUN steps from where it was entered."""
        target = set().union(*targets)
        ti = [n[1] for n in target]
        tj = [n[2] for n in target]
        lo_i, hi_i, lo_j, hi_j = min(ti), max(ti), min(tj), max(tj)

        def h(i, j):
            return max(lo_i - i, i - hi_i, 0) + max(lo_j - j, j - hi_j, 0)

        wire_cost, wire_block, via_cost, via_block = [], [], {}, {}
        for layer in self.layers:
            key = (layer, "wire")
            wire_cost.append((pressure * self.usage[key] + self.history[key]).tolist())
            wire_block.append(blocked[key].tolist())
        for k in range(len(self.layers) - 1):
            low, high, cut = (self.layers[k], "via"), (self.layers[k + 1], "via"), self.cuts[k]
            total = pressure * (self.usage[low] + self.usage[high] + self.usage[cut]) \
                + self.history[low] + self.history[high] + self.history[cut]
            stop = blocked[low] | blocked[high]
            if cut in blocked:
                stop = stop | blocked[cut]
            via_cost[k], via_block[k] = total.tolist(), stop.tolist()
        index = {layer: k for k, layer in enumerate(self.layers)}
        step_cost = [self.COST[layer] for layer in self.layers]
        ny, top = self.ny, len(self.layers) - 1
        left, right = window

        start = [(index[n[0]], n[1], n[2], FAR) for n in sorted(sources)]
        heap = [(GREED * h(s[1], s[2]), 0.0, s) for s in start]
        heapq.heapify(heap)
        came = {s: None for s in start}
        cost = {s: 0.0 for s in start}
        goal = {(index[n[0]], n[1], n[2]) for n in target}
        while heap:
            _, g, state = heapq.heappop(heap)
            if g > cost.get(state, 1e18):
                continue
            k, i, j, entry = state
            if (k, i, j) in goal:
                path = [state]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return [(self.layers[p[0]], p[1], p[2]) for p in reversed(path)]
            cx, cy = step_cost[k]
            moves = []
            for ni, nj, step in ((i + 1, j, cx), (i - 1, j, cx), (i, j + 1, cy), (i, j - 1, cy)):
                if left <= ni <= right and 0 <= nj < ny and not wire_block[k][nj][ni]:
                    # the via that entered this layer is remembered until RUN steps away
                    far = entry == FAR or abs(ni - entry[0]) + abs(nj - entry[1]) >= RUN
                    moves.append(((k, ni, nj, FAR if far else entry), step * (1.0 + wire_cost[k][nj][ni])))
            if k == 0 or entry == FAR:
                for nk, pair in ((k - 1, k - 1), (k + 1, k)):
                    if 0 <= nk <= top and not via_block[pair][j][i]:
                        moves.append(((nk, i, j, (i, j) if nk > 0 else FAR),
                                      self.VIA_COST * (1.0 + via_cost[pair][j][i])))
            for nxt, step in moves:
                ng = g + step
                if ng < cost.get(nxt, 1e18):
                    cost[nxt] = ng
                    came[nxt] = state
                    heapq.heappush(heap, (ng + GREED * h(nxt[1], nxt[2]), ng, nxt))
        return None

    def _shapes(self, paths):
        """Wire boxes, via pads and cuts of a set of paths, in um."""
        boxes, cuts = [], []
        for path in paths:
            for node in path:
                layer, i, j = node
                x, y = self.xy(i, j)
                w = WIDTH[layer] / 2
                boxes.append((layer, (x - w, y - w, x + w, y + w)))
            for a, b in zip(path, path[1:]):
                if a[0] == b[0]:
                    (x0, y0), (x1, y1) = self.xy(a[1], a[2]), self.xy(b[1], b[2])
                    w = WIDTH[a[0]] / 2
                    boxes.append((a[0], (min(x0, x1) - w, min(y0, y1) - w,
                                         max(x0, x1) + w, max(y0, y1) + w)))
                else:
                    x, y = self.xy(a[1], a[2])
                    lower = min(self.layers.index(a[0]), self.layers.index(b[0]))
                    p = VIA_PAD / 2
                    for layer in (a[0], b[0]):
                        boxes.append((layer, (x - p, y - p, x + p, y + p)))
                    cuts.append((self.cuts[lower], (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)))
        return boxes, cuts

    def _place(self, net, paths):
        boxes, cuts = self._shapes(paths)
        stamps = {}
        for layer, box in boxes:
            for kind in ("wire", "via"):
                rows, cols, mask = self._stamp(layer, kind, box)
                full = stamps.setdefault((layer, kind), np.zeros((self.ny, self.nx), dtype=bool))
                full[rows, cols] |= mask
        for cut, box in cuts:
            rows, cols, mask = self._stamp(cut, "cut", box)
            full = stamps.setdefault(cut, np.zeros((self.ny, self.nx), dtype=bool))
            full[rows, cols] |= mask
        for key, full in stamps.items():
            self.usage[key] += full
        points = []
        for path in paths:
            for a, b in zip(path, path[1:] + [None]):
                points.append(((a[0], "wire"), a[1], a[2]))
                if b is not None and a[0] != b[0]:
                    lower = min(self.layers.index(a[0]), self.layers.index(b[0]))
                    points += [((a[0], "via"), a[1], a[2]), ((b[0], "via"), a[1], a[2]),
                               (self.cuts[lower], a[1], a[2])]
        self.routes[net] = {"paths": paths, "points": points, "stamps": stamps,
                            "boxes": boxes, "cuts": cuts}

    def _rip(self, net):
        route = self.routes.pop(net, None)
        if route:
            for key, full in route["stamps"].items():
                self.usage[key] -= full

    def _clashes(self, net):
        route = self.routes[net]
        cuts = sorted(set(route.get("cuts", [])))
        for (ca, a), (cb, b) in itertools.combinations(cuts, 2):
            if ca == cb:
                dx = max(a[0] - b[2], b[0] - a[2], 0)
                dy = max(a[1] - b[3], b[1] - a[3], 0)
                if dx * dx + dy * dy < VIA_SPACE ** 2 - 1e-9:
                    return True
        own = route["stamps"]
        for key, i, j in route["points"]:
            mine = own[key][j, i] if key in own else 0
            if self.usage[key][j, i] - mine > 0:
                return True
        return False

    def attach_pin(self, pin):
        """Reach the nearest free track crossing from the routed net, then draw the pin pad there."""
        net = pin.net
        blocked = self._blocked(net)
        for key in self.kinds:
            own = self.routes.get(net, {}).get("stamps", {}).get(key)
            others = self.usage[key] - (own if own is not None else 0)
            blocked[key] = blocked[key] | (others > 0)
        for cut in self.cuts:
            own = self.routes.get(net, {}).get("stamps", {}).get(cut)
            blocked[cut] = (self.usage[cut] - (own if own is not None else 0)) > 0
        for path in self.routes.get(net, {}).get("paths", []):
            self._block_own_cuts(blocked, path)
        sources = set()
        for group in self.terminal_groups(net, blocked):
            sources |= group
        for path in self.routes.get(net, {}).get("paths", []):
            sources |= {n for n in path if not blocked[(n[0], "wire")][n[2], n[1]]}
        candidates = []
        for x in tp.tracks_x(self.b.width):
            i = int(round((x - self.x0) / GRID_X))
            for y in tp.tracks_y():
                j = int(round(y / GRID_Y))
                gx, _ = self.xy(i, j)
                box = (min(x, gx) - 0.08, y - 0.08, max(x, gx) + 0.08, y + 0.08)
                if 0 <= i < self.nx and not blocked[("Metal1", "wire")][j, i] \
                        and self._pad_free(net, box):
                    candidates.append(((x, y), ("Metal1", i, j), box))
        centre = np.mean([self.xy(n[1], n[2]) for n in sources], axis=0)
        candidates.sort(key=lambda c: (c[0][0] - centre[0]) ** 2 + (c[0][1] - centre[1]) ** 2)
        for (x, y), node, box in candidates:
            path = self._search(sources, [{node}], blocked, 0.0)
            if path is None:
                continue
            route = self.routes.setdefault(net, {"paths": [], "points": [], "stamps": {}})
            self._rip(net)
            self._place(net, route["paths"] + [path])
            self.routes[net]["boxes"].append(("Metal1", box))
            pin.track_x, pin.track_y = x, y
            return db.Box(*(um(v) for v in box))
        raise RuntimeError(f"{self.b.name}: no free track crossing reachable for pin {net}")

    def _pad_free(self, net, box):
        rows, cols, mask = self._stamp("Metal1", "wire", box)
        others = self.usage[("Metal1", "wire")][rows, cols]
        own = self.routes.get(net, {}).get("stamps", {}).get(("Metal1", "wire"))
        if own is not None:
            others = others - own[rows, cols]
        centre_hit = others[mask].any() if mask.any() else False
        return self.b.free("Metal1", net, box) and not centre_hit

    def draw(self):
        """Draws the routes; notches narrower than the spacing within one net are filled."""
        for net, route in self.routes.items():
            for layer, box in route.get("boxes", []):
                self.b.box(layer, *box, net)
            for cut, box in sorted(set(route.get("cuts", []))):
                self.b.box(cut, *box)
        nets = sorted({(net, layer) for layer, _, net in self.b.net_shapes if layer in self.layers})
        for net, layer in nets:
            self._heal(net, layer)

    def _net_region(self, net, layer):
        region = db.Region()
        for lyr, shape, owner in self.b.net_shapes:
            if lyr == layer and owner == net:
                region.insert(shape)
        return region.merged()

    def _heal(self, net, layer):
        """Fills notches of one net and widens any neck left thinner than the layer's width."""
        region = self._net_region(net, layer)
        grow = um(SPACE[layer] / 2)
        for piece in (region.sized(grow).sized(-grow) - region).each():
            self.b.cell.shapes(self.b.index[layer]).insert(piece)
            self.b.net_shapes.append((layer, piece, net))
        for _ in range(5):
            necks = self._net_region(net, layer).width_check(um(WIDTH[layer]))
            if necks.is_empty():
                return
            for pair in necks.each():
                self.b.box(layer, *self._widened(layer, net, _um_box(pair.bbox())), net)
        raise RuntimeError(f"{self.b.name}: {net} on {layer} keeps a neck under the minimum width")

    def _widened(self, layer, net, box):
        """A box grown to the layer's width in each thin direction, around itself."""
        x0, y0, x1, y1 = box
        w = WIDTH[layer]
        options = [(x0, y0, x1, y1)]
        if y1 - y0 < w:
            options = [(x0, low, x1, low + w) for low in (y0, (y0 + y1 - w) / 2, y1 - w)]
        if x1 - x0 < w:
            options = [(low, b0, low + w, b1) for _, b0, _, b1 in options
                       for low in (x0, (x0 + x1 - w) / 2, x1 - w)]
        for option in options:
            grown = (_grid_down(min(option[0], x0)), _grid_down(min(option[1], y0)),
                     _grid_up(max(option[2], x1)), _grid_up(max(option[3], y1)))
            if self.b.free(layer, net, grown):
                return grown
        raise RuntimeError(f"{self.b.name}: a notch of {net} on {layer} cannot be filled to full width")

    def fix_min_area(self):
        """Grow Metal islands under the kit's minimum area along a free direction."""
        for layer in self.layers:
            per_net = {}
            for lyr, b, net in self.b.net_shapes:
                if lyr == layer:
                    per_net.setdefault(net, db.Region()).insert(b)
            for net, region in per_net.items():
                for poly in region.merged().each():
                    area = poly.area() * DBU * DBU
                    if area >= MIN_AREA[layer] - 1e-9:
                        continue
                    self._grow(layer, net, poly.bbox())

    def _grow(self, layer, net, bbox):
        """Fill the island's bounding box, stretched along one axis until the area is met."""
        x0, y0, x1, y1 = _um_box(bbox)
        short = max(MIN_AREA[layer] - (x1 - x0) * (y1 - y0), 0.0)
        vertical = _grid_up(short / (x1 - x0))
        horizontal = _grid_up(short / (y1 - y0))
        half_v = _grid_up(short / (x1 - x0) / 2)
        half_h = _grid_up(short / (y1 - y0) / 2)
        upright = [(x0, y0, x1, y1 + vertical), (x0, y0 - vertical, x1, y1), (x0, y0 - half_v, x1, y1 + half_v)]
        flat = [(x0, y0, x1 + horizontal, y1), (x0 - horizontal, y0, x1, y1), (x0 - half_h, y0, x1 + half_h, y1)]
        options = {"upright": upright, "flat": flat}.get(self.ALONG.get(layer),
                                                         upright[:2] + flat[:2] + upright[2:] + flat[2:])
        for box in options:
            box = tuple(round(v, 3) for v in box)
            if self.b.free(layer, net, box):
                self.b.box(layer, *box, net)
                return
        raise RuntimeError(f"{self.b.name}: {net} on {layer} is under minimum area and cannot grow")


def _um_box(b):
    return b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU


def _grid_up(length):
    return round(np.ceil(length / 0.005 - 1e-6) * 0.005, 3)


def _grid_down(length):
    return round(np.floor(length / 0.005 + 1e-6) * 0.005, 3)


def build(plan, out_dir="build/gds", attempts=3):
    """Place, wire and write one cell; returns the builder.

    A net that cannot be routed moves to the front of the order and the
    wiring starts again, a fixed number of times.
    """
    order = None
    for _ in range(attempts):
        builder = CellBuilder(plan.name)
        builder.place_strips(plan)
        builder.gate_contacts(plan)
        builder.rails_and_wells()
        builder.rail_taps()
        builder.pins(copy.deepcopy(plan))
        if order is None:
            order = sorted(builder.terminals, key=lambda n: net_span(builder, n))
        router = Router(builder, plan.layers)
        failed = router.route(order)
        if not failed:
            break
        for net in failed:
            order.remove(net)
            order.insert(0, net)
    else:
        raise RuntimeError(f"{plan.name}: {', '.join(failed)} still unrouted after {attempts} attempts")
    for pin in builder.late_pins:
        builder.pin_boxes.append((pin, router.attach_pin(pin)))
    router.draw()
    router.fix_min_area()
    builder.finish_pins()
    builder.write(os.path.join(out_dir, f"{plan.name}.gds"))
    return builder


def net_span(builder, net):
    xs = [b.center().x for _, b in builder.terminals[net]]
    return max(xs) - min(xs)
