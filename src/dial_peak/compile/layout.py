"""The whole lane's layout from one placement: supply buses and trunks, the output and `s` sheets, every pin
reached by a via stack and joined by the grid router, the lane's pins on metal. The result is a list of shapes
(layer, rectangle, net), the labels, and the placement; magic_tcl.py writes them as a Magic script.

Supplies. Each row of cells has a vss bus (met1) along its bottom edge and a vdd bus along its top; a cell's
rail meets its bus by abutment or by a met1 strap (an n-well ring by a strap from its top side). The vss buses
run left into the vss trunk (met4, left edge), the vdd buses right into the vdd trunk (right edge), each end
through via1/via2/via3 arrays. Widths follow the current each piece carries (CURRENT_DENSITY, from the kit's
technology LEF) with the current the build measures."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..config import DialPeakError
from . import place
from .access import Obstacles, access
from .geometry import Rect, cell_geometry
from .route import PITCH, Grid, Route, Shape, Terminal, route_net, route_shapes
from .structure import Lane

# Average DC current per um of width (mA/um) and per via (mA), Tj = 90 C: the kit's technology LEF
# ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE).
CURRENT_DENSITY = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8, "metal4": 6.8, "metal5": 10.17}
VIA_CURRENT = {"via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
# Straps are sized to 70 % of those figures: margin for Imod's spread over dies and codes above the measured
# code-15 current, and for the LEF's figures being averages at Tj = 90 C.
DESIGN_FRACTION = 0.7

MARGIN_X = 6.44          # left / right margin holding the supply trunks
MARGIN_Y = 2.3           # top / bottom margin (boundary pins)
MIN_BUS = 0.8            # narrowest supply bus (um)
BUS_SPACE = 0.6          # between a row's vdd bus and the next row's vss bus
# Access points per pin for the pins that carry a stage's DC current (one via2 carries 0.48 mA).
ACCESS_COUNT = {("in_pair", "tail"): 3, ("tail_src", "tail"): 3, ("in_pair", "outp"): 2, ("in_pair", "outn"): 2,
                ("ai_load", "outp"): 2, ("ai_load", "outn"): 2}
WIDE_NETS = ("s", "outp", "outn")       # drawn as sheets: the modulation current flows in them


@dataclass
class LaneLayout:
    lane: Lane
    fp: place.Floorplan
    shapes: list[Shape] = field(default_factory=list)
    labels: list[tuple[str, str, Rect, str]] = field(default_factory=list)   # name, layer, rect, use
    routes: dict[str, Route] = field(default_factory=dict)
    terminals: dict[str, list[Terminal]] = field(default_factory=dict)
    straps: list[dict] = field(default_factory=list)     # supply pieces: what, layer, width, current, density
    grid: Grid | None = None

    @property
    def width(self) -> float:
        return self.fp.width

    @property
    def height(self) -> float:
        return self.fp.height

    def add(self, layer: str, r: Rect, net: str) -> None:
        self.shapes.append(Shape(layer, r, net))


def _ring_top(geo, label_rect: Rect) -> Rect:
    """The top side of the met1 ring a non-port label (vdd_ring) sits on."""
    m1 = geo.rects("metal1")
    comp = [r for r in m1 if r.touches(label_rect)]
    seen = set(comp)
    frontier = list(comp)
    while frontier:
        cur = frontier.pop()
        for r in m1:
            if r not in seen and r.touches(cur):
                seen.add(r)
                frontier.append(r)
    if not seen:
        raise DialPeakError(f"{geo.name}: label on no metal1")
    return max(seen, key=lambda r: (r.y2, r.w))


VIA_RULES = {"via1": (0.26, 0.06), "via2": (0.28, 0.12), "via3": (0.32, 0.08)}    # drawn size, spacing (um)


def _via_counts(via: str, r: Rect) -> tuple[int, int]:
    size, space = VIA_RULES[via]
    pitch, enc = size + space + 0.02, 0.06
    return max(1, int((r.w - 2 * enc - size) / pitch) + 1), max(1, int((r.h - 2 * enc - size) / pitch) + 1)


def _via_array(lay: LaneLayout, via: str, r: Rect, net: str) -> int:
    """Fill r with `via` contacts at the rules' pitch; returns how many."""
    size, space = VIA_RULES[via]
    pitch = size + space + 0.02
    nx, ny = _via_counts(via, r)
    x0 = r.cx - (nx - 1) * pitch / 2
    y0 = r.cy - (ny - 1) * pitch / 2
    for a in range(nx):
        for b in range(ny):
            x, y = x0 + a * pitch, y0 + b * pitch
            lay.add(via, Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2), net)
    return nx * ny


