"""The signal straps: a grid router on metal3 and metal4 over the placed cells.

Wires are 0.3 um wide on a 0.8 um pitch (met3/met4 width and spacing are 0.3 um; a 0.5 um via pad on one track
still clears a wire on the next by 0.4 um, the wide-metal spacing). metal3 prefers vertical runs, metal4
horizontal; via3 joins them. The leaf cells' own metal3 and every strap already drawn are obstacles. A pin is
reached by a via stack on the pin's own metal (via1 for a met1 pin, via2 for met2, via3 for met3) at a point
the stack's landings clear the cell's other shapes, and a short stub along the grid line to a node."""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from ..config import DialPeakError
from .geometry import Rect

PITCH = 0.8
WIRE = 0.3
PAD = 0.4            # via pads on met3 / met4
BIG_PAD = 0.5        # a pad standing alone on its layer (met3.6 / met4.4a: 0.24 um2)
LAYERS = ("metal3", "metal4")
PREFERRED = ("v", "h")
SPACE = 0.4          # clearance kept from obstacles (wide-metal spacing)
COST_STEP, COST_WRONG_WAY, COST_VIA = 1.0, 3.0, 4.0


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str


@dataclass
class Grid:
    x0: float
    y0: float
    nx: int
    ny: int
    owner: np.ndarray = field(init=False)       # [layer, i, j]: -1 free, -2 obstacle, >= 0 net index
    nets: list[str] = field(default_factory=list)

    def __post_init__(self):
        self.owner = np.full((2, self.nx, self.ny), -1, dtype=np.int32)

    def x(self, i: int) -> float:
        return self.x0 + i * PITCH

    def y(self, j: int) -> float:
        return self.y0 + j * PITCH

    def net_id(self, net: str) -> int:
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def index_range(self, lo: float, hi: float, origin: float, n: int) -> range:
        a = max(0, math.ceil((lo - origin) / PITCH - 1e-9))
        b = min(n - 1, math.floor((hi - origin) / PITCH + 1e-9))
        return range(a, b + 1)

    def block(self, layer: int, r: Rect, clearance: float = SPACE, net: str | None = None) -> None:
        """Mark the nodes whose wire or pad would come within `clearance` of r (on `layer`)."""
        g = r.grown(clearance + BIG_PAD / 2 - 0.01)
        val = -2 if net is None else self.net_id(net)
        for i in self.index_range(g.x1, g.x2, self.x0, self.nx):
            for j in self.index_range(g.y1, g.y2, self.y0, self.ny):
                cur = self.owner[layer, i, j]
                if net is None or cur == -1:
                    self.owner[layer, i, j] = val
                elif cur != val:
                    self.owner[layer, i, j] = -2

    def free_for(self, layer: int, i: int, j: int, nid: int) -> bool:
        o = self.owner[layer, i, j]
        return o == -1 or o == nid


@dataclass
class Terminal:
    """Where a route may end: grid nodes (layer, i, j) that touch one access point of a pin."""
    net: str
    nodes: list[tuple[int, int, int]]
    shapes: list[Shape]                      # the access stack and stub
    what: str                                # instance.pin, for messages


@dataclass
class Route:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    boundary: tuple | None = None

    def length(self) -> float:
        """Wire length on the grid (um), vias not counted."""
        return sum(PITCH for a, b in self.edges if a[0] == b[0])

    def layers(self) -> set[str]:
        return {LAYERS[a[0]] for a, b in self.edges if a[0] == b[0]}


