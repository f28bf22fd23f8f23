"""headroom: every current source of the lane above its saturation voltage at its operating point (deck:
benches/headroom; gate: spec/spec.yaml gates.headroom).

The devices are the gate's list (cell -> devices: the tails, the pre-driver's tail, the modulation, peaking and
offset DACs' unit sinks, the bias cell's mirror outputs and cascode). Modulation code 15 and peaking code 15 (the
lowest Vctrl: the peaking DAC's sinks at their least VDS) throughout. Every device but the offset trim's is read with
the trim at code 0, the input idle and held at each level of the input row's 200 mVppd (a switched pair puts its
tail current through one side); the offset trim's units with the trim at +15 and at -15 (each side's units on, the
input idle), the only points they conduct at. Each is held at the worst of its points; a device carrying less than
ON_A at a point (a DAC unit switched off) is not a current source there. Margin: |VDS| - |VDSAT| - guard, the
supply row's tail_guard_v.

run_pex (`dial-peak bench headroom --pex`): the same deck on the built lane's R-C netlist at each corner's paired R-C
corner beside the schematic lane, every finger of each device read, the worst held (bench headroom-pex), and the
supply power at the same points; figures measured 2026-12-22: docs/extraction.md section 10."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .. import config, gates, ngspice
from ..config import DialPeakError
from ..gates import Check
from .lane import code_sources, common_params, input_level

ON_A = 1e-6                 # A: a device carrying less is switched off at that point
POINTS = (("idle", None, 0), ("one", 1, 0), ("zero", 0, 0), ("trim+15", None, +15), ("trim-15", None, -15))
TRIM_CELL = "offset_dac"        # its devices are read at the trim's points only, every other device at the others'


def _points_of(cell: str) -> list[str]:
    return [n for n, _, o in POINTS if (o != 0) == (cell == TRIM_CELL)]


class Device(NamedTuple):
    """One device of the gate's list in a lane netlist: its operating-point vector paths (one; in an extracted lane
    one a finger), the lane instance it sits in (compile/structure.py's name, x1_xtail), its cell, name and model."""
    paths: tuple[str, ...]
    instance: str
    cell: str
    device: str
    model: str


def lane_devices(lane: Path, wanted: dict[str, list[str]]) -> list[Device]:
    """Every instance of the gate's devices in a lane netlist: the lane's `.subckt lane`, one level of leaf
    instances (the schematic lane's gain stages are a second level); or an extracted lane (pex.lane_extracted: the
    lane wraps Magic's flat `lane_flat`, whose devices are fingers named X0, X1 ...), where each device is found by
    structure (pex.lane_fingers) with every one of its fingers."""
    import re
    text = re.sub(r"\n\+", " ", Path(lane).read_text())
    blocks = {m.group(1): m.group(2) for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)}
    if "lane" not in blocks:
        raise DialPeakError(f"{Path(lane).name}: no .subckt lane")
    if "lane_flat" in blocks:
        from .. import pex
        found = [Device(tuple(f"xl.xrc.{x.lower()}.m{model}" for x in xs), inst, cell, dev, model)
                 for inst, cell, dev, xs, model in pex.lane_fingers(lane, wanted)]
        if not found:
            raise DialPeakError(f"headroom: {Path(lane).name} holds none of the gate's devices")
        return found

    def walk(cell: str, prefix: str):
        for line in blocks[cell].splitlines():
            f = line.split()
            if not f or f[0][0] not in "xX":
                continue
            model = next((x for x in f[1:] if x.startswith("sky130_fd_pr__")), None)
            if model is None:
                sub = [x for x in f if "=" not in x][-1]
                if sub in blocks:
                    yield from walk(sub, f"{prefix}.{f[0].lower()}")
            elif cell in wanted and f[0][1:].upper() in [d.upper() for d in wanted[cell]]:
                yield Device((f"{prefix}.{f[0].lower()}.m{model}",), prefix.removeprefix("xl.").replace(".", "_"),
                             cell, f[0][1:].upper(), model)

    found = list(walk("lane", "xl"))
    present = {c for c in blocks}
    for cell, devs in wanted.items():
        if cell not in present:
            continue                                  # a cell the lane does not hold (keepalive, left out)
        got = {d.device for d in found if d.cell == cell}
        if missing := [d for d in devs if d.upper() not in got]:
            raise DialPeakError(f"headroom: {cell} has no device {', '.join(missing)} in {Path(lane).name}")
    if not found:
        raise DialPeakError(f"headroom: {Path(lane).name} holds none of the gate's devices")
    return found


