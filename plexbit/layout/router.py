"""A small grid maze router for the inside of a slice (Metal1, Metal2, Metal3).

Nodes sit on the device grid (columns STEP_W apart on site centres, rows
TRACK apart from the cell origin), so a 0.21 um wire on one node and a wire of
another net on the next node keep the kit's Metal spacing (0.18 / 0.21 um)
without any further check. Two things do need one:
  * a via pad reaches 0.145 um from its node, so a via blocks the four
    neighbouring nodes of its layers for other nets;
  * fixed shapes (devices, rails, the VDDH strap) are off-grid: a node or a
    segment is blocked for every other net when its wire, grown by the
    spacing rule (the wide-metal one near wide shapes), touches them.
Nets are routed one at a time (A* from the growing tree to the nearest
unconnected pin); a net that fails moves to the front and the whole cell is
routed again, a fixed number of times at most.
"""
from __future__ import annotations

import heapq
import random
import itertools
from dataclasses import dataclass, field

from plexbit import tech
from plexbit.layout.devices import COL, ROW, X0
from plexbit.layout.geom import Canvas, Rect

LAYERS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")
WIRE = 0.21          # >= M1.a 0.16, M2.a 0.20, and >= Via1 0.19 + 2 x 0.01 enclosure
HALF = WIRE / 2
VIA = tech.RULES["V1.a"]
PAD_HALF = VIA / 2 + 0.05   # via plus its 0.05 end-cap enclosure (V1.c1 / Vn_c1)
# (space, space to wide metal, width that makes a shape wide)
SPACING = {"Metal1": (0.18, 0.22, 0.30), "Metal2": (0.21, 0.24, 0.39), "Metal3": (0.21, 0.24, 0.39)}
# step costs: (along x, along y); a via costs VIA_COST
STEP_COST = {"Metal1": (3, 3), "Metal2": (4, 1), "Metal3": (1, 4)}
VIA_COST = 4
# a via's end-cap enclosure points one way per layer (along Metal1 straps, Metal2
# columns, Metal3 rows): it blocks the two neighbours that way for other nets
PAD_DIR = {0: ((0, 1), (0, -1)), 1: ((0, 1), (0, -1)), 2: ((1, 0), (-1, 0))}
MAX_PASSES = 40
SEED = 1
STACK_PAD_LEN = 0.70  # Metal2 of a stacked via alone: 0.21 x 0.70 um >= M2.d 0.144 um2
MAX_RESERVED = 8     # pins with at most this many nodes get their access kept free


class RouteError(RuntimeError):
    pass


def _x(i: int) -> float:
    return X0 + i * COL


def _y(j: int) -> float:
    return j * ROW


def _touch(ax0, ay0, ax1, ay1, r: Rect, grow: float) -> bool:
    return ax0 < r.x1 + grow - 1e-6 and ax1 > r.x0 - grow + 1e-6 and ay0 < r.y1 + grow - 1e-6 and ay1 > r.y0 - grow + 1e-6


def _grow(r: Rect, layer: str) -> float:
    space, wide_space, wide = SPACING[layer]
    return wide_space if min(r.x1 - r.x0, r.y1 - r.y0) > wide else space


@dataclass
class Grid:
    cols: int
    rows: int
    fixed: list[Rect]
    keepout: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)

    def __post_init__(self):
        self.by_layer = {L: [r for r in self.fixed if r.layer == L] for L in LAYERS}
        self._node_cache: dict = {}
        # touching shapes of one net form one polygon: give each such group an id
        self.group: dict[int, int] = {}
        for rs in self.by_layer.values():
            parent = list(range(len(rs)))

            def find(a):
                while parent[a] != a:
                    parent[a] = parent[parent[a]]
                    a = parent[a]
                return a
            for a in range(len(rs)):
                for b in range(a + 1, len(rs)):
                    if rs[a].net == rs[b].net and _touch(rs[a].x0, rs[a].y0, rs[a].x1, rs[a].y1, rs[b], 0.001):
                        parent[find(a)] = find(b)
            for a, r in enumerate(rs):
                self.group[id(r)] = id(rs[find(a)])

    def _blockers(self, L: str, box: tuple[float, float, float, float]) -> set:
        """Nets a wire in box would clash with. A shape of the wire's own net clashes
        too when it is near but not touched: that gap would be a notch (M1.b / M2.b)."""
        x0, y0, x1, y1 = box
        touched, near = set(), {}
        for r in self.by_layer[L]:
            if _touch(x0, y0, x1, y1, r, _grow(r, L)):
                if _touch(x0, y0, x1, y1, r, 0.0):
                    touched.add(self.group[id(r)])
                else:
                    near[self.group[id(r)]] = r.net
        nets = {r.net for r in self.by_layer[L] if self.group[id(r)] in touched}
        nets |= {f"#near:{n}" for g, n in near.items() if g not in touched}
        for k in self.keepout.get(L, []):
            if x0 < k[2] and x1 > k[0] and y0 < k[3] and y1 > k[1]:
                nets.add("#keepout")
        return nets

    def node_blockers(self, L: int, i: int, j: int, half: float) -> set:
        key = (L, i, j, half)
        if key not in self._node_cache:
            x, y = _x(i), _y(j)
            self._node_cache[key] = self._blockers(LAYERS[L], (x - half, y - half, x + half, y + half))
        return self._node_cache[key]

    def seg_blockers(self, L: int, a: tuple[int, int], b: tuple[int, int]) -> set:
        key = (L, a, b)
        if key not in self._node_cache:
            xa, ya, xb, yb = _x(a[0]), _y(a[1]), _x(b[0]), _y(b[1])
            box = (min(xa, xb) - HALF, min(ya, yb) - HALF, max(xa, xb) + HALF, max(ya, yb) + HALF)
            self._node_cache[key] = self._blockers(LAYERS[L], box)
        return self._node_cache[key]

    def pin_nodes(self, r: Rect) -> list[tuple[int, int, int]]:
        """Grid nodes whose wire lands on pin shape r."""
        L = LAYERS.index(r.layer)
        out = []
        for i in range(self.cols):
            if not (r.x0 - 1e-6 <= _x(i) <= r.x1 + 1e-6):
                continue
            for j in range(self.rows + 1):
                if r.y0 - 1e-6 <= _y(j) <= r.y1 + 1e-6:
                    out.append((L, i, j))
        return out


