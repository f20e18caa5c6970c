"""A maze router on Metal1 and Metal2 for the inside of a cell, nets negotiating the crowded places pass by pass."""

import heapq
from collections import defaultdict

import klayout.db as db
import numpy as np

from uguisu import tech

M1, M2 = 0, 1

# half widths and spacings, in dbu
WIRE = (80, 100)
SPACE = (180, 210)
# half sides (x, y) of the Metal1 and Metal2 around a via, with endcaps of at least 0.05 um: the Metal1 is wide
# enough to meet M1.d on a contact head alone, and the Metal2 meets M2.d between two vias VIA_REACH apart
LANDING = ((160, 145), (145, 105))
VIA_REACH = 500        # least distance between two vias of one net, so that the Metal2 between them meets M2.d
VIA = 95
VIA_SPACE = 220
STEP = 50
VIA_COST = 300
# price per dbu of a step along x and along y on each layer: Metal1 runs up and down, Metal2 across
COST = ((4.0, 1.5), (1.0, 3.0))
CROWDING = 400         # price of a node that one other net crowds, in the first pass
HISTORY = 500          # price added to a node for every pass that ended with it crowded
PASSES = 40
STALL = 15             # passes without fewer crowded nodes before the negotiation is given up
REPAIR = 60            # crowded nodes few enough to try walling the crowded nets in, one at a time