def job(corner, lane: Path | None = None, tag: str = "") -> ngspice.Job:
    d = config.design()
    lane = lane or common_params()["LANE"]
    devs = lane_devices(lane, gates.gate_spec("headroom")["devices"])
    vdd = config.supply()
    lines = []
    for name, bit, ocode in POINTS:
        bits = code_sources(15, d["mod_codes"]["imod_8ma"], ocode).splitlines()
        lines += [f"alter {b.split()[0].lower()} dc = {b.split()[-1]}" for b in bits]
        vp = d["input_cm"] if bit is None else input_level(+1, bit)
        vn = d["input_cm"] if bit is None else input_level(-1, bit)
        lines += [f"alter vinp dc = {vp:.6g}", f"alter vinn dc = {vn:.6g}", "op", f"echo point {name}"]
        lines += ["print i(vdd)"] + [f"print @m.{p}[vds] @m.{p}[vdsat] @m.{p}[id]" for dv in devs for p in dv.paths]
    p = dict(common_params(), LANE=lane, CODE_SOURCES=code_sources(15, d["mod_codes"]["imod_8ma"]),
             MCODE=d["mod_codes"]["imod_8ma"], PCODE=15, POINTS="\n".join(lines))
    del vdd
    return ngspice.Job("headroom", tag or corner.name, p, corner)


@dataclass
class Source:
    path: str            # the vector path read (in an extracted lane: the worst finger's)
    cell: str
    device: str
    vds: float
    vdsat: float
    i_d: float           # the device's drain current (every finger) at that point
    point: str
    instance: str = ""
    fingers: int = 1

    @property
    def margin(self) -> float:
        """|VDS| - |VDSAT| (pfets in magnitude)."""
        return abs(self.vds) - abs(self.vdsat)

    @property
    def name(self) -> str:
        """The device as a check names it: its schematic path, or in an extracted lane its instance, device and worst
        finger."""
        if self.fingers > 1 or ".xrc." in self.path:
            finger = self.path.removeprefix("xl.xrc.").split(".")[0]
            return f"{self.instance}.{self.device.lower()} finger {finger} of {self.fingers}"
        return self.path.removeprefix("xl.").rsplit(".", 1)[0]


def _lane_of(result: ngspice.Result) -> Path:
    lane = Path(result.out_dir) / Path(str(result.job.params["LANE"])).name
    return lane if lane.is_file() else Path(result.job.params["LANE"])


def _blocks(result: ngspice.Result) -> dict[str, dict[str, float]]:
    blocks = {b["_label"]: b for b in result.blocks()}
    if missing := [n for n, _, _ in POINTS if n not in blocks]:
        raise DialPeakError(f"headroom/{result.job.tag}: no operating point {', '.join(missing)} printed")
    return blocks


def measure(result: ngspice.Result) -> list[Source]:
    """Each device at its worst point (the least |VDS| - |VDSAT| among the points it conducts at; in an extracted
    lane also the least among its fingers). A device conducts at a point when its fingers together carry ON_A."""
    devs = lane_devices(_lane_of(result), gates.gate_spec("headroom")["devices"])
    blocks = _blocks(result)
    out = []
    for dev in devs:
        worst = None
        for name in _points_of(dev.cell):
            b = blocks[name]
            try:
                got = [(p, *(b[f"@m.{p}[{q}]"] for q in ("vds", "vdsat", "id"))) for p in dev.paths]
            except KeyError as e:
                raise DialPeakError(f"headroom/{result.job.tag}: ngspice printed no {e.args[0]}")
            i_d = sum(i for *_, i in got)
            if sum(abs(i) for *_, i in got) < ON_A:      # magnitudes: no finger's sign cancels another's
                continue
            for p, vds, vdsat, _ in got:
                s = Source(p, dev.cell, dev.device, vds, vdsat, i_d, name, dev.instance, len(dev.paths))
                if worst is None or s.margin < worst.margin:
                    worst = s
        if worst is not None:
            out.append(worst)
    if not out:
        raise DialPeakError(f"headroom/{result.job.tag}: no device of the gate conducts at any point")
    return out