@dataclass
class Net:
    name: str
    pins: list[list[Rect]]   # one list of shapes per device terminal (any shape of it will do)


class Router:
    def __init__(self, grid: Grid, nets: list[Net]):
        self.g = grid
        self.nets = nets

    # --- occupancy of routed wires ------------------------------------------
    def _reset(self):
        self.occ: dict[tuple[int, int, int], str] = {}
        self.vias: dict[tuple[int, int, int], str] = {}   # (lower layer, i, j)
        self.near_via: dict[tuple[int, int, int], set] = {}
        self.stacks: dict[tuple[int, int], str] = {}
        self.paths: dict[str, list[list[tuple[int, int, int]]]] = {}
        # pin access: a pin's own nodes and the node above each stay free for its net
        self.reserved: dict[tuple[int, int, int], str] = {}
        for net in self.nets:
            for pin in net.pins:
                for r in pin:
                    nodes = self.g.pin_nodes(r)
                    if len(nodes) > MAX_RESERVED:   # rails and straps have access everywhere
                        continue
                    for L, i, j in nodes:
                        self.reserved.setdefault((L, i, j), net.name)
                        for LL in (L, L + 1)[: len(LAYERS) - L]:
                            self.reserved.setdefault((LL, i, j), net.name)
                            for di, dj in PAD_DIR[LL]:   # room for the access via's end caps
                                self.reserved.setdefault((LL, i + di, j + dj), net.name)

    def _free(self, net: str, n: tuple[int, int, int], half: float = HALF) -> bool:
        L, i, j = n
        if not (0 <= i < self.g.cols and 0 <= j <= self.g.rows):
            return False
        o = self.occ.get(n) or self.reserved.get(n)
        if o is not None and o != net:
            return False
        nv = self.near_via.get(n)
        if nv and (nv - {net}):
            return False
        return not (self.g.node_blockers(L, i, j, half) - {net})

    def _seg_free(self, net: str, L: int, a, b) -> bool:
        return not (self.g.seg_blockers(L, a, b) - {net})

    def _via_ok(self, net: str, L: int, i: int, j: int) -> bool:
        for LL in (L, L + 1):
            if not self._free(net, (LL, i, j), PAD_HALF):
                return False
            for di, dj in PAD_DIR[LL]:
                o = self.occ.get((LL, i + di, j + dj))
                if o is not None and o != net:
                    return False
        return True

    def _neighbours(self, net: str, n, parent=None):
        L, i, j = n
        cx, cy = STEP_COST[LAYERS[L]]
        for di, dj, c in ((1, 0, cx), (-1, 0, cx), (0, 1, cy), (0, -1, cy)):
            m = (L, i + di, j + dj)
            if self._free(net, m):
                a, b = sorted([(i, j), (i + di, j + dj)])
                if self._seg_free(net, L, a, b):
                    yield m, c
        # a stacked via gets a 0.70 um Metal2 landing (M2.d): two of other nets
        # must not stand two rows apart
        stacking = parent is not None and parent[1:] == n[1:]
        if stacking and any(self.stacks.get((i, j + d), net) != net for d in (2, -2)):
            return
        for LL in (L - 1, L + 1):
            if 0 <= LL < len(LAYERS):
                if L == 1 and self.vias.get((0 if LL > L else 1, i, j)) == net and \
                        any(self.stacks.get((i, j + d), net) != net for d in (2, -2)):
                    continue
                lo = min(L, LL)
                m = (LL, i, j)
                if self._free(net, m) and (self.vias.get((lo, i, j)) == net or self._via_ok(net, lo, i, j)):
                    yield m, VIA_COST

    def _search(self, net: str, sources: set, targets: set):
        tx = [(n[1], n[2]) for n in targets]

        def h(n):
            return min(abs(n[1] - a) + abs(n[2] - b) for a, b in tx)

        seen = {}
        heap = []
        tie = itertools.count()
        for s in sources:
            if self._free(net, s):
                seen[s] = (0, None)
                heapq.heappush(heap, (h(s), next(tie), 0, s))
        while heap:
            _, _, cost, n = heapq.heappop(heap)
            if n in targets:
                path = [n]
                while seen[path[-1]][1] is not None:
                    path.append(seen[path[-1]][1])
                return path[::-1]
            if seen[n][0] < cost:
                continue
            for m, c in self._neighbours(net, n, seen[n][1]):
                nc = cost + c
                if m not in seen or seen[m][0] > nc:
                    seen[m] = (nc, n)
                    heapq.heappush(heap, (nc + h(m), next(tie), nc, m))
        return None

    def _commit(self, net: str, path):
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                lo = min(a[0], b[0])
                self.vias[(lo, a[1], a[2])] = net
                for LL in (lo, lo + 1):
                    for di, dj in PAD_DIR[LL]:
                        self.near_via.setdefault((LL, a[1] + di, a[2] + dj), set()).add(net)
        for n in path:
            self.occ[n] = net
        for (lo, i, j), v in self.vias.items():
            if lo == 0 and v == net and self.vias.get((1, i, j)) == net:
                self.stacks[(i, j)] = net
        self.paths.setdefault(net, []).append(path)

    def _route_net(self, net: Net) -> bool:
        groups = [set(itertools.chain.from_iterable(self.g.pin_nodes(r) for r in pin)) for pin in net.pins]
        groups = [g for g in groups if g]
        if len(groups) != len(net.pins):
            raise RouteError(f"{net.name}: a pin has no grid node")
        tree = set(groups[0])
        todo = groups[1:]
        while todo:
            targets = set().union(*todo)
            path = self._search(net.name, tree, targets)
            if path is None:
                return False
            self._commit(net.name, path)
            tree |= set(path)
            end = path[-1]
            for g in [g for g in todo if end in g]:
                todo.remove(g)
                tree |= g
        return True

    def route(self) -> dict[str, list]:
        order = list(self.nets)
        rng = random.Random(SEED)
        for attempt in range(MAX_PASSES):
            self._reset()
            failed = None
            for net in order:
                if not self._route_net(net):
                    failed = net
                    break
            if failed is None:
                return self.paths
            order.remove(failed)
            if attempt % 3 == 2:   # every third pass also reshuffle the others (fixed seed)
                rng.shuffle(order)
            order.insert(0, failed)
        raise RouteError(f"could not route net {failed.name} in {MAX_PASSES} passes")

    # --- geometry -------------------------------------------------------------
    def draw(self, cv: Canvas) -> None:
        for net, paths in self.paths.items():
            nodes = set(itertools.chain.from_iterable(paths))
            for L, i, j in nodes:
                cv.centred(LAYERS[L], _x(i), _y(j), WIRE, WIRE, net)
        # one wire between every two neighbouring nodes of one net whose segment is free:
        # that is every step of every path (a step is taken only over a free segment),
        # and it also closes the gaps between wires of one net (a 0.21 um slot there
        # would be a notch). Each such pair is drawn here once.
        for (L, i, j), net in self.occ.items():
            for di, dj in ((1, 0), (0, 1)):
                if self.occ.get((L, i + di, j + dj)) == net and self._seg_free(net, L, (i, j), (i + di, j + dj)):
                    cv.rect(LAYERS[L], _x(i) - HALF, _y(j) - HALF, _x(i + di) + HALF, _y(j + dj) + HALF, net)
        # a via pad on each layer node a via lands on; in a stack Via1 and Via2 share
        # their Metal2 node, and its pad is one pad
        pads: dict[tuple[int, int, int], str] = {}
        for (lo, i, j), net in self.vias.items():
            cv.centred(VIAS[lo], _x(i), _y(j), VIA, VIA)
            for L in (lo, lo + 1):
                pads[(L, i, j)] = net
        for (L, i, j), net in pads.items():
            x, y = _x(i), _y(j)
            lone = not any(self.occ.get((L, i + di, j + dj)) == net for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)))
            if L == 1 and lone:
                cv.centred(LAYERS[L], x, y, WIRE, STACK_PAD_LEN, net)
            elif PAD_DIR[L][0] == (0, 1):
                cv.centred(LAYERS[L], x, y, WIRE, 2 * PAD_HALF, net)
            else:
                cv.centred(LAYERS[L], x, y, 2 * PAD_HALF, WIRE, net)
