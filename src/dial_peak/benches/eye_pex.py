"""eye --pex: the built lane's R-C netlist in the eye deck in place of the schematic lane, beside the schematic lane.

For every corner the R-C netlist is the build's extraction at the R-C corner paired with it (spec/process.yaml
rc_styles), simplified and solved as spec/process.yaml `extraction` says (pex.lane_extracted); nothing else of the
deck changes: stimulus, package and load, models, codes. Each level is trimmed on its own as a tester trims a part:
the crossing-point (offset) code first, with the input idle, then the peaking code.

  8 mA   at each corner a walk over the peaking codes (trim.search) from the schematic lane's pick
  2 mA   at each corner a walk from the extracted lane's 8 mA pick: each set Imod has its own pick, as the schematic
         lane's trim gives it (benches/eye, trim.hold)
Where no code a walk ran passes both rows, every code is run, so the table shows that none does.

Each code the extracted lane ran is also run on the schematic lane (its own offset code), so the table sets the two
side by side. The extracted picks are held against the rows (bench eye-pex); a failing row is listed in
spec/open.yaml. Plot: both eyes at each corner's extracted pick."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.figure import Figure
import numpy as np

from .. import config, gates, ngspice, pex, trim
from ..gates import Check
from ..report import console, plotting, save_plot
from . import eye, offset

BENCH = "eye-pex"
TAG = "-pex"


@dataclass
class Sides:
    """One corner and set modulation: the points run on each level, by peaking code, and each level's pick."""
    corner: str
    label: str                     # '8 mA' / '2 mA'
    mcode: int
    style: str                     # the R-C corner of the extracted lane
    sch: dict[int, trim.CodePoint] = field(default_factory=dict)
    pex: dict[int, trim.CodePoint] = field(default_factory=dict)

    @property
    def sch_pick(self) -> trim.CodePoint:
        return trim.pick(list(self.sch.values()))

    @property
    def pex_pick(self) -> trim.CodePoint:
        return trim.pick(list(self.pex.values()))


@dataclass
class PexEye:
    build: Path
    lanes: dict[str, Path]                       # corner -> the extracted lane netlist the decks include
    offsets: dict[str, dict[str, offset.OffsetTrim]]   # 'sch' / 'pex' -> corner -> crossing-point trim
    sides: list[Sides]
    checks: list[Check]


def _points(c, mcode: int, codes, lane, ocode: int, load: str, rate: float, tag: str) -> list[trim.CodePoint]:
    return trim.sweep([c], mcode, codes, load, rate, lane=lane, tag=tag, ocodes={c.name: ocode})[c.name]


