"""`dial-peak build`: the lane laid out whole and signed off (issue 15).

One structure (compile/structure.py) and one placement give both outputs: the Magic layout (placement.yaml, the
generated Tcl, <top>.mag) and the SPICE top level. The supply straps are sized from the currents the supply bench
measures. Sign-off, each step a check: Magic full DRC and the kit's KLayout deck on the whole lane, netgen LVS of
the layout against the generated top (hierarchical, every leaf compared) and of the generated top against the
xschem lane, the whole lane's R-C extraction at each sign-off corner's paired R-C corner with its element counts,
the signal devices' gate resistance on each of those netlists (one check a device and sign-off corner), the
differential straps' symmetry and the area against its row. Everything is written into a temporary folder beside the out folder and renamed to it only
at the end, so an interrupted build leaves nothing that looks finished."""
from __future__ import annotations

import dataclasses
import os
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import config, gates, open_list
from .compile import layout as lane_layout
from .compile import magic_tcl, spice_top, structure
from .config import CELLS_DIR, DialPeakError
from .gates import Check
from .report import console
from .verify import extraction
from .verify import layout as verify_layout
from .verify import lvs as verify_lvs
from .verify import magic, runner

TOP = "lane"
MARKER = "build.yaml"           # written last: a folder holding it is a finished build


@dataclass
class BuildResult:
    out: Path
    checks: list[Check] = field(default_factory=list)
    seconds: dict[str, float] = field(default_factory=dict)
    area: dict = field(default_factory=dict)
    routes: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)
    rc_counts: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    # per R-C corner (Magic style) of the sign-off corners: its netlist (relative to out), the corners it is paired
    # with, element counts, and the capacitance of each watched net (watched_nets)
    rc_corners: dict = field(default_factory=dict)
    # the drive points the R-C extraction put on the lane's inner nets: [net, layer, x um, y um] (drive_points)
    rc_drive: list = field(default_factory=list)
    # each stage net: its role, routed length and, per R-C corner, lumped capacitance and drive-to-load resistance
    stage_nets: dict = field(default_factory=dict)


def check_out_folder(out: Path) -> None:
    """An out folder may be new, empty, or a finished build (replaced); anything else is refused."""
    if out.exists() and not out.is_dir():
        raise DialPeakError(f"out folder {out} is a file")
    if out.is_dir() and any(out.iterdir()) and not (out / MARKER).is_file():
        raise DialPeakError(f"out folder {out} holds something else (no {MARKER}): give a new or empty folder")
    parent = out.resolve().parent
    existing = next(p for p in (parent, *parent.parents) if p.exists())   # the folders below it are made
    if not os.access(existing, os.W_OK):
        raise DialPeakError(f"cannot write beside {out}: {existing} is not writable")


def _step(res: BuildResult, i: int, n: int, name: str, fn):
    console.rule(f"[{i}/{n}] {name}")
    t0 = time.time()
    try:
        return fn()
    finally:
        res.seconds[name] = round(time.time() - t0, 1)


def run(out: Path, lanes: int = 1, stages: int | None = None, imod_bits: int = 4, corners=None) -> BuildResult:
    lane = structure.lane(stages, imod_bits, lanes)          # refuses unsupported sizes first
    out = Path(out).resolve()
    check_out_folder(out)
    for tool in runner.TOOLS:
        runner.require(tool)
    config.pdk_root()
    corners = corners or config.corners()
    tmp = out.parent / f".{out.name}.building-{os.getpid()}"
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        if tmp.exists():
            shutil.rmtree(tmp)
        tmp.mkdir()
    except OSError as e:
        raise DialPeakError(f"cannot create the build folder beside {out}: {e.strerror}")
    try:
        res = _build(lane, tmp, corners)
        res.out = out
        (tmp / MARKER).write_text(yaml.safe_dump(_summary(lane, res), sort_keys=False))
        if out.exists():
            shutil.rmtree(out)
        tmp.rename(out)
        return res
    except DialPeakError as e:
        # A build that failed keeps what it wrote (its logs) where the error line points: beside the out folder,
        # under a name that says so; the out folder itself is not made.
        failed = out.parent / f".{out.name}.failed"
        if failed.exists():
            shutil.rmtree(failed)
        tmp.rename(failed)
        e.message = e.message.replace(str(tmp), str(failed)) + f" (the failed build is kept in {failed})"
        raise
    finally:
        if tmp.exists():
            shutil.rmtree(tmp, ignore_errors=True)


