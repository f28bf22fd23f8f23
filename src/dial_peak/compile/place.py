"""Placement of the lane's leaf cells: a slicing floorplan (rows of cells, a column where two cells stack),
every origin on the cells' 0.46 um grid. The gap between two neighbours is the least the layout rules allow
across their outlines, computed from the layers each cell draws near its facing edges (deep n-well to deep
n-well 6.3 um, n-well to deep n-well 4.5 um, ...), so cells abut wherever their drawings allow it."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .geometry import CellGeometry, Rect, cell_geometry
from .structure import Lane

GRID = 0.46          # the leaf cells' outline grid (cells/common/layout.tcl, dp::GRID)

# Spacing across two cells' outlines, for shapes of possibly different nets (sky130 periphery rules, um).
# Wide-metal spacing (met1/met2 0.28, met3 0.4) is used because rails and sheets are wide.
CROSS_RULES = (
    ("dnwell", "dnwell", 6.3), ("dnwell", "nwell", 4.5), ("nwell", "nwell", 1.27),
    ("nwell", "ndiff", 0.34), ("nwell", "psubdiff", 0.13),
    ("ndiff", "ndiff", 0.27), ("pdiff", "pdiff", 0.27), ("ndiff", "pdiff", 0.27), ("psubdiff", "ndiff", 0.13),
    ("nsubdiff", "pdiff", 0.13), ("psubdiff", "psubdiff", 0.27), ("nsubdiff", "nsubdiff", 0.27),
    ("poly", "poly", 0.21), ("locali", "locali", 0.17),
    ("metal1", "metal1", 0.28), ("metal2", "metal2", 0.28), ("metal3", "metal3", 0.4),
)
INF = math.inf


def snap(v: float) -> float:
    """Up to the placement grid."""
    return math.ceil(v / GRID - 1e-9) * GRID


@dataclass
class Placed:
    name: str
    cell: str
    x: float
    y: float
    w: float
    h: float
    orient: str = "N"

    def map(self, r: Rect) -> Rect:
        """A rectangle of the cell (its own coordinates) in lane coordinates. MY: mirrored about the cell's
        vertical centre line, so its outline stays where it is."""
        if self.orient == "MY":
            return Rect(self.x + self.w - r.x2, self.y + r.y1, self.x + self.w - r.x1, self.y + r.y2)
        return r.moved(self.x, self.y)

    def as_row(self) -> dict:
        return {"instance": self.name, "cell": self.cell, "x": round(self.x, 3), "y": round(self.y, 3),
                "orientation": self.orient, "w": round(self.w, 3), "h": round(self.h, 3)}


@dataclass
class Block:
    """A placed group (leaf, row or column) with its outline and, per layer, the distance of its shapes to
    each of its four edges (left, bottom, right, top), for the rule gaps to its neighbours."""
    w: float
    h: float
    leaves: list[Placed] = field(default_factory=list)
    edge: dict[str, tuple[float, float, float, float]] = field(default_factory=dict)

    def moved(self, dx: float, dy: float) -> "Block":
        return Block(self.w, self.h, [Placed(p.name, p.cell, p.x + dx, p.y + dy, p.w, p.h, p.orient)
                                      for p in self.leaves], dict(self.edge))


def _edges(geo: CellGeometry) -> dict[str, tuple[float, float, float, float]]:
    out = {}
    for layer in {a for a, _, _ in CROSS_RULES} | {b for _, b, _ in CROSS_RULES}:
        rs = geo.rects(layer)
        if rs:
            out[layer] = (min(r.x1 for r in rs), min(r.y1 for r in rs),
                          geo.width - max(r.x2 for r in rs), geo.height - max(r.y2 for r in rs))
    return out


ORIENTATIONS = ("N", "MY")


def leaf(name: str, cell: str, orient: str = "N") -> Block:
    """One cell, as drawn (N) or mirrored left to right (MY)."""
    geo = cell_geometry(cell)
    edges = _edges(geo)
    if orient == "MY":
        edges = {k: (r, b, l, t) for k, (l, b, r, t) in edges.items()}
    return Block(geo.width, geo.height, [Placed(name, cell, 0.0, 0.0, geo.width, geo.height, orient)], edges)


def rule_gap(a: Block, b: Block, side_a: int, side_b: int) -> float:
    """Least gap between a's edge side_a and b's edge side_b (0 left, 1 bottom, 2 right, 3 top)."""
    need = 0.0
    for la, lb, s in CROSS_RULES:
        for x, y in ((la, lb), (lb, la)):
            if x in a.edge and y in b.edge:
                need = max(need, s - a.edge[x][side_a] - b.edge[y][side_b])
    return snap(need) if need > 0 else 0.0


def _combine(blocks: list[Block], horizontal: bool, gaps: list[float]) -> Block:
    out = Block(0.0, 0.0)
    pos = 0.0
    placed = []
    for i, b in enumerate(blocks):
        if i:
            pos += gaps[i - 1]
        placed.append((pos, b))
        pos += b.w if horizontal else b.h
    out.w = pos if horizontal else max(b.w for b in blocks)
    out.h = max(b.h for b in blocks) if horizontal else pos
    for p, b in placed:
        mb = b.moved(p, 0) if horizontal else b.moved(0, p)
        out.leaves += mb.leaves
        dx, dy = (p, 0) if horizontal else (0, p)
        for layer, (l, bo, r, t) in b.edge.items():
            new = (l + dx, bo + dy, out.w - (dx + b.w) + r, out.h - (dy + b.h) + t)
            old = out.edge.get(layer, (INF, INF, INF, INF))
            out.edge[layer] = tuple(min(o, n) for o, n in zip(old, new))
    return out


def row(*blocks: Block, min_gap: float = 0.0) -> Block:
    """Side by side, bottoms aligned, each gap the rules' least (at least min_gap)."""
    gaps = [max(min_gap, rule_gap(a, b, 2, 0)) for a, b in zip(blocks, blocks[1:])]
    return _combine(list(blocks), True, gaps)