def power(result: ngspice.Result) -> dict[str, float]:
    """The supply's power (W: VDD x the current the bench's VDD source delivers, the lane and its load's pull-ups) at
    each operating point of the deck (modulation code 15, peaking code 15)."""
    vdd = float(result.job.params["VDD"])
    out = {}
    for name, b in _blocks(result).items():
        if "i(vdd)" not in b:
            raise DialPeakError(f"headroom/{result.job.tag}: ngspice printed no i(vdd) at point {name}")
        out[name] = -b["i(vdd)"] * vdd
    return out


def check(sources: list[Source], bench: str = "headroom", corner: str = "", cond: str = "") -> Check:
    return gates.headroom([(f"{s.name} ({s.cell} {s.device}, {s.point})", s.vds, s.vdsat) for s in sources],
                          bench, corner, cond)


def run(corners, lane: Path | None = None, tag: str = "") -> tuple[dict[str, list[Source]], list[Check]]:
    results = ngspice.run_all([job(c, lane, (c.name + tag) if tag else "") for c in corners])
    got = {c.name: measure(r) for c, r in zip(corners, results)}
    return got, [check(s, corner=c) for c, s in got.items()]


# --- headroom --pex: the built lane's R-C netlist beside the schematic lane ----------------------------------------

BENCH_PEX = "headroom-pex"
TAG = "-pex"
POWER_POINTS = ("one", "zero")       # the input at each of its levels: a PRBS spends half its bits at each


@dataclass
class Level:
    sources: list[Source]
    power_w: dict[str, float]        # point -> W

    @property
    def mean_power_w(self) -> float:
        return sum(self.power_w[p] for p in POWER_POINTS) / len(POWER_POINTS)


@dataclass
class PexHeadroom:
    build: Path
    lanes: dict[str, Path]                       # corner -> the extracted lane the decks included
    sch: dict[str, Level]
    pex: dict[str, Level]
    checks: list[Check]


def run_pex(corners, build_dir: Path | None = None) -> PexHeadroom:
    """The schematic lane and the built lane's R-C netlist at each corner's paired R-C corner (pex.built_lanes, as
    the extracted eye bench takes it), one operating-point deck a level and corner, all at once; each level held by
    the gate (bench headroom on the schematic, headroom-pex extracted); the table and build/reports/headroom-pex.md."""
    from .. import pex
    from ..report import console
    build_dir, lanes = pex.built_lanes(corners, build_dir)
    for c in corners:
        console.print(f"{c.name}: extracted lane {lanes[c.name].name} ({config.rc_style(c)})")
    jobs = [job(c) for c in corners] + [job(c, lanes[c.name], c.name + TAG) for c in corners]
    results = ngspice.run_all(jobs)
    levels = [Level(measure(r), power(r)) for r in results]
    sch = {c.name: lv for c, lv in zip(corners, levels[:len(corners)])}
    ext = {c.name: lv for c, lv in zip(corners, levels[len(corners):])}
    checks = ([check(sch[c.name].sources, corner=c.name) for c in corners]
              + [check(ext[c.name].sources, BENCH_PEX, c.name, f"extracted at {config.rc_style(c)}") for c in corners])
    result = PexHeadroom(Path(build_dir), lanes, sch, ext, checks)
    print_table(result)
    write_report(result)
    return result


def rows(result: PexHeadroom) -> list[dict]:
    """One row a corner and device of the gate (instance and device name), both levels' worst points side by side."""
    out = []
    for corner, lv in result.pex.items():
        sch = {(s.instance, s.device): s for s in result.sch[corner].sources}
        for s in lv.sources:
            q = sch.get((s.instance, s.device))
            out.append({"corner": corner, "instance": s.instance, "cell": s.cell, "device": s.device,
                        "sch": q, "pex": s})
        out += [{"corner": corner, "instance": q.instance, "cell": q.cell, "device": q.device, "sch": q, "pex": None}
                for q in result.sch[corner].sources if (q.instance, q.device) not in {(s.instance, s.device)
                                                                                     for s in lv.sources}]
    return out


def _mv(v: float | None) -> str:
    return "-" if v is None else f"{v * 1e3:+.0f}"


def _side(s: Source | None) -> str:
    return "off" if s is None else f"{abs(s.vds):.3f} / {abs(s.vdsat):.3f} V, {s.point}"


def _guard() -> float:
    return gates.row_limit("supply")["tail_guard_v"]