def _stack_down(lay: LaneLayout, r: Rect, top: str, net: str) -> dict:
    """Via arrays joining metal1 up to `top` over rectangle r (metal pads on every layer between)."""
    counts = {}
    order = ["metal1", "metal2", "metal3", "metal4"]
    for lo, hi, via in (("metal1", "metal2", "via1"), ("metal2", "metal3", "via2"), ("metal3", "metal4", "via3")):
        if order.index(hi) > order.index(top):
            break
        lay.add(lo, r, net)
        lay.add(hi, r, net)
        counts[via] = _via_array(lay, via, r, net)
    return counts


def width_for(current_ma: float, layer: str, minimum: float) -> float:
    """Strap width for a current at DESIGN_FRACTION of the layer's density, rounded up to 0.1 um."""
    return max(minimum, math.ceil(current_ma / (DESIGN_FRACTION * CURRENT_DENSITY[layer]) * 10 - 1e-9) / 10)


def supplies(lay: LaneLayout, obst: Obstacles, currents: dict[str, dict[str, float]]) -> None:
    """Row buses, cell straps, trunks. currents: instance -> {vdd: mA, vss: mA} (magnitudes)."""
    fp = lay.fp
    row_i = _row_currents(fp.rows, currents)
    total = {net: sum(v) for net, v in row_i.items()}
    tw = {net: width_for(total[net], "metal4", 2.0) for net in ("vdd", "vss")}
    x_vss = (MARGIN_X - tw["vss"]) / 2
    x_vdd = fp.width - (MARGIN_X + tw["vdd"]) / 2
    trunk = {"vss": Rect(x_vss, 0, x_vss + tw["vss"], fp.height),
             "vdd": Rect(x_vdd, 0, x_vdd + tw["vdd"], fp.height)}
    for net, t in trunk.items():
        lay.add("metal4", t, net)
        lay.labels.append((net, "metal4", t, "power" if net == "vdd" else "ground"))
        lay.straps.append({"what": f"{net} trunk", "layer": "metal4", "width": round(t.w, 2),
                           "current_ma": round(total[net], 3),
                           "density": round(total[net] / t.w, 3), "limit": CURRENT_DENSITY["metal4"]})
    for k, r in enumerate(fp.rows):
        y0 = fp.row_y[k]
        x1 = min(p.x for p in r.leaves)
        x2 = max(p.x + p.w for p in r.leaves)
        top = y0 + r.h
        wv = width_for(row_i["vss"][k], "metal1", MIN_BUS)
        wd = width_for(row_i["vdd"][k], "metal1", MIN_BUS)
        vss_bus = Rect(trunk["vss"].x1, y0 - wv, x2, y0)
        vdd_bus = Rect(x1, top, trunk["vdd"].x2, top + wd)
        for net, bus, t in (("vss", vss_bus, trunk["vss"]), ("vdd", vdd_bus, trunk["vdd"])):
            lay.add("metal1", bus, net)
            i = row_i[net][k]
            end = _bus_end(t, bus, i, fp.width)
            counts = _stack_down(lay, end, "metal4", net)
            lay.straps.append({"what": f"row {k} {net} bus", "layer": "metal1", "width": round(bus.h, 2),
                               "current_ma": round(i, 3), "density": round(i / bus.h, 3),
                               "limit": CURRENT_DENSITY["metal1"],
                               "vias": counts})
        for p in r.leaves:
            _cell_straps(lay, obst, p, lay.lane.instance(p.name).nets, y0, top, currents.get(p.name, {}))


def _bus_end(t: Rect, bus: Rect, current: float, width: float) -> Rect:
    """Where a bus meets its trunk: the trunk's span, drawn out along the bus (into the margin, short of the
    cells) until every via array of the stack carries at most DESIGN_FRACTION of its per-via rating."""
    left = t.x1 < width / 2
    for extra in [0.1 * k for k in range(0, int((MARGIN_X - t.w) / 0.1))]:
        r = Rect(t.x1, bus.y1, t.x2 + extra, bus.y2) if left else Rect(t.x1 - extra, bus.y1, t.x2, bus.y2)
        if all(math.prod(_via_counts(v, r)) * DESIGN_FRACTION * VIA_CURRENT[v] >= current
               for v in ("via1", "via2", "via3")):
            return r
    raise DialPeakError(f"a {current:.2f} mA bus end needs more vias than the margin holds")


