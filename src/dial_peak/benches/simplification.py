"""simplification: the settings the extracted lane is simulated with, held to the unsimplified R-C netlist.

The benches simulate the built lane's R-C netlist simplified as spec/process.yaml `extraction` says (resistors below
r_short_ohm shorted, none on the nets of r_short_apart). This bench runs the same decks on the netlist with no
simplification at all (the reference) and on each setting asked, at each corner's R-C corner and the peaking codes
asked, and sets the figures side by side in the unit of each row:

  eye     height in % of the netlist's own 2 x Imod, and Dj (UI): 8 mA (modulation code 15), OSA load, 5 Gbps
          PRBS-7, the reference's crossing-point (offset) code at that corner for every setting
  Imod    the static modulation current at modulation codes 0 and 15 (modulation deck, DC)
  power   the mean supply power of the eye run

A setting holds where every figure at every corner and code is within spec/process.yaml `extraction.hold` of the
reference (eye in points of 2 x Imod, Dj in UI, Imod and power in % of the reference's). Each run's wall time is
read back from its stored folder (ngspice.WALL): the cost of a transient per setting, a figure, never a verdict.
Report: build/reports/simplification.md and .json."""
from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import config, ngspice, pex
from ..config import DialPeakError
from ..report import console
from . import eye, modulation, offset

BENCH = "simplification"
MOD_CODES = (0, 15)        # the static Imod compared: the DAC's ends


@dataclass(frozen=True)
class Setting:
    r_short: float                     # ohm: resistors below it shorted (0: none)
    apart: tuple[str, ...] = ()        # nets whose resistors are never shorted
    reduce: float = 0.0                # s: then the network reduced below this time constant (0: not reduced)

    @property
    def name(self) -> str:
        if self.r_short <= 0 and self.reduce <= 0:
            return "unsimplified"
        return (f"R < {self.r_short:g} ohm shorted" + (f", none on {', '.join(self.apart)}" if self.apart else "")
                + (f", reduced below {self.reduce:g} s" if self.reduce > 0 else ""))

    @property
    def slug(self) -> str:
        # no '.' in it: it names folders and the netlist <folder>.spice (a '.' would be read as a suffix)
        head = "r0" if self.r_short <= 0 else f"r{self.r_short:g}".replace(".", "p").replace("-", "m")
        tail = f"-tau{self.reduce * 1e15:g}fs".replace(".", "p") if self.reduce > 0 else ""
        return (head + "".join(f"-{n}" for n in self.apart) + tail).replace("#", "")

    def as_settings(self) -> dict:
        return {"r_short_ohm": self.r_short, "r_short_apart": self.apart, "reduce_tau_s": self.reduce}


REFERENCE = Setting(0.0)
# Every resistor shorted: the netlist whose operating point starts the unsimplified one's (modulation.jobs seed). Its
# nodes are the nets' own; it depends on the extracted netlist alone, not on the spec's settings, so a planted copy of
# spec/ leaves the unsimplified runs as they were (stored once, reused).
SEED = Setting(float("inf"))


def parse_settings(text: str) -> list[Setting]:
    """'0.3,0.3/vss+vdd,0.1' -> settings (limit in ohm, optionally '/' and the nets kept apart joined by '+')."""
    out = []
    for part in filter(None, (p.strip() for p in text.split(","))):
        limit, sep, nets = part.partition("/")
        try:
            r = float(limit)
        except ValueError:
            r = -1.0
        apart = tuple(nets.split("+")) if sep else ()
        if not (r >= 0 and np.isfinite(r)) or not all(re.fullmatch(r"[\w.#]+", n) for n in apart):
            raise DialPeakError(f"--settings '{part}': give <ohm>[/<net>+<net>...], e.g. 0.3 or 0.3/vss+vdd")
        out.append(Setting(r, apart))
    if not out:
        raise DialPeakError("--settings: no setting given (e.g. 0.3,0.3/vss+vdd)")
    return out


def setting_of_spec() -> Setting:
    s = pex.settings()
    return Setting(s["r_short_ohm"], tuple(s["r_short_apart"]), s["reduce_tau_s"])


@dataclass
class Point:
    setting: str
    corner: str
    code: int | None                  # peaking code of the eye run; None for the DC-only row
    imod0_a: float
    imod15_a: float
    eye_pct: float | None = None
    dj_ui: float | None = None
    power_w: float | None = None
    eye_seconds: float | None = None  # the eye transient's wall time when it ran


@dataclass
class Netlist:
    setting: str
    corner: str
    path: str
    counts: dict                      # extraction.account of the simplified netlist


@dataclass
class Result:
    build: str
    settings: list[str]
    ocodes: dict[str, int]
    netlists: list[Netlist] = field(default_factory=list)
    points: list[Point] = field(default_factory=list)
    misses: dict[str, list[str]] = field(default_factory=dict)      # setting -> what is past the bounds


def bounds() -> dict[str, float]:
    b = config.process()["extraction"]["hold"]
    return {k: float(b[k]) for k in ("eye_pct", "dj_ui", "imod_pct", "power_pct")}


