"""Extracted (R-C) netlists of the drawn leaf cells, swapped into the benches in place of the schematic cells.

The extraction is Magic's (verification/magic_check.tcl, run by `cells --check`); it is rerun here when missing
or older than the cell's drawing. An extracted subckt is renamed <cell>_pex so it can sit beside the schematic
netlist in one deck."""
from __future__ import annotations

import re
import threading
from contextlib import contextmanager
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


# --- the whole built lane, extracted (dial-peak bench eye --pex) --------------------------------------------------

def settings() -> dict:
    """The extraction settings the benches simulate with (spec/process.yaml extraction)."""
    from .config import process
    s = process()["extraction"]
    return {"r_short_ohm": float(s["r_short_ohm"]), "r_short_apart": tuple(s.get("r_short_apart") or ()),
            "c_min_f": float(s["c_min_f"]), "solver": str(s["solver"]),
            "reduce_tau_s": float(s["reduce_tau_s"]), "reduce_max_degree": int(s["reduce_max_degree"])}


def lane_rc(build_dir: Path, corner) -> Path:
    """The built lane's R-C netlist at the R-C corner paired with `corner` (spec/process.yaml rc_styles), checked to
    be of that style (the style line of the .ext Magic wrote beside it)."""
    from . import build
    from .config import rc_style
    from .verify import layout as verify_layout
    b = build.load(build_dir)
    style = rc_style(corner)
    entry = b.rc_corners.get(style)
    if not entry or not entry.get("netlist"):
        raise DialPeakError(f"--pex: the build in {build_dir} has no R-C netlist at {style}, the R-C corner of "
                            f"{corner.name} (it extracted {', '.join(b.rc_corners) or 'none'}): build it again")
    rc = Path(build_dir) / entry["netlist"]
    got = verify_layout.extracted_style(rc.parent / "rc" / f"{build.TOP}_flat.ext")
    if not rc.is_file() or got != style:
        raise DialPeakError(f"--pex: {rc} is {'missing' if not rc.is_file() else f'of style {got}'}, not the "
                            f"{style} extraction the build recorded")
    return rc


def built_lanes(corners, build_dir: Path | None = None) -> tuple[Path, dict[str, Path]]:
    """The build folder, and corner -> the extracted lane the benches include at that corner (lane_extracted):
    from a finished build (build_dir), or, without one, from the lane built first into build/drv1 from the
    committed cells; a build that fails a check the open list does not hold is not measured (one clear error)."""
    from . import build, open_list
    from .report import console
    if build_dir is None:
        build_dir = BUILD_DIR / "drv1"
        console.print(f"the lane is built first, from the committed cells: dial-peak build --lanes 1 --out {build_dir}")
        res = build.run(build_dir)
        if new := open_list.sort(res.checks).new_fails:
            raise DialPeakError(f"--pex: the build fails {', '.join(c.figure for c in new)} (report: "
                                f"{Path(build_dir) / 'report.md'}): an extracted lane that does not sign off is not "
                                "measured")
    else:
        build.load(build_dir)                    # a finished build, or one clear error
    return Path(build_dir), {c.name: lane_extracted(build_dir, c) for c in corners}


def lane_extracted(build_dir: Path, corner) -> Path:
    """The lane the benches include in place of the schematic one: the built lane's R-C netlist at the corner's
    paired R-C corner (lane_rc), wrapped as lane_wrapped says, every inner net of the lane brought out."""
    from . import build
    from .config import rc_style, rc_tag
    rc = lane_rc(build_dir, corner)
    return lane_wrapped(rc, Path(build_dir) / f"{build.TOP}.spice", rc_style(corner), corner.name,
                        BUILD_DIR / "netlist" / "pex" / f"lane_rc_{rc_tag(rc_style(corner))}")