def _cell_straps(lay: LaneLayout, obst: Obstacles, p: place.Placed, nets: dict, y_bot: float, y_top: float,
                 cur: dict) -> None:
    """Join each of the cell's supply pins to its row bus."""
    geo = cell_geometry(p.cell)
    for pin, net in nets.items():
        if net not in ("vdd", "vss"):
            continue
        shapes = geo.pin_shapes(pin)
        for s in shapes:
            rect = s.rect if pin != "vdd_ring" else _ring_top(geo, s.rect)
            g = p.map(rect)
            layer = s.layer if pin != "vdd_ring" else "metal1"
            if net == "vss":
                strap = Rect(g.x1, y_bot, g.x2, g.y1)
            else:
                strap = Rect(g.x1, g.y2, g.x2, y_top)
            if strap.h <= 1e-6:
                continue            # the rail lies on the bus: abutment joins them
            if layer == "metal1" and obst.clear("metal1", strap, own=[g]):
                lay.add("metal1", strap, net)
                obst.add("metal1", strap)
                i = cur.get(net, 0.0)
                lay.straps.append({"what": f"{p.name}.{pin} to its {net} bus", "layer": "metal1",
                                   "width": round(strap.w, 2), "current_ma": round(i, 3),
                                   "density": round(i / strap.w, 3), "limit": CURRENT_DENSITY["metal1"]})
                continue
            if layer == "metal3" and net == "vdd":
                _met4_strap(lay, obst, p, g, y_top, net, cur.get(net, 0.0))
                continue
            if layer == "metal2":
                _met3_strap(lay, obst, p, pin, g, y_bot if net == "vss" else y_top, net)
                continue
            raise DialPeakError(f"no clear path from {p.name}.{pin} ({layer}) to its {net} bus")


def _met3_strap(lay: LaneLayout, obst: Obstacles, p: place.Placed, pin: str, g: Rect, y_bus: float,
                net: str) -> None:
    """A met2 pin tied to a supply (the triode sources of stages 2-4): via2 on the pin, a met3 strap to the
    bus, via2 and via1 down onto it. Carries no DC (the triode drains drive gates only)."""
    up = y_bus > g.cy
    bus = Rect(0, y_bus, 0, y_bus + 0.8) if up else Rect(0, y_bus - 0.8, 0, y_bus)
    for k in range(1, int(g.w / 0.1)):
        x = g.x1 + 0.3 + 0.1 * k
        if x > g.x2 - 0.3:
            break
        strap = Rect(x - 0.2, min(g.cy - 0.2, bus.y1), x + 0.2, max(g.cy + 0.2, bus.y2))
        land = Rect(x - 0.2, bus.y1 + 0.2, x + 0.2, bus.y2 - 0.2)
        if obst.clear("metal3", strap) and obst.clear("metal2", land.grown(0.0)):
            lay.add("metal3", strap, net)
            obst.add("metal3", strap)
            lay.add("via2", Rect(x - 0.14, g.cy - 0.14, x + 0.14, g.cy + 0.14), net)
            lay.add("metal2", land, net)
            lay.add("via2", Rect(x - 0.14, land.cy - 0.14, x + 0.14, land.cy + 0.14), net)
            lay.add("via1", Rect(x - 0.13, land.cy - 0.13, x + 0.13, land.cy + 0.13), net)
            return
    raise DialPeakError(f"no clear met3 path from {p.name}.{pin} to its {net} bus")


def _met4_strap(lay: LaneLayout, obst: Obstacles, p: place.Placed, g: Rect, y_bus: float, net: str,
                current: float) -> None:
    """A met3 supply pin under other met3: via3 onto met4 at the pin's left end, a met4 strap up to the bus,
    a via stack down to the met1 bus."""
    x1 = g.x1 + 0.5
    x2 = x1 + 2.0
    pad = Rect(x1, g.y1, x2, g.y2)
    lay.add("metal4", pad, net)
    n = _via_array(lay, "via3", pad, net)
    strap = Rect(x1, g.y1, x2, y_bus + 0.8)
    lay.add("metal4", strap, net)
    end = Rect(x1, y_bus, x2, y_bus + 0.8)
    _stack_down(lay, end, "metal4", net)
    lay.straps.append({"what": f"{p.name}.{net} (a met3 pin) to its bus", "layer": "metal4", "width": 2.0,
                       "current_ma": round(current, 3), "density": round(current / 2.0, 3),
                       "limit": CURRENT_DENSITY["metal4"], "vias": {"via3": n}})