def _build(lane: structure.Lane, tmp: Path, corners) -> BuildResult:
    from .benches import supply_current
    res = BuildResult(tmp)
    n = 7
    res.currents = _step(res, 1, n, f"supply currents (.op at {', '.join(c.name for c in corners)}, "
                         "modulation, peaking and offset codes 15): the straps' sizing", lambda: supply_current.run(corners))
    lay = _step(res, 2, n, "placement and straps (grid router on met3/met4)",
                lambda: lane_layout.build_layout(lane, res.currents))
    _write_placement(lay, tmp)
    _step(res, 3, n, "Magic: draw the lane from the generated script", lambda: _draw(lay, tmp))
    top = spice_top.write_top(lane, tmp / "spice", TOP)
    refs = spice_top.ref_paths(top)
    styles = {}
    for c in corners:
        styles.setdefault(config.rc_style(c), []).append(c.name)
    drive = drive_points(lane, lay)
    res.rc_drive = [list(p) for p in drive]
    so = _step(res, 4, n, "Magic full DRC, KLayout DRC, LVS netlist, R-C extraction at "
               + ", ".join(f"{s} ({'/'.join(cs)})" for s, cs in styles.items()),
               lambda: verify_layout.signoff(TOP, tmp, _leaf_paths(lane), threads=config.usable_cores(),
                                             ref=(top, TOP), rc_styles=tuple(styles), rc_drive=drive))
    res.rc_counts = so.rc_counts
    res.rc_corners = _rc_corners(lane, so, styles, tmp)
    for k, what in (("magic", "of which Magic (LVS netlist, full DRC, GDS)"), ("klayout", "of which KLayout DRC"),
                    ("rc", "of which R-C extraction")):
        if k in so.seconds:
            res.seconds[what] = round(so.seconds[k], 1)
    for step, problem in so.problems.items():
        console.print(f"[red]sign-off, {step}: {problem}[/red]")
    res.checks += so.checks()
    v1 = _step(res, 5, n, "netgen: layout against the generated top (hierarchical, every leaf compared)",
               lambda: verify_lvs.compare_layout_to_top(so.layout_netlist, refs["layout"], tmp / "lvs_layout", TOP)
               if so.layout_netlist else "no layout netlist")
    drawn = structure.DRAWN_LANES[lane.stages]
    v2 = _step(res, 6, n, f"netgen: generated top against the xschem lane (cells/{drawn}/{drawn}.sch)",
               lambda: verify_lvs.compare_top_to_schematic(refs["schematic"], tmp / "lvs_schematic", TOP, drawn))
    res.checks += [gates.lvs(v1, bench="layout", cond="layout vs generated top"),
                   gates.lvs(v2, bench="layout", cond=f"generated top vs {drawn}.sch"),
                   *so.extraction_checks(),
                   *extraction.corner_gate_checks(gate_netlists(so, corners), refs["schematic"], TOP)]
    res.checks += _route_checks(lay, res)
    res.checks += _stage_net_checks(lay, res, tmp)
    res.area = area(lay)
    res.area["magic_bbox_um"] = list(so.bbox) if so.bbox else None
    res.checks.append(gates.area(res.area["per_lane_mm2"], cond="1-lane driver with its bias, outline"))
    res.straps = lay.straps
    _step(res, 7, n, "report and picture", lambda: _report(lane, lay, so, res, tmp))
    return res


def gate_netlists(so, corners) -> dict[str, extraction.CornerNetlist]:
    """Sign-off corner -> the R-C netlist its gate resistance is held on: its paired R-C corner's extraction
    (spec/process.yaml rc_styles; so.rc_corners, the sign-off's). An R-C corner not extracted, or whose extraction
    wrote no netlist, gives no path and says why (its gate check then fails saying so)."""
    out = {}
    for c in corners:
        style = config.rc_style(c)
        rc = so.rc_corners.get(style)
        if rc is None:
            out[c.name] = extraction.CornerNetlist(style, None, f"the sign-off extracted no R-C netlist at {style}")
        else:
            out[c.name] = extraction.CornerNetlist(style, rc.netlist, "" if rc.netlist else
                                                   f"no R-C netlist at {style}: {rc.problem or 'not written'}")
    return out