def lane_wrapped(rc: Path, layout_netlist: Path, style: str, corner_name: str, out: Path,
                 nets: tuple[str, ...] | None = None, need: tuple[str, ...] = ("resistors", "capacitors"),
                 setting: dict | None = None) -> Path:
    """An R-C netlist of a lane layout (`.subckt lane_flat`, extracted at `style`) as the benches include it:
    simplified as spec/process.yaml `extraction` says and held again to the LVS netlist of the same layout
    (devices, nets; the simplification only merges nodes within a net), then wrapped as `.subckt lane` with the
    schematic lane's pins, mapped by name and held by the pin-order check, after the solver options the settings
    name. `nets`: the lane's inner nets to bring out by name (default: every one; a net the extraction does not
    hold as a net of its own is an error); a bench that probes a few nets may name just those. need: the kinds of
    parasitic the netlist must hold (extraction.hold; a variant with one kind taken out on purpose names the
    other). setting: other simplification settings than spec/process.yaml's (the keys of settings(); the bench
    that compares settings, benches/simplification.py). Written to <out>.spice, work files under out."""
    with _one_writer(out):
        return _lane_wrapped(rc, layout_netlist, style, corner_name, out, nets, need, setting)


_writers: dict[str, threading.Lock] = {}
_writers_lock = threading.Lock()


@contextmanager
def _one_writer(out: Path):
    """One writer at a time of a wrapped lane's work folder and netlist, across the threads of a process (a bench and
    the test session's head start may ask for the same corner's lane at once) and across processes (a file lock)."""
    import fcntl
    key = str(Path(out).resolve())
    with _writers_lock:
        lock = _writers.setdefault(key, threading.Lock())
    with lock:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        with open(Path(out).parent / f".{Path(out).name}.lock", "w") as f:
            fcntl.flock(f, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)


def _lane_wrapped(rc: Path, layout_netlist: Path, style: str, corner_name: str, out: Path,
                  nets: tuple[str, ...] | None, need: tuple[str, ...], setting: dict | None) -> Path:
    from . import build
    from .verify import extraction, lvs
    top = build.TOP
    sch = netlist.netlist_cell("lane", lvs=True)
    if p := lvs.pin_order(rc, f"{top}_flat", sch, "lane"):
        raise DialPeakError(f"--pex: {rc.name} against the schematic lane: {p}")
    s = dict(settings(), **(setting or {}))
    simple = extraction.simplify(rc, out / f"{top}_rc_sim.spice", s["r_short_ohm"], s["c_min_f"],
                                 apart=tuple(s["r_short_apart"]))
    reduced = None
    if s["reduce_tau_s"] > 0:
        reduced = extraction.reduce(simple.path, out / f"{top}_rc_red.spice", s["reduce_tau_s"],
                                    s["reduce_max_degree"])
        simple = extraction.Simplified(reduced.path, reduced.counts, simple.before, simple.shorted, simple.dropped)
    held = extraction.hold(simple.path, layout_netlist, top, sch, "lane", out / "held", need)
    if not held.ok:
        raise DialPeakError(f"--pex: the simplified R-C netlist ({simple.path}) no longer holds: {'; '.join(held.problems)}")
    pins = list(lvs.subckt_pins(sch.read_text(), "lane"))
    # The lane's internal nets brought out of the flat subckt under the lane's own names (a node added to a
    # .subckt line changes no circuit), so a bench's probe of the schematic lane, v(xl.s), v(xl.tsp), v(xl.vctrl)
    # ..., reads the same net of the extracted one.
    inner = exposed_nets(simple.path, pins, nets)
    text = simple.path.read_text()
    flat_head = re.search(rf"^\.subckt {top}_flat .*$", text, re.M)
    text = text.replace(flat_head.group(0), flat_head.group(0) + " " + " ".join(inner.values()), 1)
    head = (f"* The built lane, extracted at {style} (the R-C corner paired "
            f"with {corner_name}),\n* simplified: resistors below {s['r_short_ohm']:g} ohm shorted"
            f"{' (none on ' + ', '.join(s['r_short_apart']) + ')' if s['r_short_apart'] else ''}, capacitors below "
            f"{s['c_min_f']:g} F dropped"
            + (f", nodes of time constant below {s['reduce_tau_s']:g} s eliminated (at most "
               f"{s['reduce_max_degree']} resistive neighbours; {reduced.eliminated} nodes)" if reduced else "")
            + f": {simple.before} -> {simple.counts}\n"
            f"* (spec/process.yaml extraction; docs/extraction.md). Pins mapped by name; the lane's inner nets "
            f"brought out by name{'' if nets is None else ': ' + ' '.join(inner)}.\n{s['solver']}\n"
            f".subckt lane {' '.join(pins)}\nXrc {' '.join(pins + list(inner))} {top}_flat\n.ends lane\n")
    return write_whole(out.parent / f"{out.name}.spice", head + text)     # (out may hold a dot)