def sheets(lay: LaneLayout, obst: Obstacles, imod: float) -> None:
    """The modulation current's path: out_stage.s to mod_dac.s, and the outputs to the top edge, in met3 sheets
    with via2 arrays on the output stage's met2 straps."""
    fp = lay.fp
    by = {p.name: p for p in fp.leaves}
    out, mod = by["xout"], by["xmod"]
    og, mg = cell_geometry(out.cell), cell_geometry(mod.cell)
    pin = lambda geo, p, n: p.map(geo.pin_shapes(n)[0].rect)
    s_out, s_mod = pin(og, out, "s"), pin(mg, mod, "s")
    inset = 0.6
    # The sheet is wide metal (met3.3c/d: 0.4 um to unrelated met3, also for what is attached within 0.4 um);
    # it stops 0.5 um above the DAC's s track and lands on it in fingers narrower than 3 um, so the track keeps
    # its ordinary 0.35 um to the DAC's vdd track under it.
    sh = Rect(s_out.x1 + inset, s_mod.y2 + 0.5, s_out.x2 - inset, s_out.y2)
    lay.add("metal3", sh, "s")
    obst.add("metal3", sh)
    fw, fgap = 2.4, 0.6
    nf = int((sh.w + fgap) / (fw + fgap))
    x = sh.cx - (nf * (fw + fgap) - fgap) / 2
    for _ in range(nf):
        f = Rect(x, s_mod.y1 + 0.5, x + fw, sh.y1)
        lay.add("metal3", f, "s")
        obst.add("metal3", f)
        x += fw + fgap
    n = _via_array(lay, "via2", Rect(sh.x1, s_out.y1, sh.x2, s_out.y2), "s")
    fingers = nf * fw
    lay.straps.append({"what": f"s sheet (out_stage.s to mod_dac.s; {nf} fingers of {fw} um onto the DAC)",
                       "layer": "metal3", "width": round(fingers, 2), "current_ma": round(imod, 3),
                       "density": round(imod / fingers, 3), "limit": CURRENT_DENSITY["metal3"],
                       "vias": {"via2": n}})
    for net in ("outp", "outn"):
        o = pin(og, out, net)
        sh = Rect(o.x1 + inset, o.y1, o.x2 - inset, fp.height)
        lay.add("metal3", sh, net)
        obst.add("metal3", sh)
        n = _via_array(lay, "via2", Rect(sh.x1, o.y1, sh.x2, o.y2), net)
        lay.labels.append((net, "metal3", Rect(sh.x1, fp.height - 1.0, sh.x2, fp.height), "signal"))
        lay.straps.append({"what": f"{net} sheet (to the top edge)", "layer": "metal3", "width": round(sh.w, 2),
                           "current_ma": round(imod, 3), "density": round(imod / sh.w, 3),
                           "limit": CURRENT_DENSITY["metal3"], "vias": {"via2": n}})


def route_signals(lay: LaneLayout, obst: Obstacles, order: list[str]) -> None:
    fp = lay.fp
    nx = int((fp.width - 0.8) / PITCH) + 1
    ny = int((fp.height - 0.8) / PITCH) + 1
    grid = Grid(0.4, 0.4, nx, ny)
    lay.grid = grid
    # obstacles: the cells' met3, every met3/met4 shape drawn so far
    for layer, l in (("metal3", 0), ("metal4", 1)):
        for rects in obst.b.get(layer, {}).values():
            for r in rects:
                grid.block(l, r)
    for s in lay.shapes:
        if s.layer in ("metal3", "metal4"):
            grid.block(0 if s.layer == "metal3" else 1, s.rect)
    nets = lay.lane.nets()
    by = {p.name: p for p in fp.leaves}
    terms: dict[str, list[Terminal]] = {}
    # Via stacks first, shortest pins first (they have the fewest places for one).
    wanted = []
    for net in order:
        for inst, pin in nets.get(net, []):
            p = by[inst]
            r = cell_geometry(p.cell).pin_shapes(pin)[0].rect
            wanted.append((max(r.w, r.h), net, p, pin))
    wanted.sort(key=lambda t: t[0])
    for _, net, p, pin in wanted:
        n = ACCESS_COUNT.get((p.cell, pin), 1)
        terms.setdefault(net, []).extend(access(grid, obst, p, pin, net, n))
    boundary = set(lay.lane.pins) - {"vdd", "vss"} - set(WIDE_NETS)
    for net in order:
        tl = terms.get(net, [])
        extra = None
        if net in boundary:
            extra = [(1, i, j) for i in range(grid.nx) for j in (0, grid.ny - 1) if grid.owner[1, i, j] == -1]
        r = route_net(grid, net, tl, extra)
        lay.routes[net] = r
        lay.terminals[net] = tl
        for t in tl:
            lay.shapes += t.shapes
        lay.shapes += route_shapes(grid, r, stubs={n for t in tl for n in t.nodes})
        if extra:
            end = r.boundary
            x, y = grid.x(end[1]), grid.y(end[2])
            edge = Rect(x - 0.25, 0.0 if end[2] == 0 else y - 0.25, x + 0.25, y + 0.25 if end[2] == 0 else fp.height)
            lay.add("metal4", edge, net)
            lay.labels.append((net, "metal4", edge, "signal"))


