"""stage-count: the chain's stage count and sizes held side by side on the sizing model (benches/sizing.py).

Each candidate of a candidates file (benches/sizing/candidates.yaml: a stage count and the sizes it changes) is
written as a model lane with a build's wiring capacitance at each corner's paired R-C corner, and measured at each
corner:
- the eye at 8 and 2 mA (modulation codes of spec/design.yaml mod_codes) over a grid of Vctrl forced by a source in
  place of the peaking DAC (the DAC's span is then chosen for the Vctrl the chosen chain needs), and the point the
  trim's own rule picks among them (trim.pick: the least Dj of the points that pass both rows, else the one that
  misses by least), its eye in % of 2 x the static Imod at that corner, Dj, power;
- the static figures (benches/sizing op deck): Imod at modulation code 15 with the input row's 200 mVppd and with
  sizing.VPPD_LOW mVppd (the chain's gain margin), code 0, the output pair's switching share;
- the current sources' headroom (benches/headroom on the model lane, with its peaking DAC).
With with_r each candidate runs a second time with the build's drive-to-load resistance on its stage nets and the
pre-driver's outputs (sizing.stage_r, one resistor a net); without it the eyes are upper bounds on what a layout of
the candidate gives."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from rich.table import Table

from . import config, ngspice, trim
from .benches import eye, headroom, sizing
from .config import DialPeakError
from .report import console

DOCS_PATH = config.ROOT / "docs" / "stage-count-table.md"   # the table; docs/stage-count.md is the record
REPORT_PATH = config.BUILD_DIR / "reports" / "stage-count.md"


def parse_vctrls(text: str) -> list[float]:
    """'0.3:0.8:0.025' (first, last, step) or '0.4,0.5,0.6' -> Vctrl values in V; each inside 0 .. VDD."""
    try:
        if ":" in text:
            a, b, st = (float(x) for x in text.split(":"))
            if st <= 0 or b < a:
                raise ValueError
            vals = [round(a + k * st, 6) for k in range(int(round((b - a) / st)) + 1)]
        else:
            vals = [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise DialPeakError(f"--vctrl '{text}': first:last:step (step > 0, last >= first) or a comma list of volts")
    if not vals or any(not 0 <= v <= config.supply() for v in vals):
        raise DialPeakError(f"--vctrl '{text}': every Vctrl inside 0 .. {config.supply():g} V")
    return vals


@dataclass
class Row:
    cand: sizing.Candidate
    corner: str
    vctrls: list[float]
    with_r: bool = False
    points: dict = field(default_factory=dict)      # mcode -> [trim.CodePoint] (pcode = index into vctrls)
    static: sizing.Static | None = None
    sources: list = field(default_factory=list)     # headroom.Source, each at its worst point

    def pick(self, mcode: int) -> trim.CodePoint:
        return trim.pick(self.points[mcode])

    def vctrl(self, p: trim.CodePoint) -> float:
        return self.vctrls[p.pcode]

    @property
    def least_source(self):
        return min(self.sources, key=lambda s: s.margin)


def _mcodes() -> tuple[int, int]:
    m = config.design()["mod_codes"]
    return m["imod_8ma"], m["imod_2ma"]


def run(cands: list[sizing.Candidate], build_dir: Path | None, corners, vctrls: list[float], k: float = 1.0,
        out: Path | None = None, with_r: bool = False) -> list[Row]:
    """Every candidate at every corner (module doc); all runs asked for at once. with_r: each candidate a second time
    with the build's drive-to-load resistance on its stage nets and the pre-driver's outputs (sizing.stage_r)."""
    out = out or config.BUILD_DIR / "netlist" / "model"
    wirings = {c.name: sizing.wiring_from_build(build_dir, c) if build_dir is not None else None for c in corners}
    if with_r and build_dir is None:
        raise DialPeakError("the wiring's resistance comes from a build: give one")
    jobs, meta = [], []
    rows: dict[tuple[str, str, bool], Row] = {}
    for cand in cands:
        for c in corners:
            for r_on in ((False, True) if with_r else (False,)):
                w = wirings[c.name]
                r_nets = sizing.stage_r(build_dir, c, cand.stages) if r_on else None
                tag = f"{cand.name}-{c.name}" + ("-r" if r_on else "")
                key = (cand.name, c.name, r_on)
                base = sizing.model_lane(dataclasses.replace(cand, name=tag), out, w, k,
                                         r_nets=r_nets)
                rows[key] = Row(cand, c.name, vctrls, r_on)
                jobs += [sizing.op_job(base, c, tag), headroom.job(c, base, f"sizing-{tag}")]
                meta += [("op", key, None, None), ("hr", key, None, None)]
                for i, v in enumerate(vctrls):
                    lane = sizing.model_lane(dataclasses.replace(cand, name=f"{tag}-v{v:g}"),
                                             out, w, k, vctrl=v, r_nets=r_nets)
                    for m in _mcodes():
                        jobs.append(eye.job(c, 0, m, tag=f"sizing-{tag}-v{v:g}-m{m}", extra={"LANE": lane}))
                        meta.append(("eye", key, i, m))
    results = ngspice.run_all(jobs)
    eyes = {}
    for (kind, key, i, m), r in zip(meta, results):
        row = rows[key]
        if kind == "op":
            row.static = sizing.op_measure(r)
        elif kind == "hr":
            row.sources = headroom.measure(r)
        else:
            eyes.setdefault((key, m), []).append((i, eye.measure(r)))
    for (key, m), runs in eyes.items():
        row = rows[key]
        imod = row.static.imod[(m, 200)]
        row.points[m] = [trim.CodePoint(i, e, imod) for i, e in sorted(runs, key=lambda x: x[0])]
    return list(rows.values())


def _f(v, fmt: str, none: str = "-") -> str:
    return none if v is None or (isinstance(v, float) and not np.isfinite(v)) else format(v, fmt)


def _wiring(r: Row) -> str:
    c = "C" if r.cand.stage_c == 1.0 else f"C (stage outputs x {r.cand.stage_c:g})"
    return c + (" + R" if r.with_r else "")


def table_lines(rows: list[Row]) -> list[str]:
    m8, m2 = _mcodes()
    vin = config.spec_row("input")["limit"]["vppd"]
    out = [f"| candidate | stages | corner | wiring | 8 mA: Vctrl, eye, Dj | 2 mA: Vctrl, eye, Dj | best eye 8 / 2 mA | "
           f"Imod code 15 at {vin:g} / {sizing.VPPD_LOW} mVppd (mA) | Imod code 0 (mA) | output pair share | "
           "power at 8 mA (mW) | least current-source VDS - VDSAT |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        cells = []
        for m in (m8, m2):
            p = r.pick(m)
            cells.append(f"{r.vctrl(p):.3g} V, {_f(p.height_pct, '.1f')} %, {_f(p.dj, '.3f')} UI"
                         + ("" if p.passes else " (fails)"))
        best = " / ".join(_f(max(q.height_pct for q in r.points[m]), ".1f") for m in (m8, m2))
        s = r.static
        ls = r.least_source
        p8 = r.pick(m8)
        out.append(f"| {r.cand.name} | {r.cand.stages} | {r.corner} | {_wiring(r)} | {cells[0]} | {cells[1]} | {best} % | "
                   f"{s.imod[(m8, round(vin))] * 1e3:.2f} / {s.imod[(m8, sizing.VPPD_LOW)] * 1e3:.2f} | "
                   f"{s.imod[(m2, round(vin))] * 1e3:.2f} | {s.share[(m8, round(vin))]:.2%} | {p8.run.power_w * 1e3:.2f} | "
                   f"{ls.margin * 1e3:.0f} mV ({ls.cell} {ls.device}) |")
    return out


def print_table(rows: list[Row]) -> None:
    t = Table(title="stage count and sizes on the sizing model (wiring C; C + R: with the drive-to-load R)")
    lines = table_lines(rows)
    for col in lines[0].strip("|").split("|"):
        t.add_column(col.strip())
    for line in lines[2:]:
        t.add_row(*[c.strip() for c in line.strip("|").split("|")])
    console.print(t)


def report(rows: list[Row], path: Path, head: list[str]) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    return config.write_whole(path, "\n".join(head + [""] + table_lines(rows)) + "\n")