def exposed_nets(rc: Path, pins: list[str], nets: tuple[str, ...] | None = None) -> dict[str, str]:
    """lane net -> its node in the extracted netlist, for every net of the lane's structure that is no pin (or the
    ones named in nets)."""
    from .build import extracted_net_name
    from .compile import structure
    from .verify import extraction
    lane = structure.lane()
    _, fields = extraction._elements(rc)
    names = set(extraction.net_names(fields).values())
    wanted = [net for net in lane.nets() if net not in pins] if nets is None else list(nets)
    unknown = [n for n in wanted if n not in lane.nets() or n in pins]
    if unknown:
        raise DialPeakError(f"--pex: {', '.join(unknown)}: no inner net of the lane")
    return {net: extracted_net_name(lane, net, names) for net in wanted}


# --- the gate's devices found in the extracted lane (dial-peak bench headroom --pex) -----------------------------

def _fet_lines(text: str) -> list[list[str]]:
    """The transistor lines of a netlist block: [name, d, g, s, b, model, params...]."""
    return [f for f in (ln.split() for ln in text.splitlines())
            if len(f) > 5 and f[0][0] in "xX" and f[5].startswith("sky130_fd_pr__") and "fet" in f[5]]


def _param(f: list[str], key: str, default: float | None = None) -> float:
    for x in f[6:]:
        k, _, v = x.partition("=")
        if k.lower() == key:
            return float(v)
    if default is None:
        raise DialPeakError(f"--pex: device line {' '.join(f[:6])} has no {key}=")
    return default


def _groups(fets, net_of) -> dict[tuple, dict]:
    """Parallel devices (fingers, or the schematic's m and nf) joined: one group per model, L, gate, the
    drain/source pair (either way round) and body; its total W and its members."""
    out: dict[tuple, dict] = {}
    for name, model, (d, g, s, b), w, l in fets:
        d, g, s, b = (net_of(n) for n in (d, g, s, b))
        key = (model, round(l, 4), g, tuple(sorted((d, s))), b)
        grp = out.setdefault(key, {"w": 0.0, "members": []})
        grp["w"] += w
        grp["members"].append(name)
    return out


def _colours(sides: list[dict[tuple, dict]], known: set[str]) -> list[dict[tuple, int]]:
    """Each side's device groups coloured by partition refinement (the way netgen compares): a group's colour is
    its model, L, W class (W within 1 % is one class) and its nets' colours; a net the lane names (a pin or a lane
    net) is its own colour, every other net takes the colours of the groups on it, round after round, until the
    classes stop splitting. Groups of one colour on both sides are the same device."""
    ws = sorted({g["w"] for side in sides for g in side.values()})
    wcls, k = {}, 0
    for i, w in enumerate(ws):
        if i and w > ws[i - 1] * 1.01:
            k += 1
        wcls[w] = k
    nc = [{n: ("=", n) if n in known else ("?",) for key in side for n in (key[2], *key[3], key[4])}
          for side in sides]
    count = -1
    while True:
        canon: dict = {}
        dc = [{key: canon.setdefault((key[0], key[1], wcls[g["w"]], nets[key[2]], tuple(sorted(nets[n] for n in key[3])),
                                      nets[key[4]]), len(canon))
               for key, g in side.items()} for side, nets in zip(sides, nc)]
        inc = [{n: [] for n in nets} for nets in nc]
        for side, col, near in zip(sides, dc, inc):
            for key in side:
                near[key[2]].append((col[key], "g"))
                for n in key[3]:
                    near[n].append((col[key], "ds"))
                near[key[4]].append((col[key], "b"))
        nc = [{n: c if c[0] == "=" else ("?", canon.setdefault((c, tuple(sorted(near[n]))), len(canon)))
               for n, c in nets.items()} for nets, near in zip(nc, inc)]
        if len(canon) == count:
            return dc
        count = len(canon)