def judge(ref: list[Point], got: list[Point], lim: dict[str, float]) -> list[str]:
    """What of `got` lies past the bounds from the reference point of the same corner and code (an empty list:
    it holds). A point the reference lacks, a figure missing on either side, or no point at all is a miss: a
    check over nothing is no pass."""
    if not got:
        return ["no point measured"]
    at = {(p.corner, p.code): p for p in ref}
    out = []
    for p in got:
        r = at.get((p.corner, p.code))
        where = f"{p.corner}" + (f" code {p.code}" if p.code is not None else "")
        if r is None:
            out.append(f"{where}: no reference point")
            continue
        for name, a, b in (("Imod code 0", p.imod0_a, r.imod0_a), ("Imod code 15", p.imod15_a, r.imod15_a)):
            if not (np.isfinite(a) and np.isfinite(b) and b != 0):
                out.append(f"{where}: {name} not measured")
            elif abs(a / b - 1) * 100 > lim["imod_pct"]:
                out.append(f"{where}: {name} {a*1e3:.4f} mA against {b*1e3:.4f} ({(a/b-1)*100:+.2f} %)")
        if p.code is None:
            continue
        figs = (("eye", p.eye_pct, r.eye_pct), ("Dj", p.dj_ui, r.dj_ui), ("power", p.power_w, r.power_w))
        if any(v is None or not np.isfinite(v) for _, a, b in figs for v in (a, b)):
            out.append(f"{where}: a figure of the eye run not measured")
            continue
        if abs(p.eye_pct - r.eye_pct) > lim["eye_pct"]:
            out.append(f"{where}: eye {p.eye_pct:.2f} % against {r.eye_pct:.2f} ({p.eye_pct - r.eye_pct:+.2f} points)")
        if abs(p.dj_ui - r.dj_ui) > lim["dj_ui"]:
            out.append(f"{where}: Dj {p.dj_ui:.4f} UI against {r.dj_ui:.4f} ({p.dj_ui - r.dj_ui:+.4f})")
        if abs(p.power_w / r.power_w - 1) * 100 > lim["power_pct"]:
            out.append(f"{where}: power {p.power_w*1e3:.3f} mW against {r.power_w*1e3:.3f} "
                       f"({(p.power_w / r.power_w - 1) * 100:+.2f} %)")
    return out


def netlists(build_dir: Path, corners, settings: list[Setting]) -> dict[tuple[str, str], Path]:
    """(setting slug, corner) -> the wrapped lane at that corner's R-C corner, simplified by that setting (held to the
    layout's LVS netlist; SEED, with every resistor shorted, is held to hold capacitors only)."""
    from .. import build
    out = {}
    for c in corners:
        rc = pex.lane_rc(build_dir, c)
        for s in settings:
            folder = config.BUILD_DIR / "netlist" / "pex" / f"lane_rc_{config.rc_tag(config.rc_style(c))}_{s.slug}"
            out[(s.slug, c.name)] = pex.lane_wrapped(rc, Path(build_dir) / f"{build.TOP}.spice", config.rc_style(c),
                                                     c.name, folder, setting=s.as_settings(),
                                                     need=("capacitors",) if s == SEED else ("resistors", "capacitors"))
    return out


def run(build_dir: Path, corners, codes: dict[str, list[int]], settings: list[Setting]) -> Result:
    """codes: corner -> the peaking codes of the eye runs (none: the static Imod only)."""
    from ..verify import extraction
    from .. import build
    settings = [REFERENCE] + [s for s in settings if s != REFERENCE]
    lanes = netlists(build_dir, corners, settings)
    res = Result(str(build_dir), [s.name for s in settings], {})
    for (slug, corner), path in lanes.items():
        s = next(x for x in settings if x.slug == slug)
        sim = path.parent / path.name[:-len(".spice")] / f"{build.TOP}_rc_{'red' if s.reduce > 0 else 'sim'}.spice"
        res.netlists.append(Netlist(s.name, corner, str(path), asdict(extraction.account(sim))))
        console.print(f"{corner}, {s.name}: {extraction.account(sim).line()}")
    # the reference's crossing-point trim at each corner with eye runs, for every setting's eye runs
    eyed = [c for c in corners if codes.get(c.name)]
    trims = [offset.measure(r) for r in ngspice.run_all(
        [offset.job(c, f"{c.name}-sim-{REFERENCE.slug}", lane=lanes[(REFERENCE.slug, c.name)]) for c in eyed])
             ] if eyed else []
    res.ocodes = {t.corner: t.code for t in trims}
    rate = config.bit_rate()
    m15 = config.design()["mod_codes"]["imod_8ma"]
    jobs, keys = [], []
    # the unsimplified netlist's operating points start from those of the netlist with every resistor shorted
    # (modulation.jobs: seed)
    seeds = {c: p for (slug, c), p in netlists(build_dir, corners, [SEED]).items()}
    for s in settings:
        for c in corners:
            lane = lanes[(s.slug, c.name)]
            jobs += modulation.jobs([c], codes=list(MOD_CODES), lane=lane, tag=f"-sim-{s.slug}",
                                    seed=seeds if s == REFERENCE else None)
            keys.append((s, c, None))
            for code in codes.get(c.name, []):
                jobs.append(eye.job(c, code, m15, "osa", rate, extra={"LANE": lane}, ocode=res.ocodes[c.name],
                                    tag=f"{c.name}-p{code}-m{m15}-osa-sim-{s.slug}"))
                keys.append((s, c, code))
    console.print(f"{len(jobs)} runs: {len(settings)} netlists x {len(corners)} corners, the static Imod and "
                  f"{sum(len(codes.get(c.name, [])) for c in corners)} eye runs a netlist")
    results = ngspice.run_all(jobs)
    imods = {}
    for (s, c, code), r in zip(keys, results):
        if code is None:
            m = modulation.measure(r)
            got = dict(zip(m["codes"], m["imod"]))
            if sorted(got) != sorted(MOD_CODES):
                raise DialPeakError(f"{BENCH}: {r.job.tag}: the modulation deck printed codes {sorted(got)}")
            imods[(s.slug, c.name)] = got
            res.points.append(Point(s.name, c.name, None, got[0], got[15]))
    for (s, c, code), r in zip(keys, results):
        if code is None:
            continue
        run_ = eye.measure(r)
        i0, i15 = imods[(s.slug, c.name)][0], imods[(s.slug, c.name)][15]
        res.points.append(Point(s.name, c.name, code, i0, i15, eye.height_pct(run_, i15), eye.dj(run_),
                                run_.power_w, r.ran_seconds))
    ref = [p for p in res.points if p.setting == REFERENCE.name]
    lim = bounds()
    for s in settings[1:]:
        res.misses[s.name] = judge(ref, [p for p in res.points if p.setting == s.name], lim)
    print_table(res)
    write_report(res)
    return res