def route_net(grid: Grid, net: str, terminals: list[Terminal], extra_targets: list[tuple] | None = None) -> Route:
    """Join every terminal of the net (and, if given, reach one node of extra_targets: a boundary pin)."""
    nid = grid.net_id(net)
    r = Route(net)
    groups = [t.nodes for t in terminals]
    if extra_targets:
        groups.append(extra_targets)
    if len(groups) == 1 and extra_targets:
        raise DialPeakError(f"router: net {net} has no pin to route from")
    if not groups:
        return r
    for t in terminals:
        for n in t.nodes:
            grid.owner[n] = nid
    tree = set(groups[0])
    r.nodes |= tree
    pending = groups[1:]
    while pending:
        # nearest pending terminal first
        def dist(g):
            return min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in g[:4] for b in list(tree)[:50])
        pending.sort(key=dist)
        target = pending.pop(0)
        if set(target) & tree:
            continue
        path = _astar(grid, nid, tree, set(target))
        if path is None:
            raise DialPeakError(f"router: no path for net {net} (to {'the boundary' if target is extra_targets else 'a pin'})")
        for a, b in zip(path, path[1:]):
            r.edges.add((a, b) if a < b else (b, a))
        for n in path:
            grid.owner[n] = nid
        if target is extra_targets:
            r.boundary = path[-1]          # the boundary node reached: the pin goes there
            tree |= set(path)
            r.nodes |= set(path)
        else:
            tree |= set(path) | set(target)
            r.nodes |= set(path) | set(target)
    return r


def _astar(grid: Grid, nid: int, sources: set, targets: set):
    tl = [t for t in targets]
    ti = np.array([t[1] for t in tl]); tj = np.array([t[2] for t in tl])
    i1, i2, j1, j2 = ti.min(), ti.max(), tj.min(), tj.max()

    def h(n):
        di = 0 if i1 <= n[1] <= i2 else min(abs(n[1] - i1), abs(n[1] - i2))
        dj = 0 if j1 <= n[2] <= j2 else min(abs(n[2] - j1), abs(n[2] - j2))
        return (di + dj) * COST_STEP

    best = {}
    prev = {}
    heap = []
    for s in sources:
        best[s] = 0.0
        heapq.heappush(heap, (h(s), 0.0, s))
    nx, ny = grid.nx, grid.ny
    owner = grid.owner
    while heap:
        f, g, n = heapq.heappop(heap)
        if g > best.get(n, math.inf):
            continue
        if n in targets:
            path = [n]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        l, i, j = n
        for m, kind in ((( l, i + 1, j), "h"), ((l, i - 1, j), "h"), ((l, i, j + 1), "v"), ((l, i, j - 1), "v"),
                        ((1 - l, i, j), "via")):
            ml, mi, mj = m
            if not (0 <= mi < nx and 0 <= mj < ny):
                continue
            o = owner[ml, mi, mj]
            if o != -1 and o != nid:
                continue
            if kind == "via":
                c = COST_VIA
            else:
                c = COST_STEP if kind == PREFERRED[l] else COST_WRONG_WAY
            ng = g + c
            if ng < best.get(m, math.inf):
                best[m] = ng
                prev[m] = n
                heapq.heappush(heap, (ng + h(m), ng, m))
    return None


def route_shapes(grid: Grid, r: Route, stubs: set = frozenset()) -> list[Shape]:
    """Wires, via3 and pads of a finished route (stubs: nodes a terminal's stub already reaches)."""
    out = []
    hw = WIRE / 2
    deg = {}
    for a, b in r.edges:
        if a[0] != b[0]:
            x, y = grid.x(a[1]), grid.y(a[2])
            out.append(Shape("via3", Rect(x - 0.16, y - 0.16, x + 0.16, y + 0.16), r.net))
            for l in (0, 1):
                out.append(Shape(LAYERS[l], Rect(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2), r.net))
                deg.setdefault((l, a[1], a[2]), 1 if (l, a[1], a[2]) in stubs else 0)
            continue
        xa, ya, xb, yb = grid.x(a[1]), grid.y(a[2]), grid.x(b[1]), grid.y(b[2])
        out.append(Shape(LAYERS[a[0]], Rect(min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw),
                         r.net))
        deg[a] = deg.get(a, 0) + 1
        deg[b] = deg.get(b, 0) + 1
    # A via pad with no wire on its layer stands alone: grow it to the minimum area.
    for (l, i, j), d in deg.items():
        if d == 0:
            x, y = grid.x(i), grid.y(j)
            out.append(Shape(LAYERS[l], Rect(x - BIG_PAD / 2, y - BIG_PAD / 2, x + BIG_PAD / 2, y + BIG_PAD / 2), r.net))
    return out