def lane_fingers(lane: Path, wanted: dict[str, list[str]]) -> list[tuple[str, str, str, list[str], str]]:
    """The gate's devices (cell -> device names) in an extracted lane as the benches include it (lane_extracted: a
    `.subckt lane` wrapping `Xrc ... lane_flat`): (instance, cell, device, [the fingers' names in lane_flat], model)
    for every instance of the lane's structure of those cells. Magic names the flat netlist's devices X0, X1 ..., one
    a finger: each device of the schematic (the cell's LVS netlist, on its instance's lane nets) is found by
    structure, as LVS matched them (_colours). A device found nowhere or not told from another is an error."""
    from .compile import structure
    from .build import extracted_net_name
    from .verify import extraction, lvs
    text = lvs.join_continuations(Path(lane).read_text())
    m = re.search(r"^\.subckt\s+lane_flat\s([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if m is None:
        raise DialPeakError(f"{Path(lane).name}: no .subckt lane_flat (not an extracted lane)")
    flat = _fet_lines(m.group(2))
    of = extraction.net_names([f[:5] + [f[5]] for f in flat])
    st = structure.lane()
    names = set(of.values())
    known = {net: extracted_net_name(st, net, names) for net in st.nets()}
    rename = {v: k for k, v in known.items()}
    ext = _groups([(f[0], f[5], [of[n] for n in f[1:5]], _param(f, "w"), _param(f, "l")) for f in flat],
                  lambda n: rename.get(n, "?" + n))
    fets, where = [], {}
    for inst in st.instances:
        cell_text = lvs.join_continuations(netlist.netlist_cell(inst.cell, lvs=True).read_text())
        head = re.search(rf"^\.subckt\s+{re.escape(inst.cell)}\s([^\n]*)\n(.*?)^\.ends", cell_text, re.M | re.S)
        if head is None:
            raise DialPeakError(f"--pex: the LVS netlist of {inst.cell} holds no .subckt {inst.cell}")
        for f in _fet_lines(head.group(2)):
            name = f"{inst.name}.{f[0][1:].upper()}"
            where[name] = (inst, f[0][1:].upper())
            fets.append((name, f[5], [inst.nets.get(n, f"?{inst.name}.{n}") for n in f[1:5]],
                         _param(f, "w") * _param(f, "m", 1.0), _param(f, "l")))
    sch = _groups(fets, lambda n: n)
    col_sch, col_ext = _colours([sch, ext], set(known))
    out = []
    for inst in st.instances:
        for dev in wanted.get(inst.cell, []):
            name = f"{inst.name}.{dev.upper()}"
            key = next((k for k, g in sch.items() if name in g["members"]), None)
            if key is None:
                raise DialPeakError(f"headroom: {inst.cell} has no device {dev} (instance {inst.name})")
            same = [k for k, c in col_ext.items() if c == col_sch[key]]
            twins = [k for k, c in col_sch.items() if c == col_sch[key]]
            if len(same) != 1 or len(twins) != 1:
                raise DialPeakError(f"headroom: {inst.name} {dev} ({inst.cell}) is "
                                    f"{'not found' if not same else f'not told apart from {len(same) - 1} other(s)'} "
                                    f"in the extracted lane {Path(lane).name}")
            w_sch, w_ext = sch[key]["w"], ext[same[0]]["w"]
            if abs(w_ext - w_sch) > 0.01 * w_sch:
                raise DialPeakError(f"headroom: {inst.name} {dev} ({inst.cell}) is W {w_sch:g} in the schematic, "
                                    f"{w_ext:g} in the extracted lane {Path(lane).name}")
            out.append((inst.name, inst.cell, dev.upper(), ext[same[0]]["members"], key[0]))
    return out