def _f(v, fmt):
    return "-" if v is None or not np.isfinite(v) else format(v, fmt)


def rows(res: Result) -> list[list[str]]:
    ref = {(p.corner, p.code): p for p in res.points if p.setting == REFERENCE.name}
    out = []
    for p in res.points:
        r = ref.get((p.corner, p.code))
        d = lambda a, b, k=1.0: None if a is None or b is None else (a - b) * k
        rel = lambda a, b: None if a is None or b is None or not b else (a / b - 1) * 100
        out.append([p.setting, p.corner, "DC" if p.code is None else str(p.code),
                    _f(p.imod0_a * 1e3, ".4f"), _f(p.imod15_a * 1e3, ".4f"),
                    _f(rel(p.imod15_a, r.imod15_a) if r else None, "+.2f"),
                    _f(p.eye_pct, ".2f"), _f(d(p.eye_pct, r.eye_pct) if r else None, "+.2f"),
                    _f(p.dj_ui, ".4f"), _f(d(p.dj_ui, r.dj_ui) if r else None, "+.4f"),
                    _f(p.power_w * 1e3 if p.power_w is not None else None, ".3f"),
                    _f(rel(p.power_w, r.power_w) if r else None, "+.2f"), _f(p.eye_seconds, ".0f")])
    return out


COLUMNS = ("setting", "corner", "code", "Imod 0 mA", "Imod 15 mA", "Imod 15 change %", "eye %", "eye change",
           "Dj UI", "Dj change", "power mW", "power change %", "transient s")


def print_table(res: Result) -> None:
    from rich.table import Table
    t = Table(title="extraction settings against the unsimplified R-C netlist (eye in % of each netlist's own 2 x Imod)")
    for col in COLUMNS:
        t.add_column(col)
    for r in rows(res):
        t.add_row(*r)
    console.print(t)
    for name, miss in res.misses.items():
        console.print(f"{name}: " + ("holds at every corner and code" if not miss else "misses: " + "; ".join(miss)))


def write_report(res: Result) -> Path:
    lim = bounds()
    lines = ["# extraction settings against the unsimplified R-C netlist (dial-peak bench simplification)", "",
             f"Build: {res.build}. Bounds (spec/process.yaml extraction.hold): eye within {lim['eye_pct']:g} % of "
             f"2 x Imod, Dj within {lim['dj_ui']:g} UI, static Imod and power within {lim['imod_pct']:g} % and "
             f"{lim['power_pct']:g} %. Offset codes (the reference's trim): "
             + ", ".join(f"{k} {v:+d}" for k, v in res.ocodes.items()) + ".", "",
             "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(r) + " |" for r in rows(res)]
    lines += ["", "| netlist | corner | account |", "|---|---|---|"]
    lines += [f"| {n.setting} | {n.corner} | {n.counts['resistors']} R, {n.counts['capacitors']} C, "
              f"{n.counts['nodes']} nodes |" for n in res.netlists]
    lines += ["", "## Verdicts", ""]
    lines += [f"- {name}: " + ("holds at every corner and code" if not miss else "misses: " + "; ".join(miss))
              for name, miss in res.misses.items()]
    path = config.BUILD_DIR / "reports" / "simplification.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    config.write_whole(path, "\n".join(lines) + "\n")
    config.write_whole(path.with_suffix(".json"), json.dumps(asdict(res), indent=1, default=str) + "\n")
    console.print(f"report: {path}")
    return path
