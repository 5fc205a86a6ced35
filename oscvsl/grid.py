"""The block router's grid inside a cell: GatPoly on gate columns, Metal1 anywhere, Metal2 on vertical
tracks, Metal3 on the template's middle tracks."""

import copy
import heapq
import itertools

import numpy as np
import klayout.db as db

from oscvsl import template as tp
from oscvsl.layout import (CONT, DBU, GRID_X, GRID_Y, SPACE, VIA, VIA_SPACE, WIDTH, CellBuilder, Router,
                           _um_box, net_span, um)

GREED = 1.5                       # weight on the A* estimate: faster, slightly longer wires
WINDOW = 1.4                      # um searched beyond a connection's ends first
FAR = (-1, -1)                    # search state: no via within the layer's run
WEIGHT = {"GatPoly": 10.0, "Metal1": 15.0, "Metal2": 14.0, "Metal3": 12.0}   # cost per um
VIA_COST = 10.0                   # a layer change costs about 0.7 um of Metal1
RUN = {"Metal1": 0.21, "Metal2": 0.43, "Metal3": 0.43}   # um between the two cuts of one piece: minimum area
ACCESS = 2                        # free track crossings a pin holds
TRACK_ROW = 0.6                   # Metal1 cost along a horizontal track
REPAIR = 50.0                     # present-congestion cost when a pin's crossing is cleared
PIN_ROUNDS = 3                    # rounds of taking crossings and wiring again around them
# half sizes of the landings of a cut: Metal1 either way round, Metal2 upright, Metal3 flat
KINDS = {"GatPoly": ("wire", "via"), "Metal1": ("wire", "via", "via_v", "cont", "cont_v"),
         "Metal2": ("wire", "via"), "Metal3": ("wire", "via")}
LANDING = {("GatPoly", "via"): (0.15, 0.15), ("Metal1", "cont"): (0.13, 0.08), ("Metal1", "cont_v"): (0.08, 0.13),
           ("Metal1", "via"): (0.145, 0.105), ("Metal1", "via_v"): (0.105, 0.145),
           ("Metal2", "via"): (0.10, 0.145), ("Metal3", "via"): (0.145, 0.10)}
# the cut above a layer, and its landings (below, above)
CUTS = {"GatPoly": "Cont", "Metal1": "Via1", "Metal2": "Via2"}
OPTIONS = {"GatPoly": (("via", "cont"), ("via", "cont_v")), "Metal1": (("via", "via"), ("via_v", "via")),
           "Metal2": (("via", "via"),)}
CUT_HALF = {"Cont": CONT / 2, "Via1": VIA / 2, "Via2": VIA / 2}
CUT_SPACE = {"Cont": 0.18, "Via1": VIA_SPACE, "Via2": VIA_SPACE}


class Path(list):
    """Nodes (layer, i, j) of one connection, and the landings of each cut by its place in the list."""

    def __init__(self, nodes, pads=None):
        super().__init__(nodes)
        self.pads = pads or {}