SPACING = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.3, "metal4": 0.3}


def fill_notches(shapes: list[Shape]) -> list[Shape]:
    """Bridge every gap narrower than the layer's spacing between two shapes of one net (a notch, which the
    spacing rules flag inside one net too). The bridge lies between the two shapes, over their common span."""
    groups: dict[tuple, list[Rect]] = {}
    for sh in shapes:
        if sh.layer in SPACING:
            groups.setdefault((sh.net, sh.layer), []).append(sh.rect)
    out = []
    for (net, layer), rects in groups.items():
        sp = SPACING[layer]
        for a in rects:
            for b in rects:
                if a is b:
                    continue
                if 0 < b.y1 - a.y2 < sp and min(a.x2, b.x2) > max(a.x1, b.x1):
                    out.append(Shape(layer, Rect(max(a.x1, b.x1), a.y2, min(a.x2, b.x2), b.y1), net))
                if 0 < b.x1 - a.x2 < sp and min(a.y2, b.y2) > max(a.y1, b.y1):
                    out.append(Shape(layer, Rect(a.x2, max(a.y1, b.y1), b.x1, min(a.y2, b.y2)), net))
    return out


def signal_order(lane: Lane) -> list[str]:
    """Local nets first (a stage's tail and load gates), then the chain, then the shared and boundary nets."""
    nets = list(lane.nets())
    skip = {"vdd", "vss", *WIDE_NETS}
    local = [n for n in nets if n.startswith("x")]
    chain = [n for n in nets if n[0] == "a" and n[1:-1].isdigit()] + ["bp", "bn", "tsp", "tsn"]
    shared = ["vctrl", "vtb", "vmb"]
    rest = [n for n in nets if n not in skip and n not in local + chain + shared]
    return [n for n in local + chain + shared + rest if n in nets and n not in skip]


def _row_currents(rows: list[place.Block], currents: dict) -> dict[str, list[float]]:
    """Each row's vdd and vss current: the sum over its cells (mA)."""
    inst_row = {p.name: k for k, r in enumerate(rows) for p in r.leaves}
    out = {"vdd": [0.0] * len(rows), "vss": [0.0] * len(rows)}
    for name, cur in currents.items():
        for net in out:
            out[net][inst_row[name]] += cur.get(net, 0.0)
    return out


def build_layout(lane: Lane, currents: dict[str, dict[str, float]]) -> LaneLayout:
    """Place, strap and route the lane. currents: instance -> {vdd, vss} in mA (the supply bench's)."""
    rows = place.lane_rows(lane)
    ri = _row_currents(rows, currents)
    # channels: below each row its vss bus, above it its vdd bus (widths from the currents), and the spacing
    wv = [width_for(i, "metal1", MIN_BUS) for i in ri["vss"]]
    wd = [width_for(i, "metal1", MIN_BUS) for i in ri["vdd"]]
    channel = [wv[0] + 1.0] + [wd[k - 1] + BUS_SPACE + wv[k] for k in range(1, len(rows))] + [wd[-1] + 1.0]
    fp = place.floorplan(lane, channel, MARGIN_X, MARGIN_Y)
    lay = LaneLayout(lane, fp)
    obst = Obstacles(fp.leaves)
    supplies(lay, obst, currents)
    # the modulation current: what the DAC sinks (its vss current at code 15), all of it through s and one output
    sheets(lay, obst, currents.get("xmod", {}).get("vss", 0.0))
    route_signals(lay, obst, signal_order(lane))
    lay.shapes += fill_notches(lay.shapes)
    return lay