def col(*blocks: Block, min_gap: float = 0.0) -> Block:
    """Stacked bottom to top, left edges aligned."""
    gaps = [max(min_gap, rule_gap(a, b, 3, 1)) for a, b in zip(blocks, blocks[1:])]
    return _combine(list(blocks), False, gaps)


def gain_stage(k: int, back: bool = False) -> Block:
    """One gain stage, left to right: tail source, input pair, load, and the keep-alive sinks under the triode
    resistors. back: the stage drawn for a chain that runs right to left, every cell mirrored and the order
    reversed (resistors, load, pair, tail), so its outputs face the left."""
    g = f"x{k}"
    o = "MY" if back else "N"
    parts = [leaf(f"{g}_xtail", "tail_src", o), leaf(f"{g}_xpair", "in_pair", o), leaf(f"{g}_xload", "ai_load", o),
             col(leaf(f"{g}_xka", "keepalive", o), leaf(f"{g}_xres", "triode_res", o))]
    return row(*(reversed(parts) if back else parts))


@dataclass
class Floorplan:
    rows: list[Block]           # bottom to top, each in lane coordinates
    row_y: list[float]          # each row's bottom
    leaves: list[Placed]
    width: float
    height: float


def lane_rows(lane: Lane) -> list[Block]:
    """The lane's rows, bottom to top: bias; peaking and offset DACs; stages 1-2 running left to right; stages 4-3
    running right to left (the chain turns back: each of them mirrored, gain_stage(back=True), so that the last
    stage's outputs face the pre-driver at the left end of the row above); the pre-driver beside the modulation DAC
    with the output stage on it (their `s` joined by one
    sheet, the outputs leaving at the top edge). The output stage is mirrored: its inn gate then faces the
    pre-driver's outn and its inp the pre-driver's outp, so bp and bn come out nearly equal in length."""
    n = lane.stages
    half = (n + 1) // 2
    stages = [gain_stage(k, back=k > half) for k in range(1, n + 1)]
    return [
        row(leaf("xbias", "bias_mirror")),
        row(leaf("xpk", "peak_dac"), leaf("xos", "offset_dac")),
        row(*stages[:half]),
        row(*reversed(stages[half:])),
        row(leaf("xpre", "pre_driver"), col(leaf("xmod", "mod_dac"), leaf("xout", "out_stage", "MY"))),
    ]


def floorplan(lane: Lane, channel: list[float], margin_x: float, margin_y: float) -> Floorplan:
    """Stack the rows with channel[i] below row i (and channel[-1] above the last), the rule gap at least;
    margin_x on each side for the supply trunks. Origins in lane coordinates (0, 0 at the lower left)."""
    rows = lane_rows(lane)
    y = margin_y
    placed_rows, row_y = [], []
    prev = None
    for i, r in enumerate(rows):
        gap = channel[i]
        if prev is not None:
            gap = max(gap, rule_gap(prev, r, 3, 1))
        y = snap(y + gap)
        placed_rows.append(r.moved(margin_x, y))
        row_y.append(y)
        y += r.h
        prev = r
    height = snap(y + channel[len(rows)] + margin_y)
    width = snap(max(r.w for r in rows) + 2 * margin_x)
    leaves = [p for r in placed_rows for p in r.leaves]
    return Floorplan(placed_rows, row_y, leaves, width, height)