class GridRouter(Router):
    """Negotiated-congestion maze router on the block router's grid.

    GatPoly runs up or down each gate's own column to a contact anywhere on
    it, and Metal1 runs in any direction on a rule-sized grid that also holds
    the vertical tracks.  Metal2 runs only vertically on the vertical tracks
    and Metal3 only horizontally on the template's middle tracks, so a Via1
    sits on a vertical track and a Via2 on a track crossing.  Nets whose
    wires come within spacing of another net's are routed again with the
    shared places made dearer each round.
    """

    ROUNDS = 120
    ALONG = {"Metal2": "upright", "Metal3": "flat"}
    GROWTH = 1.15                 # present-congestion cost, per round
    START = 0.5

    def __init__(self, builder, layers):
        self.b = builder
        self.layers = list(layers)
        self.crossings = {}        # net -> track crossings its pin holds
        builder.keepout = True
        x0 = builder.grid_x0 if builder.grid_x0 is not None else 0.0
        grid = x0 + GRID_X * np.arange(int((builder.width - x0) / GRID_X) + 1)
        tracks = np.array(tp.tracks_x(builder.width))
        self.xs = np.unique(np.round(np.concatenate([grid, tracks, sorted(builder.columns)]), 4))
        self.nx = len(self.xs)
        self.ny = int(round(tp.HEIGHT / GRID_Y)) + 1
        self.ys = np.round(np.arange(self.ny) * GRID_Y, 4)
        self.track_cols = [int(np.searchsorted(self.xs, x - 1e-6)) for x in tracks]
        shape = (self.ny, self.nx)

        # nodes each layer may use
        on_track = np.zeros(self.nx, dtype=bool)
        on_track[self.track_cols] = True
        keep = tp.RAIL_KEEPOUT + LANDING[("Metal2", "via")][1] - 1e-6
        inside = (self.ys >= keep) & (self.ys <= tp.HEIGHT - keep)
        metal3_rows = np.zeros(self.ny, dtype=bool)
        metal3_rows[[int(round(y / GRID_Y)) for y in tp.METAL3_TRACKS]] = True
        self.allowed = {"Metal1": np.ones(shape, dtype=bool),
                        "Metal2": inside[:, None] & on_track[None, :],
                        "Metal3": metal3_rows[:, None] & on_track[None, :],
                        "GatPoly": np.zeros(shape, dtype=bool), ("GatPoly", "via"): np.zeros(shape, dtype=bool)}
        # GatPoly runs up or down each gate's own column, clear of other diffusion
        for x, (low, high, via_low, via_high) in builder.poly_columns.items():
            i = self.column(x)
            self.allowed["GatPoly"][:, i] = (self.ys >= low - 1e-6) & (self.ys <= high + 1e-6)
            self.allowed[("GatPoly", "via")][:, i] = (self.ys >= via_low - 1e-6) & (self.ys <= via_high + 1e-6)
        self.next_track = [None] * self.nx
        self.prev_track = [None] * self.nx
        for a, b in zip(self.track_cols, self.track_cols[1:]):
            self.next_track[a], self.prev_track[b] = b, a

        self.kinds = [(layer, kind) for layer in self.layers for kind in KINDS[layer]]
        self.cuts = [CUTS[layer] for layer in self.layers[:-1]]
        self.fixed = {key: np.zeros(shape, dtype=np.int64) for key in self.kinds}
        self.usage = {key: np.zeros(shape, dtype=np.int32) for key in self.kinds + self.cuts}
        self.held = {key: np.zeros(shape, dtype=np.int32) for key in self.kinds}   # pins' landings
        self.history = {key: np.zeros(shape) for key in self.kinds + self.cuts}
        self.nets = {}
        self.routes = {}
        self.edge = {key: self._edge_mask(*key) for key in self.kinds}
        for layer, b, net in builder.net_shapes + builder.poly_shapes:
            if layer in self.layers:
                for kind in KINDS[layer]:
                    rows, cols, mask = self._stamp(layer, kind, _um_box(b.bbox()))
                    self.fixed[(layer, kind)][rows, cols] |= np.where(mask, self.bit(net), 0)

    def xy(self, i, j):
        return float(self.xs[i]), float(self.ys[j])

    def column(self, x):
        i = int(np.searchsorted(self.xs, x - 1e-6))
        if i >= self.nx or abs(self.xs[i] - x) > 1e-6:
            raise ValueError(f"{self.b.name}: x = {x} is not a grid column")
        return i

    def half(self, layer, kind):
        if kind != "wire":
            return LANDING[(layer, kind)]
        return WIDTH[layer] / 2, WIDTH[layer] / 2

    def _edge_mask(self, layer, kind):
        """Nodes whose shape would come within half a spacing of the cell's edges, or off the layer's grid.

        Abutted cells and flipped rows bring another cell's metal to the far
        side of every edge, so each cell keeps half the spacing on its side.
        """
        hx, hy = self.half(layer, kind)
        keep = tp.SHAPE_SIDE_MARGIN[layer]
        ok_x = (self.xs >= keep + hx - 1e-6) & (self.xs <= self.b.width - keep - hx + 1e-6)
        ok_y = (self.ys >= keep + hy - 1e-6) & (self.ys <= tp.HEIGHT - keep - hy + 1e-6)
        return ~(ok_y[:, None] & ok_x[None, :] & self.allowed.get((layer, kind), self.allowed[layer]))

    def _stamp(self, key, kind, box):
        """Grid nodes where a wire or via of another net would violate spacing to box."""
        x0, y0, x1, y1 = box
        if key in CUT_HALF:
            (hx, hy), space = (CUT_HALF[key], CUT_HALF[key]), CUT_SPACE[key]
        else:
            (hx, hy), space = self.half(key, kind), SPACE[key]
        i0 = int(np.searchsorted(self.xs, x0 - hx - space + 1e-6))
        i1 = int(np.searchsorted(self.xs, x1 + hx + space - 1e-6, side="right")) - 1
        j0 = max(int(np.ceil((y0 - hy - space) / GRID_Y - 1e-9)), 0)
        j1 = min(int(np.floor((y1 + hy + space) / GRID_Y + 1e-9)), self.ny - 1)
        i0, i1 = max(i0, 0), min(i1, self.nx - 1)
        xs, ys = self.xs[i0:i1 + 1], self.ys[j0:j1 + 1]
        dx = np.maximum(np.maximum(x0 - hx - xs, xs - x1 - hx), 0)
        dy = np.maximum(np.maximum(y0 - hy - ys, ys - y1 - hy), 0)
        mask = dx[None, :] ** 2 + dy[:, None] ** 2 < space ** 2 - 1e-6
        return slice(j0, j1 + 1), slice(i0, i1 + 1), mask

    def _blocked(self, net):
        """Nodes that fixed shapes of other nets or the layer's grid forbid, per layer and kind."""
        other = ~self.bit(net)
        return {key: ((self.fixed[key] & other) != 0) | self.edge[key] for key in self.kinds}

    def terminal_groups(self, net, blocked):
        groups = []
        for layer, b in self.b.terminals.get(net, []):
            hx, hy = self.half(layer, "wire")
            x0, y0, x1, y1 = _um_box(b)
            ii = np.nonzero((self.xs >= x0 + hx - 1e-4) & (self.xs <= x1 - hx + 1e-4))[0]
            jj = np.nonzero((self.ys >= y0 + hy - 1e-4) & (self.ys <= y1 - hy + 1e-4))[0]
            group = {(layer, int(i), int(j)) for i in ii for j in jj
                     if not blocked[(layer, "wire")][j, i]}
            if not group:
                raise RuntimeError(f"{self.b.name}: terminal of {net} has no legal grid node")
            groups.append(group)
        return groups

    # NEGOTIATION
    def route(self, order, start=None):
        """Routes the nets of order, or repairs from start those given; returns the nets still in conflict.

        A first wiring reroutes every net each round; a repair reroutes only
        the nets in conflict, so the others stay where they lie.
        """
        pressure = self.START
        again = list(order if start is None else start)
        clashing = []
        for _ in range(self.ROUNDS):
            for net in again:
                self._rip(net)
                self._route_net(net, pressure)
            missing = [net for net in order if net not in self.routes]
            if missing:
                return missing
            clashing = [net for net in order if self._clashes(net)]
            if not clashing:
                return []
            for net in clashing:
                for key, i, j in self._crowded(net):
                    self.history[key][j, i] += 1.0
            pressure *= self.GROWTH
            again = clashing + ([net for net in order if net not in clashing] if start is None else [])
        return clashing

    def _route_net(self, net, pressure):
        blocked = self._blocked(net)
        groups = self.terminal_groups(net, blocked)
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

        # the crossings a pin holds, with their landings kept free while the nets negotiate
        keep = []
        for x, y in self.crossings.get(net, []):
            path = self._search(tree, [{("Metal1", self.column(x), int(round(y / GRID_Y)))}], blocked, pressure)
            if path is None:
                return
            keep += self.landings(x, y)
            tree |= set(path)
            paths.append(path)
        self._place(net, paths, keep)

    def choose_crossings(self, pin):
        """Gives a pin ACCESS track crossings and returns whether the nets must be wired again.

        A crossing already inside the net's Metal1 comes first, then one that
        a short wire reaches past the other nets as they lie, and last the
        nearest one that only other nets' wires block, which the next wiring
        round clears.
        """
        net = pin.net
        held = self.crossings.setdefault(net, [])
        held[:] = [(x, y) for x, y in held if self.crossing_holds(net, x, y) is not None]
        taken = {c for other, crossings in self.crossings.items() if other != net for c in crossings}
        fixed = self._blocked(net)
        route = self.routes[net]
        nodes = {n for path in route["paths"] for n in path}
        nodes |= {n for group in self.terminal_groups(net, fixed) for n in group}
        centre = np.mean([self.xy(n[1], n[2]) for n in nodes], axis=0)
        own = db.Region([db.Box(*(um(v) for v in box)) for layer, box in route["boxes"] if layer == "Metal1"])
        own += db.Region([b for layer, b, owner in self.b.net_shapes if layer == "Metal1" and owner == net])
        candidates = []
        for x in tp.tracks_x(self.b.width):
            i = self.column(x)
            for y in tp.tracks_y():
                j = int(round(y / GRID_Y))
                if (x, y) in held or (x, y) in taken or fixed[("Metal1", "wire")][j, i] \
                        or fixed[("Metal2", "via")][j, i] or fixed[("Metal1", "via_v")][j, i]:
                    continue
                square = db.Region(db.Box(um(x - 0.08), um(y - 0.08), um(x + 0.08), um(y + 0.08)))
                inside = (square - own).is_empty()
                candidates.append((not inside, (x - centre[0]) ** 2 + (y - centre[1]) ** 2, x, y))
        candidates.sort()

        # inside the net, then reached past the others as they lie
        strict = {key: fixed[key] | ((self.usage[key] - route["stamps"].get(key, 0)) > 0)
                  | ((self.held[key] - route["held"].get(key, 0)) > 0) for key in self.kinds}
        strict.update({cut: (self.usage[cut] - route["stamps"].get(cut, 0)) > 0 for cut in self.cuts})
        for outside, _, x, y in candidates:
            if len(held) >= ACCESS:
                break
            if self.crossing_holds(net, x, y) is None:
                continue
            paths = []
            if outside:
                path = self._search(nodes, [{("Metal1", self.column(x), int(round(y / GRID_Y)))}], strict, 0.0)
                if path is None:
                    continue
                nodes |= set(path)
                paths.append(path)
            self._rip(net)
            self._place(net, route["paths"] + paths, route["keep"] + self.landings(x, y))
            route = self.routes[net]
            held.append((x, y))
        if len(held) >= ACCESS:
            return False

        # cleared by the next round
        for _, _, x, y in candidates:
            if len(held) >= ACCESS:
                break
            if (x, y) not in held:
                held.append((x, y))
        return True

    def landings(self, x, y):
        """What a crossing holds free: the Via1's upright Metal1 pad, its Metal2 landing and its way out.

        The way out of a crossing below the cell's Metal3 tracks is its Metal2
        track down to the cell's edge, of one above them the track up to the
        edge, and of one on them a Via2's Metal3 pad.
        """
        held = [("Metal1", (x - 0.105, y - 0.145, x + 0.105, y + 0.145)),
                ("Metal2", (x - 0.10, y - 0.145, x + 0.10, y + 0.145))]
        low, high = min(tp.METAL3_TRACKS), max(tp.METAL3_TRACKS)
        if y < low - 1e-6:
            held.append(("Metal2", (x - 0.10, tp.RAIL_KEEPOUT, x + 0.10, y)))
        elif y > high + 1e-6:
            held.append(("Metal2", (x - 0.10, y, x + 0.10, tp.HEIGHT - tp.RAIL_KEEPOUT)))
        else:
            held.append(("Metal3", (x - 0.145, y - 0.10, x + 0.145, y + 0.10)))
        return held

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
        ends = [self.xs[n[1]] for n in sources] + [self.xs[n[1]] for g in targets for n in g]
        window = (min(ends) - WINDOW, max(ends) + WINDOW)
        path = self._search_in(sources, targets, blocked, pressure, window)
        if path is None and (window[0] > self.xs[0] or window[1] < self.xs[-1]):
            path = self._search_in(sources, targets, blocked, pressure, (self.xs[0], self.xs[-1]))
        return path

    def _neighbours(self, k, i, j):
        layer = self.layers[k]
        if layer == "Metal1":
            return ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1))
        if layer in ("GatPoly", "Metal2"):
            return ((i, j + 1), (i, j - 1))
        return tuple((n, j) for n in (self.next_track[i], self.prev_track[i]) if n is not None)

    def _search_in(self, sources, targets, blocked, pressure, window):
        """A* over (layer, i, j); a layer above Metal1 is left only a run away from where it was entered."""
        target = set().union(*targets)
        tx = [self.xs[n[1]] for n in target]
        ty = [self.ys[n[2]] for n in target]
        lo_x, hi_x, lo_y, hi_y = min(tx), max(tx), min(ty), max(ty)
        least = min(WEIGHT[layer] for layer in self.layers)
        xs, ys = self.xs.tolist(), self.ys.tolist()

        def h(i, j):
            return least * (max(lo_x - xs[i], xs[i] - hi_x, 0) + max(lo_y - ys[j], ys[j] - hi_y, 0))

        wire_cost, wire_block, via_cost, via_block = [], [], {}, {}
        for layer in self.layers:
            key = (layer, "wire")
            wire_cost.append((pressure * (self.usage[key] + self.held[key]) + self.history[key]).tolist())
            wire_block.append(blocked[key].tolist())
        for k in range(len(self.layers) - 1):
            cut = self.cuts[k]
            via_cost[k], via_block[k] = [], []
            for option in OPTIONS[self.layers[k]]:
                low, high = (self.layers[k], option[0]), (self.layers[k + 1], option[1])
                total = pressure * (self.usage[low] + self.held[low] + self.usage[high] + self.held[high]
                                    + self.usage[cut]) \
                    + self.history[low] + self.history[high] + self.history[cut]
                stop = blocked[low] | blocked[high]
                if cut in blocked:
                    stop = stop | blocked[cut]
                via_cost[k].append((option, total.tolist(), stop.tolist()))
        index = {layer: k for k, layer in enumerate(self.layers)}
        weight = [WEIGHT[layer] for layer in self.layers]
        run = [RUN.get(layer, 0.0) for layer in self.layers]
        top = len(self.layers) - 1
        left, right = window
        metal1 = index.get("Metal1")
        track_row = [any(abs(y - t) < 1e-6 for t in tp.tracks_y()) for y in ys]

        start = [(index[n[0]], n[1], n[2], FAR) for n in sorted(sources)]
        heap = [(GREED * h(s[1], s[2]), 0.0, s) for s in start]
        heapq.heapify(heap)
        came = {s: None for s in start}
        landing = {}
        cost = {s: 0.0 for s in start}
        goal = {(index[n[0]], n[1], n[2]) for n in target}
        while heap:
            _, g, state = heapq.heappop(heap)
            if g > cost.get(state, 1e18):
                continue
            k, i, j, entry = state
            if (k, i, j) in goal:
                states = [state]
                while came[states[-1]] is not None:
                    states.append(came[states[-1]])
                states.reverse()
                pads = {n: landing[b] for n, (a, b) in enumerate(zip(states, states[1:])) if a[0] != b[0]}
                return Path([(self.layers[s[0]], s[1], s[2]) for s in states], pads)
            moves = []
            for ni, nj in self._neighbours(k, i, j):
                if 0 <= ni < self.nx and 0 <= nj < self.ny and left <= xs[ni] <= right \
                        and not wire_block[k][nj][ni]:
                    step = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                    if k == metal1 and nj == j and track_row[j]:
                        step *= TRACK_ROW    # Metal1 along a track is a pin's own crossings
                    # the via that entered this layer is remembered until a run away
                    far = entry == FAR or \
                        abs(xs[ni] - xs[entry[0]]) + abs(ys[nj] - ys[entry[1]]) >= run[k] - 1e-6
                    moves.append(((k, ni, nj, FAR if far else entry),
                                  weight[k] * step * (1.0 + wire_cost[k][nj][ni])))
            if run[k] == 0 or entry == FAR:
                for nk, pair in ((k - 1, k - 1), (k + 1, k)):
                    if not 0 <= nk <= top:
                        continue
                    free = [(total[j][i], option) for option, total, stop in via_cost[pair] if not stop[j][i]]
                    if free:
                        price, option = min(free)
                        moves.append(((nk, i, j, (i, j) if run[nk] else FAR), VIA_COST * (1.0 + price), option))
            for nxt, step, *kind in moves:
                ng = g + step
                if ng < cost.get(nxt, 1e18):
                    cost[nxt] = ng
                    came[nxt] = state
                    if kind:
                        landing[nxt] = kind[0]
                    heapq.heappush(heap, (ng + GREED * h(nxt[1], nxt[2]), ng, nxt))
        return None

    def _shapes(self, paths):
        """Wire boxes, via landings and cuts of a set of paths, in um."""
        boxes, cuts = [], []
        for path in paths:
            for node in path:
                layer, i, j = node
                x, y = self.xy(i, j)
                w = WIDTH[layer] / 2
                boxes.append((layer, (x - w, y - w, x + w, y + w)))
            for n, (a, b) in enumerate(zip(path, path[1:])):
                if a[0] == b[0]:
                    (x0, y0), (x1, y1) = self.xy(a[1], a[2]), self.xy(b[1], b[2])
                    w = WIDTH[a[0]] / 2
                    boxes.append((a[0], (min(x0, x1) - w, min(y0, y1) - w,
                                         max(x0, x1) + w, max(y0, y1) + w)))
                else:
                    x, y = self.xy(a[1], a[2])
                    lower = min(self.layers.index(a[0]), self.layers.index(b[0]))
                    for layer in (a[0], b[0]):
                        hx, hy = self.half(layer, self._landing(path, n, layer, self.layers[lower]))
                        boxes.append((layer, (x - hx, y - hy, x + hx, y + hy)))
                    c = CUT_HALF[self.cuts[lower]]
                    cuts.append((self.cuts[lower], (x - c, y - c, x + c, y + c)))
        return boxes, cuts

    @staticmethod
    def _landing(path, n, layer, lower):
        option = path.pads.get(n, OPTIONS[lower][0])
        return option[0] if layer == lower else option[1]

    def _stamps(self, boxes, cuts):
        stamps = {}
        for layer, box in boxes:
            for kind in KINDS[layer]:
                rows, cols, mask = self._stamp(layer, kind, box)
                full = stamps.setdefault((layer, kind), np.zeros((self.ny, self.nx), dtype=bool))
                full[rows, cols] |= mask
        for cut, box in cuts:
            rows, cols, mask = self._stamp(cut, "cut", box)
            full = stamps.setdefault(cut, np.zeros((self.ny, self.nx), dtype=bool))
            full[rows, cols] |= mask
        return stamps

    def _place(self, net, paths, keep=()):
        """Books a net's paths; keep holds landings held free for its pins, booked but not drawn."""
        boxes, cuts = self._shapes(paths)
        stamps = self._stamps(boxes, cuts)
        for key, full in stamps.items():
            self.usage[key] += full
        held = self._stamps(list(keep), [])
        for key, full in held.items():
            self.held[key] += full
        points = []
        for path in paths:
            for n, (a, b) in enumerate(zip(path, path[1:] + [None])):
                points.append(((a[0], "wire"), a[1], a[2]))
                if b is not None and a[0] != b[0]:
                    lower = min(self.layers.index(a[0]), self.layers.index(b[0]))
                    below = self.layers[lower]
                    points += [((a[0], self._landing(path, n, a[0], below)), a[1], a[2]),
                               ((b[0], self._landing(path, n, b[0], below)), a[1], a[2]),
                               (self.cuts[lower], a[1], a[2])]
        holds = []
        for layer, (x0, y0, x1, y1) in keep:
            kind = "via_v" if layer == "Metal1" else "via"
            i = self.column((x0 + x1) / 2)
            rows = [j for j in range(self.ny) if y0 - 1e-6 <= self.ys[j] <= y1 + 1e-6] or \
                [int(round((y0 + y1) / 2 / GRID_Y))]
            holds += [((layer, kind), i, j) for j in rows]
        self.routes[net] = {"paths": paths, "points": points, "stamps": stamps, "held": held, "holds": holds,
                            "boxes": boxes, "cuts": cuts, "keep": list(keep)}

    def _rip(self, net):
        route = self.routes.pop(net, None)
        if route:
            for key, full in route["stamps"].items():
                self.usage[key] -= full
            for key, full in route["held"].items():
                self.held[key] -= full

    def _crowded(self, net):
        """Points of a net's metal near other nets' metal or held landings, and of its landings near metal.

        Landings of two pins may sit side by side: the block router uses one
        access point of a pin at a time.
        """
        route = self.routes[net]
        own, own_held = route["stamps"], route["held"]
        found = []
        for key, i, j in route["points"]:
            mine = (own[key][j, i] if key in own else 0) + (own_held[key][j, i] if key in own_held else 0)
            if self.usage[key][j, i] + (self.held[key][j, i] if key in self.held else 0) - mine > 0:
                found.append((key, i, j))
        for key, i, j in route["holds"]:
            if self.usage[key][j, i] - (own[key][j, i] if key in own else 0) > 0:
                found.append((key, i, j))
        return found

    def _clashes(self, net):
        route = self.routes[net]
        cuts = sorted(set(route.get("cuts", [])))
        for (ca, a), (cb, b) in itertools.combinations(cuts, 2):
            if ca == cb:
                dx = max(a[0] - b[2], b[0] - a[2], 0)
                dy = max(a[1] - b[3], b[1] - a[3], 0)
                if dx * dx + dy * dy < CUT_SPACE[ca] ** 2 - 1e-9:
                    return True
        return bool(self._crowded(net))

    # PINS
    def _other_boxes(self, net, layer):
        boxes = [_um_box(b.bbox()) for lyr, b, owner in self.b.net_shapes if lyr == layer and owner != net]
        for other, route in self.routes.items():
            if other != net:
                boxes += [box for lyr, box in route.get("boxes", []) if lyr == layer]
        return boxes

    def _clear(self, net, layer, box):
        x0, y0, x1, y1 = box
        for b0, c0, b1, c1 in self._other_boxes(net, layer):
            dx = max(b0 - x1, x0 - b1, 0)
            dy = max(c0 - y1, y0 - c1, 0)
            if dx * dx + dy * dy < SPACE[layer] ** 2 - 1e-9:
                return False
        return True

    def crossing_holds(self, net, x, y):
        """Landings that make the crossing (x, y) free for the block router, or None.

        The Via1's Metal1 pad (either way round) and its Metal2 landing keep
        spacing to other nets, and the landing has a way out: a Via2 above it,
        or its Metal2 track clear down or up to the cell's edge.
        """
        pads = [(x - w, y - h, x + w, y + h) for w, h in ((0.145, 0.105), (0.105, 0.145))]
        pad = next((p for p in pads if self._clear(net, "Metal1", p)), None)
        landing = (x - 0.10, y - 0.145, x + 0.10, y + 0.145)
        if pad is None or not self._clear(net, "Metal2", landing):
            return None
        exits = [("Metal3", (x - 0.145, y - 0.10, x + 0.145, y + 0.10)),
                 ("Metal2", (x - 0.10, 0.0, x + 0.10, y)),
                 ("Metal2", (x - 0.10, y, x + 0.10, tp.HEIGHT))]
        way = next((e for e in exits if self._clear(net, *e)), None)
        if way is None:
            return None
        return [("Metal1", pad), ("Metal2", landing), way]

    def attach_pin(self, pin):
        """The crossings the pin's net holds, each checked free once every net is wired."""
        free = [(x, y) for x, y in self.crossings.get(pin.net, []) if self.crossing_holds(pin.net, x, y) is not None]
        if len(free) < ACCESS:
            raise RuntimeError(f"{self.b.name}: pin {pin.net} holds {len(free)} free track crossings, "
                               f"not {ACCESS}")
        pin.track_x, pin.track_y = free[0]
        x, y = free[0]
        return db.Box(um(x - 0.08), um(y - 0.08), um(x + 0.08), um(y + 0.08))