def drive_points(lane, lay) -> list[tuple[str, str, float, float]]:
    """A drive point for every net of the lane that is no pin: (net, layer, x, y in um), the centre of the first
    leaf pin on it (its label's rectangle in the cell, placed). Magic's extresist gives R only to a net it has a
    drive point for: without these only the lane's pins got R (docs/extraction.md)."""
    from .compile.geometry import cell_geometry
    placed = {p.name: p for p in lay.fp.leaves}
    out = []
    for net, pins in lane.nets().items():
        if net in lane.pins:
            continue
        for inst, pin in pins:
            p = placed.get(inst)
            shapes = cell_geometry(p.cell).pin_shapes(pin) if p else []
            if shapes:
                r = p.map(shapes[0].rect)
                out.append((net, shapes[0].layer, round((r.x1 + r.x2) / 2, 3), round((r.y1 + r.y2) / 2, 3)))
                break
        else:
            raise DialPeakError(f"R-C extraction: lane net {net} has no leaf pin drawn to place its drive point on")
    return out


def watched_nets(lane) -> dict[str, str]:
    """The nets whose parasitic capacitance the report gives, lane net -> what it is: every stage-to-stage net
    (stage k's outputs a<k>p/n, the last into the pre-driver), the pre-driver's outputs, Vctrl, the tail bias and
    the output stage's source node."""
    out = {}
    for k in range(1, lane.stages + 1):
        into = f"stage {k + 1}" if k < lane.stages else "the pre-driver"
        out[f"a{k}p"], out[f"a{k}n"] = f"stage {k} to {into}, +", f"stage {k} to {into}, -"
    out.update({"bp": "pre-driver to output stage, +", "bn": "pre-driver to output stage, -",
                "vctrl": "Vctrl (peaking DAC to the triode gates)", "vtb": "tail bias (every tail source)",
                "s": "output stage's source node (modulation DAC)"})
    return out


def extracted_net_name(lane, net: str, names: set[str]) -> str:
    """The name the extraction gave a lane net: the net itself (a port) or one of its leaf pins, <instance>.<pin>
    (Magic names a net by one of its labels); none or two of them present is an error."""
    found = {c for c in [net] + [f"{i}.{p}" for i, p in lane.nets().get(net, [])] if c in names}
    if len(found) != 1:
        raise DialPeakError(f"R-C netlist: lane net {net} is {'not found' if not found else 'split: ' + ', '.join(sorted(found))}")
    return found.pop()


def _rc_corners(lane, so, styles: dict[str, list[str]], out: Path) -> dict:
    from .verify import extraction
    table = {}
    for style, corner_names in styles.items():
        rc = so.rc_corners.get(style)
        entry = {"corners": corner_names, "netlist": None, "counts": {}, "nets": {}}
        table[style] = entry
        if rc is None or rc.netlist is None or not rc.ok:
            continue
        entry["netlist"] = str(rc.netlist.relative_to(out))
        entry["counts"] = dict(rc.held.counts)
        entry["account"] = dataclasses.asdict(extraction.account(rc.netlist))
        _, fields = extraction._elements(rc.netlist)
        names = set(extraction.net_names(fields).values())
        named = {net: extracted_net_name(lane, net, names) for net in watched_nets(lane)}
        caps = extraction.net_capacitance(rc.netlist, list(named.values()))
        for net, name in named.items():
            c = caps[name]
            entry["nets"][net] = {"extracted_as": name, "total_ff": round(c.total * 1e15, 2),
                                  "to_ground_ff": round(c.to_ground * 1e15, 2), "coupling_ff": round(c.coupling * 1e15, 2),
                                  "largest": [[k, round(v * 1e15, 2)] for k, v in c.largest()]}
    return table


def _leaf_paths(lane) -> list[Path]:
    return [CELLS_DIR / c for c in sorted({i.cell for i in lane.instances})]


