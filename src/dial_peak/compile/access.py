"""Reaching a leaf cell's pin from the router's grid: a via stack on the pin's metal up to metal3 (met1 and
met2 pins) or metal4 (met3 pins), placed where every landing keeps the rule spacing from the placed cells'
other shapes, then a stub along a grid line to the nearest node(s)."""
from __future__ import annotations

import math
from collections import defaultdict

from ..config import DialPeakError
from .geometry import Rect, cell_geometry
from .place import Placed
from .route import PAD, PITCH, Grid, Shape, Terminal

import os
DEBUG = bool(os.environ.get("DP_ACCESS_DEBUG"))
BUCKET = 10.0
# Clearances the landings keep (um): met1/met2 0.14 rule + 0.005, met3 0.3 rule (0.4 near wide metal).
CLEAR = {"metal1": 0.145, "metal2": 0.145, "metal3": 0.4, "metal4": 0.4}


class Obstacles:
    """Every placed cell's metal, by layer, in lane coordinates, bucketed for quick lookups."""

    def __init__(self, leaves: list[Placed]):
        self.b: dict[str, dict] = {}
        for p in leaves:
            geo = cell_geometry(p.cell)
            for layer in ("metal1", "metal2", "metal3"):
                for r in geo.rects(layer):
                    self.add(layer, p.map(r))

    def add(self, layer: str, r: Rect) -> None:
        d = self.b.setdefault(layer, defaultdict(list))
        for bx in range(int(r.x1 // BUCKET), int(r.x2 // BUCKET) + 1):
            for by in range(int(r.y1 // BUCKET), int(r.y2 // BUCKET) + 1):
                d[(bx, by)].append(r)

    def near(self, layer: str, r: Rect) -> list[Rect]:
        d = self.b.get(layer, {})
        out = []
        for bx in range(int(r.x1 // BUCKET), int(r.x2 // BUCKET) + 1):
            for by in range(int(r.y1 // BUCKET), int(r.y2 // BUCKET) + 1):
                out += d.get((bx, by), [])
        return out

    def clear(self, layer: str, r: Rect, own: list[Rect] = ()) -> bool:
        """No shape of `layer` within the clearance of r, except shapes touching one of `own` (the pin)."""
        g = r.grown(CLEAR[layer])
        for o in self.near(layer, g):
            if o.overlaps(g) and not any(o.touches(w) for w in own):
                return False
        return True


def _box(x: float, y: float, w: float, h: float) -> Rect:
    return Rect(x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack(layer: str, x: float, y: float, along_x: bool) -> list[tuple[str, Rect]]:
    """The via stack from a pin on `layer` at (x, y) up to the routing layer above: (layer, rect) pieces.
    along_x: the pin runs in x (its metal extends the via's enclosure that way)."""
    if layer == "metal1":
        m1 = _box(x, y, 0.32, 0.26) if along_x else _box(x, y, 0.26, 0.32)
        return [("metal1", m1), ("via1", _box(x, y, 0.26, 0.26)), ("metal2", _box(x, y, 0.32, 0.4)),
                ("via2", _box(x, y, 0.28, 0.28)), ("metal3", _box(x, y, 0.4, 0.4))]
    if layer == "metal2":
        return [("via2", _box(x, y, 0.28, 0.28)), ("metal3", _box(x, y, 0.4, 0.4))]
    if layer == "metal3":
        return [("via3", _box(x, y, 0.32, 0.32)), ("metal4", _box(x, y, 0.4, 0.4))]
    raise DialPeakError(f"no via stack from {layer}")


ROUTE_LAYER = {"metal1": 0, "metal2": 0, "metal3": 1}


def candidates(grid: Grid, pin: Rect, layer: str, at: float = 0.5):
    """Access points on the pin, every 0.05 um along its long side at its middle across, each with the grid
    line nearest to it; points on a grid line first, then by distance to the pin's middle."""
    along_x = pin.w >= pin.h
    need = {"metal1": 0.19, "metal2": 0.2, "metal3": 0.22}[layer]
    lo, hi = (pin.x1, pin.x2) if along_x else (pin.y1, pin.y2)
    origin, n = (grid.x0, grid.nx) if along_x else (grid.y0, grid.ny)
    pts = []
    v = lo + need
    while v <= hi - need + 1e-9:
        f = (v - origin) / PITCH
        for k in {math.floor(f), math.ceil(f)}:
            if 0 <= k < n:
                off = abs(origin + k * PITCH - v)
                x, y = (v, pin.cy) if along_x else (pin.cx, v)
                pts.append((round(off, 3) > 0.001, round(off / 0.4), abs(v - (lo + (hi - lo) * at)), x, y, k))
        v += 0.05
    pts.sort()
    return along_x, [(x, y, k) for _, _, _, x, y, k in pts]


def _nodes(grid: Grid, along_x: bool, x: float, y: float, k: int, l: int) -> list[tuple[int, int, int]]:
    """The grid nodes bracketing the access point along the stub's line."""
    if along_x:      # stub along column k
        j = (y - grid.y0) / PITCH
        js = sorted({int(j // 1), int(-(-j // 1))})
        return [(l, k, jj) for jj in js if 0 <= jj < grid.ny]
    i = (x - grid.x0) / PITCH
    is_ = sorted({int(i // 1), int(-(-i // 1))})
    return [(l, ii, k) for ii in is_ if 0 <= ii < grid.nx]


def access(grid: Grid, obst: Obstacles, p: Placed, pin_name: str, net: str, count: int = 1) -> list[Terminal]:
    """`count` access points to instance p's pin, each a Terminal. A met1 pin with no room above it (a met2
    sheet over it) is drawn out past its end, beyond the cell's outline, and reached there."""
    geo = cell_geometry(p.cell)
    pins = geo.pin_shapes(pin_name)
    if not pins:
        raise DialPeakError(f"cell {p.cell} has no pin {pin_name}")
    nid = grid.net_id(net)
    what = f"{p.name}.{pin_name}"
    out: list[Terminal] = []
    for pp in pins:
        rect = p.map(pp.rect)
        for a in range(count - len(out)):
            t = _one(grid, obst, rect, pp.layer, net, nid, (a + 0.5) / count, what, [rect])
            if t:
                out.append(t)
        if len(out) >= count:
            return out
        if pp.layer == "metal1" and rect.w >= rect.h:
            for ext in (Rect(p.x - 1.6, rect.y1, rect.x1, rect.y2), Rect(rect.x2, rect.y1, p.x + p.w + 1.6, rect.y2)):
                if not obst.clear("metal1", ext, own=[rect]):
                    continue
                outside = Rect(ext.x1, ext.y1, p.x, ext.y2) if ext.x2 <= rect.x1 + 1e-9 else \
                    Rect(p.x + p.w, ext.y1, ext.x2, ext.y2)
                t = _one(grid, obst, outside, "metal1", net, nid, 0.5, what, [rect, ext])
                if t:
                    t.shapes.insert(0, Shape("metal1", ext, net))
                    obst.add("metal1", ext)
                    out.append(t)
                    if len(out) >= count:
                        return out
    raise DialPeakError(f"no room for a via stack on {what} (net {net}): {len(out)} of {count} found")


def _one(grid: Grid, obst: Obstacles, rect: Rect, layer: str, net: str, nid: int, at: float, what: str,
         own: list[Rect]) -> Terminal | None:
    along_x, pts = candidates(grid, rect, layer, at)
    l = ROUTE_LAYER[layer]
    rl = "metal3" if l == 0 else "metal4"
    hw = PAD / 2          # jog and stub as wide as the pads: no notch where they meet (met3.2 / met4.2)
    for x, y, k in pts:
        gx, gy = (grid.x(k), y) if along_x else (x, grid.y(k))
        nodes = [n for n in _nodes(grid, along_x, gx, gy, k, l) if grid.free_for(*n, nid)]
        if not nodes:
            continue
        pieces = stack(layer, x, y, along_x)
        nx_, ny_ = grid.x(nodes[0][1]), grid.y(nodes[0][2])
        mx, my = grid.x(nodes[-1][1]), grid.y(nodes[-1][2])
        # one rectangle over the access pad and the node(s): a jog and a stub drawn apart leave notches where a
        # route wire meets them (met3.2 / met4.2)
        xs = [x, nx_, mx]
        ys = [y, ny_, my]
        pieces.append((rl, Rect(min(xs) - hw, min(ys) - hw, max(xs) + hw, max(ys) + hw)))
        if not all(_piece_ok(grid, obst, pl, pr, layer, own, l, rl, nid) for pl, pr in pieces):
            if DEBUG:
                print("reject", what, round(x, 2), round(y, 2), k, nodes)
            continue
        shapes_out = [Shape(pl, pr, net) for pl, pr in pieces]
        for s in shapes_out:
            if s.layer in ("metal1", "metal2", "metal3"):
                obst.add(s.layer, s.rect)
            if s.layer == rl:
                grid.block(l, s.rect, net=net)
        for n in nodes:
            grid.owner[n] = nid
        return Terminal(net, nodes, shapes_out, what)
    return None


def _piece_ok(grid, obst, pl, pr, layer, own, l, rl, nid) -> bool:
    if pl.startswith("via"):
        return True
    if pl == layer:
        ok = obst.clear(pl, pr, own=own)
    else:
        ok = obst.clear(pl, pr) if pl in CLEAR else True
    if ok and pl == rl:
        # nodes whose pad would come within 0.3 um (met3/met4 spacing) of the stack or stub
        g = pr.grown(0.3 + 0.25 - 0.01)
        for i in grid.index_range(g.x1, g.x2, grid.x0, grid.nx):
            for j in grid.index_range(g.y1, g.y2, grid.y0, grid.ny):
                o = grid.owner[l, i, j]
                if o >= 0 and o != nid:
                    return False
    return ok