class WiringError(RuntimeError):
    pass


def wire(plan, attempts=3, order=None):
    """Places and wires one cell on the grid; returns the builder and its router.

    The nets are wired first, in the order given or else shortest first, then
    each pin takes track crossings near its net and the nets are wired again
    around the crossings' landings, for up to PIN_ROUNDS rounds while a pin
    has lost one.  A net left in conflict moves to the front of the order and
    the wiring starts again, a fixed number of times.  router.order is the
    order of the attempt that wired the cell.
    """
    order = list(order) if order is not None else None
    for _ in range(attempts):
        builder = CellBuilder(plan.name)
        builder.place_strips(plan)
        builder.gate_columns(plan)
        builder.rails_and_wells()
        builder.rail_taps()
        builder.pins(copy.deepcopy(plan))
        if order is None:
            order = sorted(builder.terminals, key=lambda n: net_span(builder, n))
        elif sorted(order) != sorted(builder.terminals):
            raise WiringError(f"{plan.name}: the net order given is not the plan's nets")
        router = GridRouter(builder, plan.layers)
        failed, stage = router.route(order), "the first wiring"
        for _ in range(PIN_ROUNDS):
            if failed:
                break
            again = [pin.net for pin in builder.late_pins if router.choose_crossings(pin)]
            if not again:
                break
            router.START = REPAIR
            failed = router.route(order, start=again)
            stage = f"clearing track crossings for pins {', '.join(again)}"
        if not failed:
            break
        for net in failed:
            order.remove(net)
            order.insert(0, net)
    else:
        raise WiringError(f"{plan.name}: {len(failed)} of {len(order)} nets still in conflict after "
                          f"{stage}, in attempt {attempts} of {attempts} ({', '.join(sorted(failed))})")
    try:
        for pin in builder.late_pins:
            builder.pin_boxes.append((pin, router.attach_pin(pin)))
    except RuntimeError as error:
        raise WiringError(str(error)) from None
    router.draw()
    router.fix_min_area()
    builder.finish_pins()
    router.order = list(order)
    return builder, router


def metal3_tracks(builder):
    """Metal3 tracks that a wired cell takes."""
    taken = set()
    for layer, shape, _ in builder.net_shapes:
        if layer == "Metal3":
            taken.add(round((shape.bbox().top + shape.bbox().bottom) / 2 * DBU, 3))
    return sorted(y for y in taken if y in tp.METAL3_TRACKS)
