"""Extracted (R-C) netlists of the drawn leaf cells, swapped into the benches in place of the schematic cells.

The extraction is Magic's (verification/magic_check.tcl, run by `cells --check`); it is rerun here when missing
or older than the cell's drawing. An extracted subckt is renamed <cell>_pex so it can sit beside the schematic
netlist in one deck."""
from __future__ import annotations

import re
from pathlib import Path

from . import cells, netlist
from .config import BUILD_DIR, CELLS_DIR, DialPeakError, write_whole


def extracted(cell: str) -> Path:
    rc = BUILD_DIR / "cells" / cell / f"{cell}_rc.spice"
    mag = CELLS_DIR / cell / f"{cell}.mag"
    if not mag.is_file():
        raise DialPeakError(f"--pex: cell '{cell}' is not drawn yet (no {mag.name})")
    if not rc.is_file() or rc.stat().st_mtime < mag.stat().st_mtime:
        r = cells.check_cell(cell)
        if not r.extracted:
            raise DialPeakError(f"--pex: extraction of {cell} failed (see build/cells/{cell}/)")
    return rc


def substrate_node(cell: str) -> str | None:
    """The name Magic gave the p-substrate under the cell (its `substrate` record in the flat .ext)."""
    ext = BUILD_DIR / "cells" / cell / "rc" / f"{cell}_flat.ext"
    m = re.search(r'^substrate "([^"]+)"', ext.read_text(), re.M) if ext.is_file() else None
    return m.group(1) if m else None


def strapped_labels(cell: str) -> dict[str, str]:
    """The drawn cell's labels that are no port of its schematic but that the compiler straps in the lane (the
    n-well ring vdd_ring of in_pair and out_stage, to vdd), label -> lane net; as compile/structure.py places them."""
    from .compile import structure
    sch = set(re.search(rf"^\.subckt {cell} (.*)$", netlist.netlist_cell(cell, lvs=True).read_text(),
                        re.M).group(1).split())
    inst = next((i for i in structure.lane().instances if i.cell == cell), None)
    return {pin: net for pin, net in inst.nets.items() if pin not in sch} if inst else {}


def subckt_text(cell: str, straps: tuple[str, ...] = ()) -> str:
    """The extracted subckt, renamed <cell>_pex (ports in the schematic's order: the drawing's port indices, then
    the strapped labels named in straps, which the instance then ties as the lane does: without the strap the
    extracted n-well ring of out_stage floats, held only by capacitance, and each operating point of the bench
    fights a singular matrix). The p-substrate node (capacitances to substrate) is tied to the bench's ground, 0."""
    text = extracted(cell).read_text().replace("\n+", " ")
    sub = substrate_node(cell)
    ports = re.search(rf"^\.subckt {cell}_flat (.*)$", text, re.M)
    if sub and not (ports and sub in ports.group(1).split()):   # a substrate tapped to a pin is that pin
        text = re.sub(rf"(?<=\s){re.escape(sub)}(?=\s|$)", "0", text)
    # Ports in the schematic's order, by name (netgen matched them by name; a deck connects by position).
    sch = re.search(rf"^\.subckt {cell} (.*)$", netlist.netlist_cell(cell, lvs=True).read_text(), re.M).group(1).split()
    head = re.search(rf"^\.subckt {cell}_flat (.*)$", text, re.M)
    if head is None or sorted(head.group(1).split()) != sorted(sch):
        raise DialPeakError(f"--pex: the extracted {cell} has pins {head.group(1) if head else '?'}, the schematic {sch}")
    for label in straps:
        if not re.search(rf"(?<=\s){re.escape(label)}(?=[\s.]|$)", text):
            raise DialPeakError(f"--pex: the extracted {cell} has no node {label}, the label the lane straps")
    return text.replace(head.group(0), f".subckt {cell}_pex {' '.join(sch + list(straps))}")


def devices(cell: str) -> list[list[str]]:
    """Device lines of the extracted subckt: [name, d, g, s, b, model] with the R-C sub-node suffixes dropped."""
    out = []
    for line in extracted(cell).read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5].startswith("sky130_fd_pr__"):
            out.append([f[0]] + [n.split(".")[0] for n in f[1:5]] + [f[5]])
    return out


def lane_with_extracted(swap: list[str]) -> Path:
    """The lane's simulation netlist with the named cells' instances pointing at their extracted subckts, each
    strapped label (vdd_ring) tied to the lane net the compiler straps it to."""
    text = netlist.netlist_cell("lane").read_text()
    straps = {c: strapped_labels(c) for c in swap}
    lines = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "xX" and f[-1] in swap:
            line = " ".join(f[:-1] + list(straps[f[-1]].values()) + [f[-1] + "_pex"])
        lines.append(line)
    out = BUILD_DIR / "netlist" / "pex" / f"lane_{'_'.join(swap)}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    return write_whole(out, "\n".join(lines) + "\n" + "\n".join(subckt_text(c, tuple(straps[c])) for c in swap))


def _raw_devices(cell: str) -> list[list[str]]:
    out = []
    for line in extracted(cell).read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5].startswith("sky130_fd_pr__"):
            out.append(f[:6])
    return out


def series_resistance(cell: str, net: str, terminals=(1, 2, 3, 4)) -> float:
    """Extracted resistance from the pin of `net` to every device terminal on it (1 d, 2 g, 3 s, 4 b; those
    terminals taken as one node): the net's R network, solved by nodal analysis."""
    import numpy as np
    ends = {f[t] for f in _raw_devices(cell) for t in terminals if f[t].split(".")[0] == net}
    res = []
    for line in extracted(cell).read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Rr" and f[1].split(".")[0] == net and f[2].split(".")[0] == net:
            res.append((f[1], f[2], float(f[3])))
    if not ends or not res:
        return 0.0
    nodes = sorted({n for a, b, _ in res for n in (a, b)} - ends | {net})
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in res:
        for x, y in ((a, b), (b, a)):
            if x in idx:
                g[idx[x], idx[x]] += 1 / r
                if y in idx:
                    g[idx[x], idx[y]] -= 1 / r
    i = np.zeros(len(nodes))
    i[idx[net]] = 1.0                     # 1 A into the pin, the device terminals held at 0 V
    return float(np.linalg.solve(g, i)[idx[net]])


def coupling(cell: str, net: str, other: str | None = None) -> float:
    """Extracted capacitance (F) from `net` (any of its R-C sub-nodes) to `other`'s sub-nodes, or, with other
    None, to every node that is not `net` itself."""
    base = lambda n: n.split(".")[0]
    total = 0.0
    for line in extracted(cell).read_text().splitlines():
        f = line.split()
        if not f or f[0][0] not in "Cc" or len(f) < 4:
            continue
        a, b = base(f[1]), base(f[2])
        if net not in (a, b) or a == b:
            continue
        far = b if a == net else a
        if other is None or far == other:
            total += float(f[3].lower().rstrip("f")) * 1e-15 if f[3].lower().endswith("f") else float(f[3])
    return total