def _write_placement(lay, tmp: Path) -> None:
    """The placement as data (instance, cell, origin, orientation) and each routed net's grid segments."""
    data = {"top": TOP, "outline_um": [0, 0, round(lay.width, 3), round(lay.height, 3)],
            "grid_um": 0.46, "instances": [p.as_row() for p in lay.fp.leaves]}
    (tmp / "placement.yaml").write_text(yaml.safe_dump(data, sort_keys=False))
    g = lay.grid
    r4 = lambda r: [round(v, 3) for v in (r.x1, r.y1, r.x2, r.y2)]
    routes = {net: {"wires": [[("metal3", "metal4")[a[0]], round(g.x(a[1]), 3), round(g.y(a[2]), 3),
                               round(g.x(b[1]), 3), round(g.y(b[2]), 3)] for a, b in sorted(r.edges) if a[0] == b[0]],
                    "pins": {t.what: {s.layer: r4(s.rect) for s in t.shapes if s.layer.startswith("via")}
                             for t in lay.terminals.get(net, [])}}
              for net, r in lay.routes.items()}
    (tmp / "routes.yaml").write_text(yaml.safe_dump(routes, sort_keys=False, default_flow_style=None))


def _draw(lay, tmp: Path) -> None:
    script = magic_tcl.write(lay, tmp, TOP)
    run = magic.draw(script, tmp, log=tmp / "draw.log")
    if p := run.problem():
        raise DialPeakError(f"Magic did not draw the lane: {p}")
    if not (tmp / f"{TOP}.mag").is_file():
        raise DialPeakError(f"Magic did not draw the lane: no {TOP}.mag (log: {tmp / 'draw.log'})")


def diff_pairs(lane) -> list[tuple[str, str]]:
    """The differential straps held to the symmetry gate: stage to stage, pre-driver to output stage, and the
    offset trim's pair into stage 1."""
    pairs = [(f"a{k}p", f"a{k}n") for k in range(1, lane.stages + 1)]
    return pairs + [("bp", "bn"), ("tsp", "tsn")]


def _route_checks(lay, res: BuildResult) -> list[Check]:
    out = []
    for p, n in diff_pairs(lay.lane):
        rp, rn = lay.routes[p], lay.routes[n]
        res.routes[f"{p}/{n}"] = {"p_um": round(rp.length(), 1), "n_um": round(rn.length(), 1),
                                  "layers": sorted(rp.layers() | rn.layers())}
        out.append(gates.diff_routes(rp.length(), rn.length(), rp.layers(), rn.layers(), cond=f"{p}/{n}"))
    return out


def stage_nets(lane) -> dict[str, str]:
    """Every stage net and its role for the stage_nets gate: 'inner' (stage k drives stage k + 1), 'last' (the
    last stage drives the pre-driver)."""
    return {f"a{k}{s}": ("last" if k == lane.stages else "inner") for k in range(1, lane.stages + 1) for s in "pn"}


def _stage_net_checks(lay, res: BuildResult, out: Path) -> list[Check]:
    """Each stage net's routed length, and at every R-C corner its lumped capacitance (the watched nets' totals,
    _rc_corners) and drive-to-load resistance (extraction.drive_to_load); the stage_nets gate at its corner's
    paired R-C corner. A figure that cannot be read is a failed check naming why."""
    from .verify import extraction
    at = gates.gate_spec("stage_nets")["corner"]
    style_at = config.rc_style(config.corners(at)[0])
    roles = stage_nets(lay.lane)
    for net, role in roles.items():
        res.stage_nets[net] = {"role": role, "route_um": round(lay.routes[net].length(), 1), "by_rc": {}}
    problems: dict[str, str] = {}
    for style, entry in res.rc_corners.items():
        if not entry.get("netlist"):
            problems[style] = f"no R-C netlist at {style}"
            continue
        try:
            path = out / entry["netlist"]
            _, fields = extraction._elements(path)
            names = set(extraction.net_names(fields).values())
            named = {net: extracted_net_name(lay.lane, net, names) for net in roles}
            r = extraction.drive_to_load(path, list(named.values()))
        except DialPeakError as e:
            problems[style] = str(e)
            continue
        for net in roles:
            c = entry["nets"].get(net, {}).get("total_ff")
            res.stage_nets[net]["by_rc"][style] = {"c_ff": c, "r_ohm": round(r[named[net]], 2)}
    return stage_net_verdicts(res.stage_nets, problems)


def stage_net_verdicts(figures: dict, problems: dict[str, str] | None = None) -> list[Check]:
    """The stage_nets gate on each net's figures (BuildResult.stage_nets) at the gate's corner's R-C corner; a net
    with no figure there fails, naming the problem the R-C corner had (problems: R-C corner -> why)."""
    at = gates.gate_spec("stage_nets")["corner"]
    style_at = config.rc_style(config.corners(at)[0])
    checks = []
    for net, v in figures.items():
        got = v["by_rc"].get(style_at)
        if got is None or got.get("c_ff") is None or got.get("r_ohm") is None:
            checks.append(gates.stage_net(net, v["role"], None, None, corner=at,
                                          problem=(problems or {}).get(style_at, f"no figure at {style_at}")))
            continue
        checks.append(gates.stage_net(net, v["role"], got["c_ff"] * 1e-15, got["r_ohm"], v["route_um"],
                                      corner=at, cond=f"{net} ({v['role']}), {style_at}"))
    return checks


