"""The leaf cells' geometry, read from their committed Magic `.mag` files: outline (FIXED_BBOX), pins (port
labels) and every rectangle of the layers the compiler's straps and wells must keep clear of, flattened through
the generated device cells. Coordinates are microns, origin at the cell's lower-left corner."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

from ..config import CELLS_DIR, DialPeakError

# Magic's internal unit with `magscale 1 2` on sky130 (lambda 0.01 um).
UNIT_UM = 0.005

# A contact layer stands for metal on both of its sides: a via1 is met1 below and met2 above, and so on.
CONTACT_METALS = {
    "viali": ("locali", "metal1"), "via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
    "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5"),
}
# Wells and diffusion whose spacing across cell outlines the placement must respect.
WELL_LAYERS = ("dnwell", "nwell")


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d: float) -> "Rect":
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def overlaps(self, o: "Rect") -> bool:
        """Strict overlap (touching edges do not count)."""
        return self.x1 < o.x2 and o.x1 < self.x2 and self.y1 < o.y2 and o.y1 < self.y2

    def touches(self, o: "Rect") -> bool:
        return self.x1 <= o.x2 and o.x1 <= self.x2 and self.y1 <= o.y2 and o.y1 <= self.y2

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2


@dataclass
class Pin:
    name: str
    layer: str
    rect: Rect
    use: str = "signal"


@dataclass
class CellGeometry:
    name: str
    width: float
    height: float
    layers: dict[str, list[Rect]] = field(default_factory=dict)
    pins: list[Pin] = field(default_factory=list)
    labels: list[Pin] = field(default_factory=list)    # labels that are not ports (vdd_ring)

    def rects(self, layer: str) -> list[Rect]:
        return self.layers.get(layer, [])

    def pin_shapes(self, name: str) -> list[Pin]:
        return [p for p in self.pins + self.labels if p.name == name]

def _transform(t: tuple[int, ...], x: int, y: int) -> tuple[int, int]:
    a, b, c, d, e, f = t
    return a * x + b * y + c, d * x + e * y + f


def _read(path: Path) -> tuple[dict[str, list[tuple[int, int, int, int]]], list, list, tuple | None]:
    """Rectangles by layer (internal units, this cell only), labels with their port flags, subcell uses, bbox."""
    layers: dict[str, list] = {}
    labels, uses = [], []
    layer, bbox, use = None, None, None
    for line in path.read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "<<":
            layer = f[1]
        elif f[0] == "rect" and layer not in (None, "labels", "properties", "checkpaint"):
            layers.setdefault(layer, []).append(tuple(int(v) for v in f[1:5]))
        elif f[0] in ("rlabel", "flabel"):
            # rlabel layer x1 y1 x2 y2 pos text; flabel layer sticky? font... x1 y1 x2 y2 ... text
            if f[0] == "rlabel":
                labels.append([f[1], tuple(int(v) for v in f[2:6]), f[-1], None])
            else:
                nums = [v for v in f[2:] if v.lstrip("-").isdigit()]
                labels.append([f[1], tuple(int(v) for v in nums[:4]), f[-1], None])
        elif f[0] == "port" and labels:
            labels[-1][3] = f[-2] if len(f) >= 5 else "signal"   # port N nsew USE DIRECTION
        elif f[0] == "use":
            use = {"cell": f[1], "t": (1, 0, 0, 0, 1, 0)}
            uses.append(use)
        elif f[0] == "transform" and use is not None:
            use["t"] = tuple(int(v) for v in f[1:7])
        elif f[0] == "string" and f[1] == "FIXED_BBOX":
            bbox = tuple(int(v) for v in f[2:6])
    return layers, labels, uses, bbox


def _flatten(path: Path, t: tuple[int, ...], out: dict[str, list[Rect]]) -> None:
    layers, _, uses, _ = _read(path)
    for layer, rects in layers.items():
        names = CONTACT_METALS.get(layer, ()) + (layer,)
        for (x1, y1, x2, y2) in rects:
            ax, ay = _transform(t, x1, y1)
            bx, by = _transform(t, x2, y2)
            r = Rect(min(ax, bx) * UNIT_UM, min(ay, by) * UNIT_UM, max(ax, bx) * UNIT_UM, max(ay, by) * UNIT_UM)
            for n in names:
                out.setdefault(n, []).append(r)
    for u in uses:
        sub = path.parent / f"{u['cell']}.mag"
        if not sub.is_file():
            raise DialPeakError(f"{path.name} uses {u['cell']}, which is not beside it ({sub})")
        a, b, c, d, e, f = u["t"]
        A, B, C, D, E, F = t
        # compose: parent(t) after child(u)
        comp = (A * a + B * d, A * b + B * e, A * c + B * f + C, D * a + E * d, D * b + E * e, D * c + E * f + F)
        _flatten(sub, comp, out)


@cache
def cell_geometry(cell: str, cells_dir: Path = CELLS_DIR) -> CellGeometry:
    """The committed leaf cell's outline, pins and flattened rectangles."""
    path = cells_dir / cell / f"{cell}.mag"
    if not path.is_file():
        raise DialPeakError(f"leaf cell '{cell}' is not drawn ({path} is missing)")
    _, labels, _, bbox = _read(path)
    if bbox is None:
        raise DialPeakError(f"{path.name} has no FIXED_BBOX outline")
    geo = CellGeometry(cell, bbox[2] * UNIT_UM, bbox[3] * UNIT_UM)
    _flatten(path, (1, 0, 0, 0, 1, 0), geo.layers)
    for layer, (x1, y1, x2, y2), text, use in labels:
        pin = Pin(text, layer, Rect(x1 * UNIT_UM, y1 * UNIT_UM, x2 * UNIT_UM, y2 * UNIT_UM), use or "signal")
        (geo.pins if use else geo.labels).append(pin)
    return geo
