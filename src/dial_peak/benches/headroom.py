"""headroom: every current source of the lane above its saturation voltage at its operating point (deck:
benches/headroom; gate: spec/spec.yaml gates.headroom).

The devices are the gate's list (cell -> devices: the tails, the pre-driver's tail, the modulation, peaking and
offset DACs' unit sinks, the bias cell's mirror outputs and cascode). Modulation code 15 and peaking code 15 (the
lowest Vctrl: the peaking DAC's sinks at their least VDS) throughout. Every device but the offset trim's is read with
the trim at code 0, the input idle and held at each level of the input row's 200 mVppd (a switched pair puts its
tail current through one side); the offset trim's units with the trim at +15 and at -15 (each side's units on, the
input idle), the only points they conduct at. Each is held at the worst of its points; a device carrying less than
ON_A at a point (a DAC unit switched off) is not a current source there. Margin: |VDS| - |VDSAT| - guard, the
supply row's tail_guard_v."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import config, gates, ngspice
from ..config import DialPeakError
from ..gates import Check
from .lane import code_sources, common_params, input_level

ON_A = 1e-6                 # A: a device carrying less is switched off at that point
POINTS = (("idle", None, 0), ("one", 1, 0), ("zero", 0, 0), ("trim+15", None, +15), ("trim-15", None, -15))
TRIM_CELL = "offset_dac"        # its devices are read at the trim's points only, every other device at the others'


def _points_of(cell: str) -> list[str]:
    return [n for n, _, o in POINTS if (o != 0) == (cell == TRIM_CELL)]


def lane_devices(lane: Path, wanted: dict[str, list[str]]) -> list[tuple[str, str, str, str]]:
    """(vector path, cell, device, model) of every instance of the gate's devices in a lane netlist: the lane's
    `.subckt lane`, one level of leaf instances (the schematic lane's gain stages are a second level)."""
    import re
    text = re.sub(r"\n\+", " ", Path(lane).read_text())
    blocks = {m.group(1): m.group(2) for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)}
    if "lane" not in blocks:
        raise DialPeakError(f"{Path(lane).name}: no .subckt lane")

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
                yield f"{prefix}.{f[0].lower()}.m{model}", cell, f[0][1:].upper(), model

    found = list(walk("lane", "xl"))
    present = {c for c in blocks}
    for cell, devs in wanted.items():
        if cell not in present:
            continue                                  # a cell the lane does not hold (keepalive, left out)
        got = {d for _, c, d, _ in found if c == cell}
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
        lines += [f"print @m.{p}[vds] @m.{p}[vdsat] @m.{p}[id]" for p, _, _, _ in devs]
    p = dict(common_params(), LANE=lane, CODE_SOURCES=code_sources(15, d["mod_codes"]["imod_8ma"]),
             MCODE=d["mod_codes"]["imod_8ma"], PCODE=15, POINTS="\n".join(lines))
    del vdd
    return ngspice.Job("headroom", tag or corner.name, p, corner)


@dataclass
class Source:
    path: str
    cell: str
    device: str
    vds: float
    vdsat: float
    i_d: float
    point: str

    @property
    def margin(self) -> float:
        """|VDS| - |VDSAT| (pfets in magnitude)."""
        return abs(self.vds) - abs(self.vdsat)


def measure(result: ngspice.Result) -> list[Source]:
    """Each device at its worst point (the least |VDS| - |VDSAT| among the points it conducts at)."""
    lane = Path(result.out_dir) / Path(str(result.job.params["LANE"])).name
    devs = lane_devices(lane if lane.is_file() else Path(result.job.params["LANE"]), gates.gate_spec("headroom")["devices"])
    blocks = {b["_label"]: b for b in result.blocks()}
    if missing := [n for n, _, _ in POINTS if n not in blocks]:
        raise DialPeakError(f"headroom/{result.job.tag}: no operating point {', '.join(missing)} printed")
    out = []
    for path, cell, dev, _ in devs:
        worst = None
        for name in _points_of(cell):
            b = blocks[name]
            try:
                vds, vdsat, i_d = (b[f"@m.{path}[{q}]"] for q in ("vds", "vdsat", "id"))
            except KeyError as e:
                raise DialPeakError(f"headroom/{result.job.tag}: ngspice printed no {e.args[0]}")
            if abs(i_d) < ON_A:
                continue
            s = Source(path, cell, dev, vds, vdsat, i_d, name)
            if worst is None or s.margin < worst.margin:
                worst = s
        if worst is not None:
            out.append(worst)
    if not out:
        raise DialPeakError(f"headroom/{result.job.tag}: no device of the gate conducts at any point")
    return out


def check(sources: list[Source], bench: str = "headroom", corner: str = "", cond: str = "") -> Check:
    return gates.headroom([(f"{s.path.removeprefix('xl.').rsplit('.', 1)[0]} ({s.cell} {s.device}, {s.point})",
                            s.vds, s.vdsat) for s in sources], bench, corner, cond)


def run(corners, lane: Path | None = None, tag: str = "") -> tuple[dict[str, list[Source]], list[Check]]:
    results = ngspice.run_all([job(c, lane, (c.name + tag) if tag else "") for c in corners])
    got = {c.name: measure(r) for c, r in zip(corners, results)}
    return got, [check(s, corner=c) for c, s in got.items()]