def print_table(result: PexHeadroom) -> None:
    from rich.table import Table
    from ..report import console
    g = _guard()
    t = Table(title=f"current-source headroom, schematic and extracted lane: |VDS| - |VDSAT| at each device's worst "
                    f"point (mV; the gate asks >= {g * 1e3:g}), modulation code 15, peaking code 15")
    for col in ("corner", "device", "sch VDS / VDSAT, point", "sch margin", "ext VDS / VDSAT, point (worst finger)",
                "ext margin", "change"):
        t.add_column(col)
    for r in rows(result):
        q, p = r["sch"], r["pex"]
        t.add_row(r["corner"], f"{r['instance']} {r['device']} ({r['cell']})", _side(q), _mv(q and q.margin),
                  _side(p) + (f" ({p.name.split(' finger ')[1]})" if p else ""), _mv(p and p.margin),
                  _mv(p.margin - q.margin) if p and q else "-")
    console.print(t)
    t = Table(title="supply power at modulation code 15, peaking code 15, offset code 0 (mW; the input held at each "
                    "level, mean, and idle)")
    for col in ("corner", "R-C corner", "sch mean", "ext mean", "change", "sch idle", "ext idle", "least margin sch / ext"):
        t.add_column(col)
    for c in result.pex:
        s, e = result.sch[c], result.pex[c]
        t.add_row(c, config.rc_style(config.corners(c)[0]), f"{s.mean_power_w * 1e3:.2f}", f"{e.mean_power_w * 1e3:.2f}",
                  f"{(e.mean_power_w / s.mean_power_w - 1) * 100:+.2f} %", f"{s.power_w['idle'] * 1e3:.2f}",
                  f"{e.power_w['idle'] * 1e3:.2f}",
                  f"{_mv(min(x.margin for x in s.sources))} / {_mv(min(x.margin for x in e.sources))} mV")
    console.print(t)


def write_report(result: PexHeadroom) -> Path:
    g = _guard()
    lines = ["# current-source headroom, schematic and extracted lane (dial-peak bench headroom --pex)", "",
             f"Build: {result.build}. Gate (spec/spec.yaml gates.headroom): every current source of the gate's list "
             f"|VDS| >= |VDSAT| + {g * 1e3:g} mV at its worst operating point (modulation code 15, peaking code 15; "
             "offset code 0 with the input idle and held at each level, the offset trim's units at +15 and -15). "
             "Extracted: the built lane's R-C netlist at each corner's paired R-C corner, every finger of each device "
             "read, the worst finger shown. Margin = |VDS| - |VDSAT| (mV).", "",
             "| corner | device | sch VDS / VDSAT, point | sch margin | ext VDS / VDSAT, point | ext worst finger | "
             "ext margin | change |", "|---|---|---|---|---|---|---|---|"]
    for r in rows(result):
        q, p = r["sch"], r["pex"]
        lines.append(f"| {r['corner']} | {r['instance']} {r['device']} ({r['cell']}) | {_side(q)} | {_mv(q and q.margin)} | "
                     f"{_side(p)} | {p.name.split(' finger ')[1] if p else '-'} | {_mv(p and p.margin)} | "
                     f"{_mv(p.margin - q.margin) if p and q else '-'} |")
    lines += ["", "Supply power (mW, VDD x I(VDD): the lane and its load's pull-ups) at modulation code 15, peaking "
              "code 15, offset code 0: the mean of the input held at each level, and idle.", "",
              "| corner | R-C corner | sch mean | ext mean | change | sch idle | ext idle |", "|---|---|---|---|---|---|---|"]
    for c in result.pex:
        s, e = result.sch[c], result.pex[c]
        lines.append(f"| {c} | {config.rc_style(config.corners(c)[0])} | {s.mean_power_w * 1e3:.3f} | "
                     f"{e.mean_power_w * 1e3:.3f} | {(e.mean_power_w / s.mean_power_w - 1) * 100:+.2f} % | "
                     f"{s.power_w['idle'] * 1e3:.3f} | {e.power_w['idle'] * 1e3:.3f} |")
    lines += ["", "| check | corner | measured | margin | verdict |", "|---|---|---|---|---|"]
    lines += [f"| {c.bench} | {c.corner} | {c.measured} | {c.margin} | {'pass' if c.ok else 'FAIL'} |"
              for c in result.checks]
    path = config.BUILD_DIR / "reports" / "headroom-pex.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    config.write_whole(path, "\n".join(lines) + "\n")
    from ..report import console
    console.print(f"report: {path}")
    return path