def _stage_net_lines(res: BuildResult) -> list[str]:
    g = gates.gate_spec("stage_nets")
    styles = list(res.rc_corners)
    head = ["net", "role", "routed um"] + [f"C fF {s}" for s in styles] + [f"R ohm {s}" for s in styles] + [
        f"limit at {g['corner']} (C fF / R ohm)"]
    lines = ["", "## Stage nets", "", f"Each stage net's routed length (the lane's straps), lumped capacitance (its "
             "total, couplings included) and drive-to-load resistance (drive pins to gate pins) at each R-C corner; "
             f"the stage_nets gate holds them at {g['corner']}'s (spec/spec.yaml gates.stage_nets).", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for net, v in res.stage_nets.items():
        by = v["by_rc"]
        cs = [str(by.get(s, {}).get("c_ff", "-")) for s in styles]
        rs = [str(by.get(s, {}).get("r_ohm", "-")) for s in styles]
        side = net[-1]
        lines.append(f"| {net} | {v['role']} | {v['route_um']} | " + " | ".join(cs + rs)
                     + f" | {g['limit']['max_ff'][v['role']][side]:g} / {g['limit']['max_ohm'][v['role']][side]:g} |")
    return lines


def area(lay) -> dict:
    """The lane's outline (the placement's bounding box, trunks and margins included) per lane, and the leaf
    cells' outlines by cell; the rest is routing and white space."""
    box = lay.width * lay.height
    by_cell: dict[str, float] = {}
    for p in lay.fp.leaves:
        by_cell[p.cell] = by_cell.get(p.cell, 0.0) + p.w * p.h
    cells_um2 = sum(by_cell.values())
    lanes = 1
    return {"width_um": round(lay.width, 2), "height_um": round(lay.height, 2), "outline_um2": round(box, 1),
            "per_lane_mm2": round(box / lanes * 1e-6, 5),
            "cells_um2": {k: round(v, 1) for k, v in sorted(by_cell.items(), key=lambda kv: -kv[1])},
            "cells_total_um2": round(cells_um2, 1), "routing_share": round(1 - cells_um2 / box, 3)}


def _summary(lane, res: BuildResult) -> dict:
    return {"top": TOP, "lanes": 1, "stages": lane.stages, "imod_bits": lane.imod_bits,
            "checks": [dataclasses.asdict(c) for c in res.checks],
            "area": res.area, "routes": res.routes, "rc_counts": res.rc_counts, "rc_corners": res.rc_corners,
            "rc_drive": res.rc_drive, "stage_nets": res.stage_nets, "seconds": res.seconds,
            "straps": res.straps, "currents": res.currents}


def load(out: Path) -> BuildResult:
    """A finished build folder read back (its build.yaml, written last): what a later command or test holds."""
    out = Path(out)
    marker = out / MARKER
    if not marker.is_file():
        raise DialPeakError(f"{out} is not a finished build (no {MARKER})")
    try:
        d = yaml.safe_load(marker.read_text())
        checks = [Check(**c) for c in d["checks"]]
        return BuildResult(out, checks, d["seconds"], d["area"], d["routes"], d["straps"], d["rc_counts"],
                           d["currents"], d["rc_corners"], [tuple(p) for p in d["rc_drive"]], d["stage_nets"])
    except (yaml.YAMLError, KeyError, TypeError) as e:
        raise DialPeakError(f"{marker} is not a build summary this dial-peak reads ({type(e).__name__}: {e})")


def _verdict(c: Check) -> str:
    if c.ok:
        return "pass"
    e = open_list.covering(c)
    return f"FAIL (open: {e.id})" if e else "FAIL"


def _report(lane, lay, so, res: BuildResult, tmp: Path) -> None:
    png = verify_layout.render_png(tmp / f"{TOP}.gds", tmp / f"{TOP}.png")
    a = res.area
    lines = [f"# dial-peak build: {lane.stages}-stage lane, {lane.imod_bits}-bit modulation DAC, 1 lane", "",
             "| check | requirement's figure | limit | measured | margin | verdict |", "|---|---|---|---|---|---|"]
    lines += [f"| {c.figure} | {c.requirement} | {c.limit} | {c.measured} | {c.margin} | {_verdict(c)} |"
              for c in res.checks]
    lines += ["", "## Area", "",
              f"Outline {a['width_um']} x {a['height_um']} um = {a['outline_um2']} um2 "
              f"({a['per_lane_mm2']} mm2 per lane; the 1-lane build carries the whole bias). Leaf cells "
              f"{a['cells_total_um2']} um2; routing and white space {a['routing_share']:.1%}. Magic's drawn extent: "
              f"{a['magic_bbox_um']} um.", "",
              "| cell | um2 (all instances) |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in a["cells_um2"].items()]
    lines += ["", "## Supply and modulation-current straps", "",
              "Current density limits: the kit's technology LEF (sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE "
              "at Tj = 90 C): met1/met2 2.8 mA/um, met3/met4 6.8 mA/um; via1 0.29, via2/via3 0.48 mA per via. Widths "
              f"are sized to {lane_layout.DESIGN_FRACTION:.0%} of them; the currents are the supply bench's largest "
              "over the corners (modulation, peaking and offset codes 15).", "",
              "| strap | layer | width um | current mA | mA/um | limit mA/um | vias: count (mA each; limit) |",
              "|---|---|---|---|---|---|---|"]
    for s in res.straps:
        vias = ", ".join(f"{v} x{n} ({s['current_ma'] / n:.3f}; {lane_layout.VIA_CURRENT[v]})"
                         if "current_ma" in s else f"{v} x{n}" for v, n in s.get("vias", {}).items())
        lines.append(f"| {s['what']} | {s['layer']} | {s.get('width', '-')} | {s.get('current_ma', '-')} | "
                     f"{s.get('density', '-')} | {s.get('limit', '-')} | {vias or '-'} |")
    lines += _stage_net_lines(res)
    lines += ["", "## Differential straps", "", "| pair | p um | n um | layers |", "|---|---|---|---|"]
    lines += [f"| {k} | {v['p_um']} | {v['n_um']} | {'+'.join(v['layers'])} |" for k, v in res.routes.items()]
    rc = res.rc_counts
    lines += ["", "## R-C extraction", "", f"Whole lane, flattened ({TOP}_rc.spice): {rc.get('devices', 0)} devices, "
              f"{rc.get('resistors', 0)} resistors, {rc.get('capacitors', 0)} capacitors.", "",
              "At each R-C corner paired with a sign-off corner (spec/process.yaml rc_styles):", "",
              "| R-C corner | device corners | netlist | devices | resistors | capacitors | nodes | nets | nets with R "
              "| nets with inner nodes | negative capacitors |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for style, e in res.rc_corners.items():
        n = e.get("account") or {}
        lines.append(f"| {style} | {', '.join(e['corners'])} | {e['netlist'] or 'not extracted'} | "
                     + " | ".join(str(n.get(k, '-')) for k in ("devices", "resistors", "capacitors", "nodes", "nets",
                                                               "with_r", "with_inner", "negative")) + " |")
    lines += ["", "(extraction.account on each netlist: a net with R holds at least one resistor; an inner node is a "
              "node of extresist's network between terminals, <net>.n<k>.)"]
    lines += ["", "Capacitance of the watched nets (fF; to ground is to vss, the substrate's net; coupling is to every "
              "other net, the three largest named):", "",
              "| net | what | extracted as | R-C corner | total | to ground | coupling | largest couplings |",
              "|---|---|---|---|---|---|---|---|"]
    for net, what in watched_nets(lane).items():
        for style, e in res.rc_corners.items():
            c = e["nets"].get(net)
            if c:
                big = ", ".join(f"{k} {v}" for k, v in c["largest"])
                lines.append(f"| {net} | {what} | {c['extracted_as']} | {style} | {c['total_ff']} | "
                             f"{c['to_ground_ff']} | {c['coupling_ff']} | {big} |")
    lines += ["", "## Step times (s)", ""]
    lines += [f"- {k}: {v}" for k, v in res.seconds.items()]
    if png:
        lines += ["", f"![layout]({png.name})"]
    (tmp / "report.md").write_text("\n".join(lines) + "\n")