def run(corners, codes=range(16), imods=None, load: str = "osa", rate: float | None = None,
        build_dir: Path | None = None, picks: dict[tuple[str, str], int] | None = None) -> PexEye:
    """picks: instead of the walks, run only this peaking code at each (corner, Imod label), e.g. ('ss85', '2 mA'),
    on both levels: the CI's form, at each corner's and Imod's pick of a full run."""
    rate = rate or config.bit_rate()
    imods = imods or trim.imod_codes("both")
    codes = sorted(set(codes))
    if picks is not None and (lack := [f"{c.name} {label}" for c in corners for label, _ in imods
                                       if (c.name, label) not in picks]):
        raise config.DialPeakError(f"eye --pex: no pick given for {', '.join(lack)}")
    build_dir, lanes = pex.built_lanes(corners, build_dir)
    for c in corners:
        console.print(f"{c.name}: extracted lane {lanes[c.name].name} ({config.rc_style(c)})")

    # crossing-point trims of both levels, idle input
    jobs = ([offset.job(c, c.name) for c in corners]
            + [offset.job(c, c.name + TAG, lane=lanes[c.name]) for c in corners])
    trims = [offset.measure(r) for r in ngspice.run_all(jobs)]
    offs = {"sch": {t.corner: t for t in trims[:len(corners)]}, "pex": {t.corner: t for t in trims[len(corners):]}}
    checks = offset.checks_for(trims[len(corners):], bench="offset-pex")
    for t in trims[len(corners):]:
        console.print(f"offset trim, extracted, {t.corner}: code {t.code:+d} (idle {t.untrimmed_a*1e3:+.3f} mA at "
                      f"code 0, {t.residual_a*1e3:+.3f} mA at the pick)")

    def level(c, mcode, cs, which):
        lane = lanes[c.name] if which == "pex" else None
        return _points(c, mcode, cs, lane, offs[which][c.name].code, load, rate, TAG if which == "pex" else "")

    def both(c, mcode, cs):
        """These codes on both levels at once; the extracted lane's points returned, the schematic's kept."""
        if not cs:
            return [], []
        got = ngspice.batch({w: (lambda w=w: level(c, mcode, cs, w)) for w in ("pex", "sch")})
        return got["pex"], got["sch"]

    first_label, first_mcode = imods[-1] if len(imods) > 1 else imods[0]   # 8 mA when both are asked
    sides: dict[tuple[str, str], Sides] = {}

    def walk(c, label, mcode, start=None):
        """One level's walk at one corner: from `start` (the 8 mA extracted pick), or for the first level from the
        schematic lane's own pick (itself a walk from the middle of the codes)."""
        s = Sides(c.name, label, mcode, config.rc_style(c))
        if picks is not None:
            px, sx = both(c, mcode, [picks[(c.name, label)]])
            s.pex, s.sch = {p.pcode: p for p in px}, {p.pcode: p for p in sx}
            return s
        if start is None:
            for p in trim.search(lambda cs: level(c, mcode, cs, "sch"), codes, codes[len(codes) // 2]):
                s.sch[p.pcode] = p
            start = s.sch_pick.pcode

        def run_codes(cs):
            todo = [x for x in cs if x not in s.pex]
            px, sx = both(c, mcode, todo)
            s.sch.update({p.pcode: p for p in sx})
            s.pex.update({p.pcode: p for p in px})
            return [s.pex[x] for x in cs]
        trim.search(run_codes, codes, start)
        if not any(p.passes for p in s.pex.values()):
            console.print(f"{c.name}, {label}: no code of the walk passes both rows: every code is run")
            run_codes(codes)
        return s
    walked = ngspice.batch({c.name: (lambda c=c: walk(c, first_label, first_mcode)) for c in corners})
    for c in corners:
        sides[(c.name, first_label)] = walked[c.name]
    for label, mcode in imods:
        if label == first_label:
            continue
        got = ngspice.batch({c.name: (lambda c=c, label=label, mcode=mcode: walk(
            c, label, mcode, sides[(c.name, first_label)].pex_pick.pcode)) for c in corners})
        for c in corners:
            sides[(c.name, label)] = got[c.name]

    labels = [first_label] + [label for label, _ in imods if label != first_label]
    ordered = [sides[(c.name, label)] for label in labels for c in corners]
    for s in ordered:
        best = s.pex_pick
        cond = (f"{s.label}, {load}, extracted at {s.style}, modulation code {s.mcode}, peaking code {best.pcode}, "
                f"offset code {best.ocode:+d}")
        checks += best.checks(cond, bench=BENCH)
        if s.mcode == config.design()["mod_codes"]["imod_8ma"] and load == "osa":
            checks.append(eye.power_check(best.run, cond, bench=BENCH))
        checks.append(eye.soa_check(best.run, cond, bench=BENCH))
    result = PexEye(Path(build_dir), lanes, offs, ordered, checks)
    print_table(result)
    write_report(result)
    plot(result)
    return result


def rows(result: PexEye) -> list[dict]:
    """One row a (corner, Imod, code) the extracted lane ran: both levels' figures side by side."""
    out = []
    for s in result.sides:
        sp, pp = s.sch_pick.pcode, s.pex_pick.pcode
        for code in sorted(s.pex):
            p, q = s.pex[code], s.sch.get(code)
            out.append({"corner": s.corner, "imod": s.label, "code": code, "style": s.style,
                        "sch_eye_pct": q.height_pct if q else None, "sch_dj_ui": q.dj if q else None,
                        "sch_power_mw": q.run.power_w * 1e3 if q else None,
                        "pex_eye_pct": p.height_pct, "pex_dj_ui": p.dj, "pex_power_mw": p.run.power_w * 1e3,
                        "pex_imod_ma": p.imod * 1e3, "sch_imod_ma": q.imod * 1e3 if q else None,
                        "pex_ocode": p.ocode, "sch_ocode": q.ocode if q else None,
                        "pex_passes": p.passes, "sch_passes": q.passes if q else None,
                        "picks": (("extracted" if code == pp and len(s.pex) > 1 else "")
                                  + (" schematic" if code == sp and len(s.sch) > 1 else ""))})
    return out


def _f(v, fmt):
    return "-" if v is None or not np.isfinite(v) else format(v, fmt)


def print_table(result: PexEye) -> None:
    from rich.table import Table
    t = Table(title="eye, schematic and extracted lane side by side (eye in % of each level's own 2 x Imod)")
    for col in ("corner", "Imod", "code", "R-C corner", "sch eye %", "sch Dj UI", "ext eye %", "ext Dj UI",
                "eye change", "sch mW", "ext mW", "picked"):
        t.add_column(col)
    for r in rows(result):
        d = (r["pex_eye_pct"] - r["sch_eye_pct"]) if r["sch_eye_pct"] is not None else None
        t.add_row(r["corner"], r["imod"], str(r["code"]), r["style"], _f(r["sch_eye_pct"], ".1f"),
                  _f(r["sch_dj_ui"], ".3f"), _f(r["pex_eye_pct"], ".1f"), _f(r["pex_dj_ui"], ".3f"), _f(d, "+.1f"),
                  _f(r["sch_power_mw"], ".2f"), _f(r["pex_power_mw"], ".2f"), r["picks"].strip())
    console.print(t)


def write_report(result: PexEye) -> Path:
    hmin, jmax = config.spec_row("eye_height")["limit"]["min"], config.spec_row("dj")["limit"]["max"]
    lines = ["# eye, schematic and extracted lane (dial-peak bench eye --pex)", "",
             f"Build: {result.build}. Rows: eye height >= {hmin:g} % of 2 x Imod, Dj <= {jmax:g} UI. Each level has "
             "its own crossing-point trim and its own static Imod (modulation bench on that level).", "",
             "| corner | R-C corner | offset code sch / ext |", "|---|---|---|"]
    for c, t in result.offsets["pex"].items():
        lines.append(f"| {c} | {config.rc_style(config.corners(c)[0])} | {result.offsets['sch'][c].code:+d} / "
                     f"{t.code:+d} |")
    lines += ["", "| corner | Imod | code | sch eye % | sch Dj UI | ext eye % | ext Dj UI | sch mW | ext mW | "
              "ext Imod mA | picked |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows(result):
        lines.append(f"| {r['corner']} | {r['imod']} | {r['code']} | {_f(r['sch_eye_pct'], '.1f')} | "
                     f"{_f(r['sch_dj_ui'], '.3f')} | {_f(r['pex_eye_pct'], '.1f')} | {_f(r['pex_dj_ui'], '.3f')} | "
                     f"{_f(r['sch_power_mw'], '.2f')} | {_f(r['pex_power_mw'], '.2f')} | {_f(r['pex_imod_ma'], '.3f')} | "
                     f"{r['picks'].strip()} |")
    path = config.BUILD_DIR / "reports" / "eye-pex.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    config.write_whole(path, "\n".join(lines) + "\n")
    console.print(f"report: {path}")
    return path


@plotting
def plot(result: PexEye) -> None:
    """Both eyes at each corner's extracted pick (the top modulation asked for), schematic above extracted."""
    first = result.sides[: len(result.offsets["pex"])]
    fig = Figure(figsize=(4.6 * len(first), 7.2))
    axes = fig.subplots(2, len(first), squeeze=False)
    for k, s in enumerate(first):
        code = s.pex_pick.pcode
        for row, (what, p) in enumerate((("schematic", s.sch.get(code)), (f"extracted, {s.style}", s.pex[code]))):
            ax = axes[row][k]
            if p is None or p.run.eye is None:
                ax.set_title(f"{s.corner} {what}: no eye")
                continue
            r = p.run
            ui = 1 / r.rate
            keep = r.t >= r.settle_bits * ui
            phase = ((r.t[keep] / ui - r.eye.centre_ui + 1.0) % 2.0) - 1.0
            ax.plot(phase, r.y[keep] * 1e3, ",", alpha=0.6)
            temp = config.corners(s.corner)[0].temp
            ax.set(title=f"{s.corner} ({temp:g} C), {s.label}, code {code}, offset {p.ocode:+d}\n{what}: "
                         f"{p.height_pct:.1f} %, Dj {p.dj:.3f} UI", xlabel="time (UI, 0 = eye centre)",
                   ylabel="load current (mA)")
            ax.grid(True, alpha=0.3)
    fig.tight_layout()
    save_plot(fig, "eye_pex", dpi=100)
    console.print(f"eye diagrams: {config.BUILD_DIR / 'plots' / 'eye_pex.png'}")