class RouteError(RuntimeError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


def _box(x0, y0, x1, y1):
    return db.Box(tech.um(x0), tech.um(y0), tech.um(x1), tech.um(y1))


class Router:
    def __init__(self, width, height, margin=(0.17, 0.205), via_margin=0.25, rail_clear=tech.RAIL_METAL2_CLEAR):
        """MARGIN keeps each layer's wires from the cell's sides, VIA_MARGIN the vias, and RAIL_CLEAR every piece of
        Metal2, a via's landing too, from the centre lines of the two rails, in um."""
        self.width = tech.um(width)
        self.height = tech.um(height)
        self.margin = tuple(tech.um(m) for m in margin)
        self.via_margin = tech.um(via_margin)
        self.rail_clear = tech.um(rail_clear)
        self.fixed = [defaultdict(list), defaultdict(list)]   # layer -> net -> [Box]
        self.keepouts = [[], []]                              # layer -> [(Box, nets allowed)]
        self.lines = [set(), set()]                           # extra grid lines in x and y, in dbu
        self.routes = {}                                      # net -> (boxes by layer, vias, nodes used)
        self.clashes = {}                                     # net -> [(layer or 2 for a via, x, y)] left crowded

    def add(self, net, layer, box):
        """A shape that is already drawn, in um: (x0, y0, x1, y1)."""
        self.fixed[layer][net].append(_box(*box))

    def keep_out(self, layer, box, allowed=()):
        self.keepouts[layer].append((_box(*box), set(allowed)))

    def align(self, x=None, y=None):
        """Put a grid line through x or y, so that a wire can run exactly along a terminal."""
        if x is not None:
            self.lines[0].add(tech.um(x))
        if y is not None:
            self.lines[1].add(tech.um(y))

    # grid and masks

    def _grid(self):
        xs = set(range(0, self.width + 1, STEP)) | {x for x in self.lines[0] if 0 <= x <= self.width}
        ys = set(range(0, self.height + 1, STEP)) | {y for y in self.lines[1] if 0 <= y <= self.height}
        return np.array(sorted(xs)), np.array(sorted(ys))

    def _mark(self, mask, box, grow, half=(0, 0)):
        # nodes whose box of half sides HALF comes closer than GROW to BOX
        gx, gy = grow + half[0], grow + half[1]
        i0 = np.searchsorted(self.xs, box.left - gx, side="right")
        i1 = np.searchsorted(self.xs, box.right + gx, side="left")
        j0 = np.searchsorted(self.ys, box.bottom - gy, side="right")
        j1 = np.searchsorted(self.ys, box.top + gy, side="left")
        if i0 < i1 and j0 < j1:
            mask[i0:i1, j0:j1] = True

    def _empty(self):
        return np.zeros((len(self.xs), len(self.ys)), bool)

    def _hard(self, net):
        """Nodes that fixed shapes of other nets, keepouts and the cell's sides close to NET."""
        wire = [self._empty(), self._empty()]
        via = self._empty()
        for layer in (M1, M2):
            for other, boxes in self.fixed[layer].items():
                if other == net:
                    continue
                for box in boxes:
                    self._mark(wire[layer], box, SPACE[layer] + WIRE[layer])
                    self._mark(via, box, SPACE[layer], LANDING[layer])
            for box, allowed in self.keepouts[layer]:
                if net not in allowed:
                    self._mark(wire[layer], box, WIRE[layer])
                    self._mark(via, box, 0, LANDING[layer])
            m = self.margin[layer]
            wire[layer][(self.xs < m) | (self.xs > self.width - m), :] = True
            wire[layer][:, (self.ys < m) | (self.ys > self.height - m)] = True
        m = self.via_margin
        via[(self.xs < m) | (self.xs > self.width - m), :] = True
        via[:, (self.ys < m) | (self.ys > self.height - m)] = True
        via |= wire[M1] | wire[M2]

        # a wire that lies wholly on the net's own metal adds nothing, so it may pass where a new one could not
        groups = self._groups(net)
        members = [self._nodes(group) for group in groups]
        if not all(members):
            raise RouteError(f"a piece of {net} holds no grid node", net)
        for nodes in members:
            for layer, i, j in nodes:
                wire[layer][i, j] = False
        return wire, via, members

    def _rail_bands(self):
        """Nodes, for Metal1, Metal2 and vias, whose Metal2 would come closer than rail_clear to a rail's centre."""
        bands = [self._empty(), self._empty(), self._empty()]
        for k, half in ((M2, WIRE[M2]), (2, LANDING[M2][1])):
            m = self.rail_clear + half
            bands[k][:, (self.ys < m) | (self.ys > self.height - m)] = True
        return bands

    def _crowding(self, boxes, vias):
        """Nodes where another net's wire or via would come too close to a routed net."""
        wire = [self._empty(), self._empty()]
        via = self._empty()
        for layer in (M1, M2):
            for box in boxes[layer]:
                self._mark(wire[layer], box, SPACE[layer] + WIRE[layer])
                self._mark(via, box, SPACE[layer], LANDING[layer])
        for x, y in vias:
            self._mark(via, db.Box(x - VIA, y - VIA, x + VIA, y + VIA), VIA_SPACE + VIA)
        return wire, via

    def _groups(self, net):
        """Connected pieces of NET's fixed metal."""
        pieces = []
        for layer in (M1, M2):
            region = db.Region()
            for box in self.fixed[layer].get(net, []):
                region.insert(box)
            for polygon in region.merged().each():
                pieces.append([(layer, polygon)])
        return pieces

    def _nodes(self, group):
        """Nodes where a wire lies wholly on GROUP."""
        nodes = set()
        for layer, polygon in group:
            half = WIRE[layer]
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                i0 = np.searchsorted(self.xs, box.left + half, side="left")
                i1 = np.searchsorted(self.xs, box.right - half, side="right")
                j0 = np.searchsorted(self.ys, box.bottom + half, side="left")
                j1 = np.searchsorted(self.ys, box.top - half, side="right")
                nodes.update((layer, i, j) for i in range(i0, i1) for j in range(j0, j1))
        return nodes

    # negotiation

    def route_all(self, nets):
        """Route every net of NETS; raises RouteError when crowding is left after the last pass.

        A node is open to a net where a wire, or a via with its landings, centred there keeps the kit's spacing to
        every fixed shape of other nets. Routes of different nets may come too close at first: each pass routes
        every net again at a rising price for the nodes that other nets crowd, and at a price that remembers where
        the crowding was. Metal2 near the rails is priced and counted as crowding in the same way, so that no route
        is left there.
        """
        self.xs, self.ys = self._grid()
        hard = {net: self._hard(net) for net in nets}
        bands = self._rail_bands()
        shape = (len(self.xs), len(self.ys))
        history = [np.zeros(shape), np.zeros(shape), np.zeros(shape)]   # Metal1, Metal2, via
        crowd = {}
        totals = [np.zeros(shape, int), np.zeros(shape, int), np.zeros(shape, int)]
        price = CROWDING
        least, since = None, 0
        for attempt in range(PASSES):
            # the order turns round by one net a pass, so that no net is always routed into the others' leftovers
            turn = attempt % len(nets)
            for net in nets[turn:] + nets[:turn]:
                if net in crowd:
                    for total, mask in zip(totals, crowd.pop(net)):
                        total -= mask
                penalty = [history[k] + price * (totals[k] + bands[k]) for k in range(3)]
                self.routes[net] = self._route_net(net, hard[net], penalty)
                wire, via = self._crowding(*self.routes[net][:2])
                crowd[net] = (wire[M1].astype(int), wire[M2].astype(int), via.astype(int))
                for total, mask in zip(totals, crowd[net]):
                    total += mask
            clashes = 0
            self.clashes = defaultdict(list)
            for net in nets:
                own = crowd[net]
                for k, nodes in enumerate(self.routes[net][2]):
                    for i, j in nodes:
                        if totals[k][i, j] - own[k][i, j] > 0 or bands[k][i, j]:
                            history[k][i, j] += HISTORY
                            clashes += 1
                            self.clashes[net].append((k, int(self.xs[i]), int(self.ys[j])))
            if clashes == 0 or (clashes <= REPAIR and self._repair(nets, hard, crowd, totals, bands)):
                # the nets keep apart; a net that comes too close to itself is priced where it does and the
                # negotiation goes on
                clashes = self._notches(nets, history)
                if clashes == 0:
                    return attempt + 1
            # a negotiation that has stopped improving is given up early
            if least is None or clashes < least:
                least, since = clashes, 0
            else:
                since += 1
                if since >= STALL:
                    break
            price *= 1.3
        raise RouteError(f"{clashes} crowded nodes are left after {attempt + 1} passes")

    def _notches(self, nets, history):
        """Count the places where a net's own metal comes closer to itself than the spacing, corner to corner too,
        and price the net's nodes there. KLayout's notch check finds the pair of inner corners that the kit's M1.b
        found in an earlier layout of the ACFF (tests/test_acff_layout.py)."""
        found = 0
        self.clashes = defaultdict(list)
        for net in nets:
            for layer in (M1, M2):
                for pair in self._region(net, layer).notch_check(SPACE[layer]).each():
                    near = self._empty()
                    self._mark(near, pair.bbox(), SPACE[layer] + WIRE[layer])
                    for i, j in self.routes[net][2][layer]:
                        if near[i, j]:
                            history[layer][i, j] += HISTORY
                    found += 1
                    self.clashes[net].append((layer, pair.bbox().center().x, pair.bbox().center().y))
        return found

    def _repair(self, nets, hard, crowd, totals, bands):
        """Route each crowded net once more with every other net's routes and the rail bands as hard walls; True
        when none is left."""
        for net in [n for n in nets if self.clashes.get(n)]:
            others = [total - mask + band for total, mask, band in zip(totals, crowd[net], bands)]
            wire, via, members = hard[net]
            walled = ([wire[M1] | (others[0] > 0), wire[M2] | (others[1] > 0)], via | (others[2] > 0), members)
            zero = [np.zeros(wire[M1].shape)] * 3
            try:
                route = self._route_net(net, walled, zero)
            except RouteError:
                continue
            for total, mask in zip(totals, crowd[net]):
                total -= mask
            self.routes[net] = route
            wire_mask, via_mask = self._crowding(*route[:2])
            crowd[net] = (wire_mask[M1].astype(int), wire_mask[M2].astype(int), via_mask.astype(int))
            for total, mask in zip(totals, crowd[net]):
                total += mask
        for net in nets:
            for k, nodes in enumerate(self.routes[net][2]):
                for i, j in nodes:
                    if totals[k][i, j] - crowd[net][k][i, j] > 0 or bands[k][i, j]:
                        return False
        return True

    def _route_net(self, net, hard, penalty):
        wire, via, members = hard
        tree = set(members[0])
        remaining = [set(m) for m in members[1:]]
        boxes, vias, used = [[], []], [], [set(), set(), set()]
        own = self._empty()
        while remaining:
            targets = {}
            for index, nodes in enumerate(remaining):
                for node in nodes:
                    targets[node] = index
            path = self._search(tree, targets, wire, via | own, penalty)
            if path is None:
                self.clashes = {net: [(k, int(self.xs[i]), int(self.ys[j])) for k, i, j in list(targets)[:1] + list(tree)[:1]]}
                raise RouteError(f"no route for {net} from {self._where(tree)} to {self._where(set(targets))}", net)
            reached = targets[path[-1]]
            for node in path:
                used[node[0]].add(node[1:])
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    x, y = int(self.xs[a[1]]), int(self.ys[a[2]])
                    vias.append((x, y))
                    used[2].add(a[1:])
                    near = self._empty()
                    self._mark(near, db.Box(x, y, x, y), VIA_REACH)
                    near[a[1], a[2]] = False
                    own |= near
            boxes[M1] += self._runs(path, M1)
            boxes[M2] += self._runs(path, M2)
            tree |= set(path) | remaining.pop(reached)
        for x, y in vias:
            for layer in (M1, M2):
                hx, hy = LANDING[layer]
                boxes[layer].append(db.Box(x - hx, y - hy, x + hx, y + hy))
        return boxes, vias, used

    def _runs(self, path, layer):
        """Steps of PATH on LAYER as boxes of wire."""
        half = WIRE[layer]
        boxes = []
        for a, b in zip(path, path[1:]):
            if a[0] == b[0] == layer:
                x0, x1 = sorted((int(self.xs[a[1]]), int(self.xs[b[1]])))
                y0, y1 = sorted((int(self.ys[a[2]]), int(self.ys[b[2]])))
                boxes.append(db.Box(x0 - half, y0 - half, x1 + half, y1 + half))
        return boxes

    def _where(self, nodes):
        node = min(nodes)
        return f"({self.xs[node[1]] * tech.DBU:.3f}, {self.ys[node[2]] * tech.DBU:.3f}) on Metal{node[0] + 1}"

    def _search(self, sources, targets, blocked, via, penalty):
        """A* from SOURCES to the nearest of TARGETS; the bound is the cheapest step cost to their bounding box."""
        xs, ys = self.xs, self.ys
        nx, ny = len(xs), len(ys)
        tx = [int(xs[n[1]]) for n in targets]
        ty = [int(ys[n[2]]) for n in targets]
        left, right, bottom, top = min(tx), max(tx), min(ty), max(ty)
        cheap_x = min(c[0] for c in COST)
        cheap_y = min(c[1] for c in COST)

        def bound(i, j):
            x, y = int(xs[i]), int(ys[j])
            dx = left - x if x < left else (x - right if x > right else 0)
            dy = bottom - y if y < bottom else (y - top if y > top else 0)
            return dx * cheap_x + dy * cheap_y

        best = {}
        came = {}
        heap = []
        for node in sources:
            best[node] = 0.0
            heapq.heappush(heap, (bound(node[1], node[2]), 0.0, node))
        while heap:
            _, cost, node = heapq.heappop(heap)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, i, j = node
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                a, b = i + di, j + dj
                if 0 <= a < nx and 0 <= b < ny and not blocked[layer][a, b]:
                    length = abs(int(xs[a]) - int(xs[i])) * COST[layer][0] + abs(int(ys[b]) - int(ys[j])) * COST[layer][1]
                    steps.append(((layer, a, b), length + penalty[layer][a, b]))
            other = 1 - layer
            if not via[i, j] and not blocked[other][i, j] and self._apart(came, node):
                steps.append(((other, i, j), VIA_COST + penalty[2][i, j] + penalty[other][i, j]))
            for nxt, extra in steps:
                total = cost + extra
                if total < best.get(nxt, float("inf")):
                    best[nxt] = total
                    came[nxt] = node
                    heapq.heappush(heap, (total + bound(nxt[1], nxt[2]), total, nxt))
        return None

    def _apart(self, came, node):
        """True when the path that reaches NODE has made no via within VIA_REACH of it."""
        x, y = int(self.xs[node[1]]), int(self.ys[node[2]])
        current = node
        while current in came:
            previous = came[current]
            px, py = int(self.xs[previous[1]]), int(self.ys[previous[2]])
            if max(abs(px - x), abs(py - y)) >= VIA_REACH:
                return True
            if previous[0] != current[0]:
                return False
            current = previous
        return True

    # results

    def regions(self, layer):
        """Merged routes of every net on LAYER with the fixed shapes they meet, notches narrower than the spacing
        filled."""
        return {net: self._region(net, layer) for net in self.routes}

    def _region(self, net, layer):
        grow = SPACE[layer] // 2
        region = db.Region()
        for box in self.routes[net][0][layer] + self.fixed[layer].get(net, []):
            region.insert(box)
        region.merge()
        return (region.sized(grow).sized(-grow) | region).merged()

    def via_boxes(self):
        return [db.Box(x - VIA, y - VIA, x + VIA, y + VIA) for _, vias, _ in self.routes.values() for x, y in vias]
