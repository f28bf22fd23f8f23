"""method: the eye transient's method (settling, largest step, saved vectors, the R-C network's reduction) held to the
reference method, on both levels, in each row's unit.

A method is the reference (spec/design.yaml eye_method_reference: the method before issue 44) with some of its
settings changed: `save` (the deck keeps only the vectors the bench reads), `settle=N` (settling bits), `step=X`
(largest internal step, s; '6p' is 6 ps), `reduce=X` (the extracted lane's R-C network reduced below time constant
X, s: extraction.reduce), `lib=section` (the deck reads its corner's section of the model library alone,
ngspice.model_library), `presettle=N/X` (a settling run of N bits, largest step X, hands its final state to the eye
run: ngspice.handover; with settle=M, the eye run's own settling bits after it); joined by '+' ('settle=64+step=6p+save'), or `spec` (spec/design.yaml's method with
spec/process.yaml's reduction: the one the benches run). Each method runs, at each corner and level (the schematic
lane; the built lane's R-C netlist at the paired R-C corner, simplified as spec/process.yaml says):

  eye     8 mA and 2 mA (modulation codes 15 and 0), OSA load, 5 Gbps PRBS-7, at the level's codes asked (each
          corner's pick and a neighbour), the reference netlist's crossing-point (offset) code: eye height in % of
          the netlist's own 2 x Imod, Dj, mean supply power; ngspice's own accounting (rusage) and wall time
  Imod    the static modulation current at codes 0 and 15 of each netlist (modulation deck, DC)

A method holds where every figure is within spec/design.yaml method_hold of the reference's at the same point ('alone'
for a method that changes one setting, 'together' for more) and no row's verdict (eye height, Dj) changes. Wall times
are costs, never verdicts. Report: build/reports/method.md and .json."""
from __future__ import annotations

import json
import re
import statistics
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import config, gates, ngspice, pex
from ..config import DialPeakError
from ..report import console
from . import eye, modulation, offset

BENCH = "method"
LEVELS = ("sch", "pex")
LEVEL_NAMES = {"sch": "schematic", "pex": "extracted"}
MOD_CODES = (0, 15)
IMODS = {15: "8 mA", 0: "2 mA"}


@dataclass(frozen=True)
class Method:
    name: str
    settle_bits: int
    tran_max_step: float
    eye_save: str
    reduce_tau_s: float
    model_lib_read: str = "whole"
    presettle_bits: int = 0
    presettle_max_step: float = 3.0e-12

    @property
    def slug(self) -> str:
        return re.sub(r"[^\w-]+", "_", self.name)

    @property
    def eye(self) -> dict:
        return eye.method(settle_bits=self.settle_bits, tran_max_step=self.tran_max_step, eye_save=self.eye_save,
                          presettle_bits=self.presettle_bits, presettle_max_step=self.presettle_max_step,
                          model_lib_read=self.model_lib_read)

    def changed(self, ref: "Method") -> list[str]:
        """The settings it changes from the reference."""
        return [k for k in ("settle_bits", "tran_max_step", "eye_save", "reduce_tau_s", "model_lib_read",
                            "presettle_bits", "presettle_max_step") if getattr(self, k) != getattr(ref, k)]


def reference() -> Method:
    r = config.design()["eye_method_reference"]
    return Method("reference", int(r["settle_bits"]), float(r["tran_max_step"]), str(r["eye_save"]),
                  float(r["reduce_tau_s"]), str(r["model_lib_read"]), int(r["presettle_bits"]),
                  float(r["presettle_max_step"]))


def of_spec() -> Method:
    d = config.design()
    return Method("spec", int(d["settle_bits"]), float(d["tran_max_step"]), str(d["eye_save"]),
                  float(pex.settings()["reduce_tau_s"]), str(config.process()["model_lib_read"]),
                  int(d["presettle_bits"]), float(d["presettle_max_step"]))


def _seconds(text: str) -> float:
    m = re.fullmatch(r"(\d+\.?\d*(?:[eE][-+]?\d+)?)(p|f)?", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * {"p": 1e-12, "f": 1e-15, None: 1.0}[m.group(2)]


def parse(text: str) -> list[Method]:
    """'save,settle=127,step=6p,reduce=1p,settle=64+step=6p+save,presettle=254/24p+settle=16,spec' -> methods (the
    reference not among them)."""
    out = []
    for part in filter(None, (p.strip() for p in text.split(","))):
        if part == "spec":
            out.append(of_spec())
            continue
        m = asdict(reference())
        try:
            for item in part.split("+"):
                key, _, value = item.partition("=")
                if key == "save" and not value:
                    m["eye_save"] = "read"
                elif key == "settle" and re.fullmatch(r"\d+", value):
                    m["settle_bits"] = int(value)
                elif key == "step" and _seconds(value) > 0:
                    m["tran_max_step"] = _seconds(value)
                elif key == "reduce" and _seconds(value) >= 0:
                    m["reduce_tau_s"] = _seconds(value)
                elif key == "lib" and value in ngspice.LIB_READS:
                    m["model_lib_read"] = value
                elif key == "presettle" and (g := re.fullmatch(r"(\d+)/(\S+)", value)) and _seconds(g.group(2)) > 0:
                    m["presettle_bits"], m["presettle_max_step"] = int(g.group(1)), _seconds(g.group(2))
                else:
                    raise ValueError(item)
        except ValueError:
            raise DialPeakError(f"--methods '{part}': give save, settle=<bits>, step=<s>, reduce=<s>, lib=section|whole, "
                                "presettle=<bits>/<s> joined by '+' (e.g. settle=64+step=6p), or spec")
        m["name"] = part
        out.append(Method(**m))
        try:
            out[-1].eye
        except DialPeakError as e:
            raise DialPeakError(f"--methods '{part}': {e}") from None
    if not out:
        raise DialPeakError("--methods: no method given (e.g. save,settle=127,step=6p,spec)")
    return out


def parse_codes(text: str, corners) -> dict[str, dict[str, list[int]]]:
    """'pex:tt=5:6,ss85=3:4;sch:tt=7:8,ss85=4:5' -> level -> corner -> codes; every corner of every level named."""
    from .attribution import change_codes
    out = {}
    for part in filter(None, (p.strip() for p in text.split(";"))):
        level, sep, rest = part.partition(":")
        if not sep or level not in LEVELS or level in out:
            raise DialPeakError(f"--codes '{part}': give <level>:<corner>=<code>[:<code>...],... per level "
                                f"({', '.join(LEVELS)}), levels apart by ';'")
        out[level] = change_codes(rest, corners, "--codes")
        if set(out[level]) != {c.name for c in corners}:
            raise DialPeakError(f"--codes '{part}': name the codes of every corner ({', '.join(c.name for c in corners)})")
    if not out:
        raise DialPeakError("--codes: no level given (e.g. 'pex:tt=5:6;sch:tt=7:8')")
    return out


@dataclass
class Point:
    method: str
    level: str
    corner: str
    mcode: int
    code: int
    imod_a: float                     # the netlist's static Imod at mcode
    eye_pct: float
    dj_ui: float
    power_w: float
    eye_ok: bool                      # the eye height row's verdict
    dj_ok: bool                       # the Dj row's verdict
    seconds: float | None = None      # the transient's wall time when it ran
    rusage: dict = field(default_factory=dict)


@dataclass
class Result:
    build: str
    methods: list[dict]
    ocodes: dict[str, int]            # 'level corner' -> the crossing-point code of every method's eye runs
    imods: dict[str, dict] = field(default_factory=dict)    # 'method level corner' -> {code: Imod A}
    points: list[Point] = field(default_factory=list)
    misses: dict[str, list[str]] = field(default_factory=dict)
    # the reference runs read again as if they had settled fewer bits (the same waveform, the eye over the period after
    # `s` bits): 'level corner mcode code' -> {s: [eye change in points, Dj change in UI]}
    windows: dict[str, dict[int, list[float]]] = field(default_factory=dict)


def bounds(kind: str) -> dict[str, float]:
    b = config.design()["method_hold"][kind]
    return {k: float(b[k]) for k in ("eye_pct", "dj_ui", "imod_pct", "power_pct")}


# The settling is one lever however it is made: settling bits in the eye run, or a settling run (its bits and step)
# handing its state over with a few settling bits after it.
LEVER_OF = {"presettle_bits": "settle_bits", "presettle_max_step": "settle_bits"}


def kind(method: Method, ref: Method) -> str:
    """'alone' where the method changes one lever of the reference (LEVER_OF), 'together' where it changes more."""
    return "alone" if len({LEVER_OF.get(k, k) for k in method.changed(ref)}) <= 1 else "together"


def judge(ref: list[Point], got: list[Point], lim: dict[str, float]) -> list[str]:
    """What of `got` lies past the bounds from the reference point at the same level, corner, modulation and code,
    or turns a row's verdict (an empty list: it holds). A point the reference lacks, a figure not measured on
    either side, or no point at all is a miss: a check over nothing is no pass."""
    if not got:
        return ["no point measured"]
    at = {(p.level, p.corner, p.mcode, p.code): p for p in ref}
    out = []
    for p in got:
        r = at.get((p.level, p.corner, p.mcode, p.code))
        where = f"{LEVEL_NAMES.get(p.level, p.level)} {p.corner} {IMODS.get(p.mcode, p.mcode)} code {p.code}"
        if r is None:
            out.append(f"{where}: no reference point")
            continue
        figs = (p.eye_pct, r.eye_pct, p.dj_ui, r.dj_ui, p.power_w, r.power_w, p.imod_a, r.imod_a)
        if not all(v is not None and np.isfinite(v) for v in figs) or not r.power_w or not r.imod_a:
            out.append(f"{where}: a figure not measured")
            continue
        if abs(p.eye_pct - r.eye_pct) > lim["eye_pct"]:
            out.append(f"{where}: eye {p.eye_pct:.3f} % against {r.eye_pct:.3f} ({p.eye_pct - r.eye_pct:+.3f} points)")
        if abs(p.dj_ui - r.dj_ui) > lim["dj_ui"]:
            out.append(f"{where}: Dj {p.dj_ui:.4f} UI against {r.dj_ui:.4f} ({p.dj_ui - r.dj_ui:+.4f})")
        if abs(p.imod_a / r.imod_a - 1) * 100 > lim["imod_pct"]:
            out.append(f"{where}: Imod {p.imod_a*1e3:.4f} mA against {r.imod_a*1e3:.4f} "
                       f"({(p.imod_a / r.imod_a - 1) * 100:+.3f} %)")
        if abs(p.power_w / r.power_w - 1) * 100 > lim["power_pct"]:
            out.append(f"{where}: power {p.power_w*1e3:.3f} mW against {r.power_w*1e3:.3f} "
                       f"({(p.power_w / r.power_w - 1) * 100:+.3f} %)")
        if p.eye_ok != r.eye_ok:
            out.append(f"{where}: the eye height row's verdict turns ({'pass' if r.eye_ok else 'fail'} -> "
                       f"{'pass' if p.eye_ok else 'fail'})")
        if p.dj_ok != r.dj_ok:
            out.append(f"{where}: the Dj row's verdict turns ({'pass' if r.dj_ok else 'fail'} -> "
                       f"{'pass' if p.dj_ok else 'fail'})")
    return out


def lanes(build_dir: Path | None, corners, methods: list[Method]) -> dict[tuple[float, str], Path]:
    """(reduction, corner) -> the extracted lane at that corner's R-C corner, simplified as spec/process.yaml says
    and reduced at that time constant (0: not reduced)."""
    from .. import build
    out = {}
    for c in corners:
        rc = pex.lane_rc(build_dir, c)
        for tau in sorted({m.reduce_tau_s for m in methods}):
            folder = (config.BUILD_DIR / "netlist" / "pex" /
                      f"lane_rc_{config.rc_tag(config.rc_style(c))}_reduce{tau * 1e15:g}fs".replace(".", "p"))
            out[(tau, c.name)] = pex.lane_wrapped(rc, Path(build_dir) / f"{build.TOP}.spice", config.rc_style(c),
                                                  c.name, folder, setting={"reduce_tau_s": tau})
    return out


def run(build_dir: Path | None, corners, codes: dict[str, dict[str, list[int]]], methods: list[Method],
        mcodes=(15, 0)) -> Result:
    """codes: level -> corner -> the peaking codes of the eye runs (levels not named are not run)."""
    ref = reference()
    methods = [ref] + [m for m in methods if m != ref]
    if len({m.name for m in methods}) != len(methods):
        raise DialPeakError("--methods: a method named twice")
    levels = [lv for lv in LEVELS if lv in codes]
    if not levels:
        raise DialPeakError("bench method: no level to run")
    ext = lanes(build_dir, corners, methods) if "pex" in levels else {}
    lane_of = lambda lv, m, c: ext[(m.reduce_tau_s, c.name)] if lv == "pex" else None
    res = Result(str(build_dir), [dict(asdict(m), changed=m.changed(ref)) for m in methods], {})
    # crossing-point trims on the reference's netlists, for every method's eye runs (DC: no method setting moves it)
    trims = ngspice.run_all([offset.job(c, f"{c.name}-{BENCH}-{lv}", lane=lane_of(lv, ref, c))
                             for lv in levels for c in corners])
    for (lv, c), r in zip([(lv, c) for lv in levels for c in corners], trims):
        res.ocodes[f"{lv} {c.name}"] = offset.measure(r).code
    rate = config.bit_rate()
    jobs, keys = [], []
    netlists = {}
    for m in methods:
        for lv in levels:
            for c in corners:
                lane = lane_of(lv, m, c)
                nkey = (lv, c.name, str(lane))
                if nkey not in netlists:
                    netlists[nkey] = len(jobs)
                    jobs += modulation.jobs([c], codes=list(MOD_CODES), lane=lane,
                                            tag=f"-{BENCH}-{lv}-r{m.reduce_tau_s * 1e15:g}")
                    keys.append(("mod", lv, c, None, None, nkey))
                for mc in mcodes:
                    for code in codes[lv][c.name]:
                        extra = {"LANE": lane} if lane is not None else {}
                        jobs.append(eye.job(c, code, mc, "osa", rate, extra=extra, ocode=res.ocodes[f"{lv} {c.name}"],
                                            how=m.eye, tag=f"{c.name}-p{code}-m{mc}-{lv}-{BENCH}-{m.slug}"))
                        keys.append(("eye", lv, c, m, (mc, code), nkey))
    console.print(f"{len(jobs)} runs: {len(methods)} methods x {len(levels)} levels x {len(corners)} corners "
                  f"(identical decks run once)")
    results = ngspice.run_all(jobs)
    imod = {}
    for k, r in zip(keys, results):
        if k[0] == "mod":
            got = modulation.measure(r)
            imod[k[5]] = dict(zip(got["codes"], got["imod"]))
            if sorted(imod[k[5]]) != sorted(MOD_CODES):
                raise DialPeakError(f"{BENCH}: {r.job.tag}: the modulation deck printed codes {sorted(imod[k[5]])}")
    for k, r in zip(keys, results):
        if k[0] != "eye":
            continue
        _, lv, c, m, (mc, code), nkey = k
        run_ = eye.measure(r)
        im = imod[nkey][mc]
        res.imods[f"{m.name} {lv} {c.name}"] = {str(x): v for x, v in imod[nkey].items()}
        cond = f"{BENCH} {m.name}"
        eye_ok = gates.eye_height(run_.eye.height if run_.eye else float("-inf"), im, BENCH, c.name, cond).ok
        dj_ok = gates.dj(eye.dj(run_), rate, run_.eye.dcd_ui if run_.eye else None, BENCH, c.name, cond).ok
        res.points.append(Point(m.name, lv, c.name, mc, code, im, eye.height_pct(run_, im), eye.dj(run_),
                                run_.power_w, eye_ok, dj_ok, r.ran_seconds, r.rusage()))
        if m == ref and run_.eye:
            res.windows[f"{lv} {c.name} {mc} {code}"] = settling(run_, im)
    refs = [p for p in res.points if p.method == ref.name]
    for m in methods[1:]:
        res.misses[m.name] = judge(refs, [p for p in res.points if p.method == m.name], bounds(kind(m, ref)))
    print_table(res)
    write_report(res)
    return res


SETTLE_WINDOWS = (16, 32, 64, 96, 127, 160, 190, 224)


def settling(run_: eye.EyeRun, imod: float) -> dict[int, list[float]]:
    """The run's eye and Dj over the PRBS-7 period after s settling bits, for each s of SETTLE_WINDOWS below the run's
    own settling, as changes from the run's own figures (the same waveform: a run that stops after s + 127 bits
    computes the same time points up to its stop)."""
    from ..analysis import eye as eye_an
    out = {}
    for s in SETTLE_WINDOWS:
        if s >= run_.settle_bits:
            continue
        keep = run_.t < (s + eye.PATTERN_BITS) / run_.rate
        try:
            e = eye_an.analyse(run_.t[keep], run_.y[keep], eye.bits(eye.PATTERN_BITS), 1 / run_.rate, s)
        except ValueError:
            continue
        out[s] = [100 * (e.height - run_.eye.height) / (2 * imod), e.dj_ui - run_.eye.dj_ui]
    return out


def _f(v, fmt):
    return "-" if v is None or (isinstance(v, float) and not np.isfinite(v)) else format(v, fmt)


COLUMNS = ("method", "level", "corner", "Imod", "code", "eye %", "eye change", "Dj UI", "Dj change", "Imod mA",
           "Imod change %", "power mW", "power change %", "verdicts", "transient s", "time points", "peak MB")


def rows(res: Result) -> list[list[str]]:
    ref = {(p.level, p.corner, p.mcode, p.code): p for p in res.points if p.method == "reference"}
    out = []
    for p in res.points:
        r = ref.get((p.level, p.corner, p.mcode, p.code))
        d = lambda a, b: None if r is None else a - b
        rel = lambda a, b: None if r is None or not b else (a / b - 1) * 100
        out.append([p.method, LEVEL_NAMES[p.level], p.corner, IMODS.get(p.mcode, str(p.mcode)), str(p.code),
                    _f(p.eye_pct, ".2f"), _f(d(p.eye_pct, r.eye_pct) if r else None, "+.3f"),
                    _f(p.dj_ui, ".4f"), _f(d(p.dj_ui, r.dj_ui) if r else None, "+.4f"),
                    _f(p.imod_a * 1e3, ".4f"), _f(rel(p.imod_a, r.imod_a) if r else None, "+.3f"),
                    _f(p.power_w * 1e3, ".3f"), _f(rel(p.power_w, r.power_w) if r else None, "+.3f"),
                    ("eye pass" if p.eye_ok else "eye fail") + (", Dj pass" if p.dj_ok else ", Dj fail"),
                    _f(p.seconds, ".0f"), _f(p.rusage.get("timepoints"), ".0f"), _f(p.rusage.get("peak_mb"), ".0f")])
    return out


def costs(res: Result) -> list[list[str]]:
    """Per method and level, over its runs: the median transient wall time and ngspice's own accounting, and the
    wall time's ratio to the reference's median (a cost, from runs that shared the machine: a figure, no verdict)."""
    out = []
    med = lambda xs: statistics.median(xs) if xs else float("nan")
    base = {}
    for m in res.methods:
        for lv in LEVELS:
            pts = [p for p in res.points if p.method == m["name"] and p.level == lv]
            if not pts:
                continue
            ran = [p for p in pts if p.seconds is not None and p.rusage]
            wall = med([p.seconds for p in ran])
            get = lambda k: med([p.rusage[k] for p in ran])
            base.setdefault(lv, wall)
            out.append([m["name"], LEVEL_NAMES[lv], str(len(ran)), _f(wall, ".0f"), _f(wall / base[lv], ".2f"),
                        _f(get("timepoints"), ".0f") if ran else "-", _f(get("iterations"), ".0f") if ran else "-",
                        _f(get("equations"), ".0f") if ran else "-", _f(get("load_s"), ".0f") if ran else "-",
                        _f(get("factor_s"), ".0f") if ran else "-", _f(get("solve_s"), ".0f") if ran else "-",
                        _f(get("trunc_s"), ".0f") if ran else "-", _f(get("loading_s"), ".1f") if ran else "-",
                        _f(get("peak_mb"), ".0f") if ran else "-"])
    return out


def worst(values: list[float]) -> float | None:
    """The value of largest magnitude (its sign kept), None for none."""
    return max(values, key=abs) if values else None


def summary(res: Result) -> list[list[str]]:
    """Per method, level and corner: each figure's change of largest magnitude over its codes and modulations, and
    how many row verdicts turned."""
    ref = {(p.level, p.corner, p.mcode, p.code): p for p in res.points if p.method == "reference"}
    out = []
    for m in res.methods[1:]:
        for lv in LEVELS:
            for corner in dict.fromkeys(p.corner for p in res.points):
                pts = [(p, ref.get((p.level, p.corner, p.mcode, p.code))) for p in res.points
                       if p.method == m["name"] and p.level == lv and p.corner == corner]
                pts = [(p, r) for p, r in pts if r is not None]
                if not pts:
                    continue
                out.append([m["name"], LEVEL_NAMES[lv], corner, str(len(pts)),
                            _f(worst([p.eye_pct - r.eye_pct for p, r in pts]), "+.3f"),
                            _f(worst([p.dj_ui - r.dj_ui for p, r in pts]), "+.4f"),
                            _f(worst([(p.imod_a / r.imod_a - 1) * 100 for p, r in pts]), "+.3f"),
                            _f(worst([(p.power_w / r.power_w - 1) * 100 for p, r in pts]), "+.3f"),
                            str(sum((p.eye_ok != r.eye_ok) + (p.dj_ok != r.dj_ok) for p, r in pts))])
    return out


SUMMARY_COLUMNS = ("method", "level", "corner", "points", "eye change (points)", "Dj change UI", "Imod change %",
                   "power change %", "verdicts turned")
COST_COLUMNS = ("method", "level", "runs", "median transient s", "ratio", "time points", "iterations", "equations",
                "load s", "factor s", "solve s", "trunc s", "deck loading s", "peak MB")


def print_table(res: Result) -> None:
    from rich.table import Table
    for title, cols, body in (("eye methods against the reference (eye in % of each netlist's own 2 x Imod)",
                               COLUMNS, rows(res)),
                              ("each method's largest change at each corner", SUMMARY_COLUMNS, summary(res)),
                              ("cost per method (median over its runs)", COST_COLUMNS, costs(res))):
        t = Table(title=title)
        for col in cols:
            t.add_column(col)
        for r in body:
            t.add_row(*r)
        console.print(t)
    for name, miss in res.misses.items():
        console.print(f"{name}: " + ("holds at every level, corner, modulation and code" if not miss
                                     else "misses: " + "; ".join(miss)))


def write_report(res: Result) -> Path:
    ref = reference()
    lines = ["# eye methods against the reference (dial-peak bench method)", "",
             f"Build: {res.build}. Reference: settle {ref.settle_bits} bits, largest step {ref.tran_max_step:g} s, "
             f"saved vectors {ref.eye_save}, reduction {ref.reduce_tau_s:g} s, model library read {ref.model_lib_read}, "
             f"settling run {ref.presettle_bits} bits. Bounds (spec/design.yaml method_hold): "
             f"alone {bounds('alone')}, together {bounds('together')}. Offset codes (the reference netlists' trims): "
             + ", ".join(f"{k} {v:+d}" for k, v in res.ocodes.items()) + ".", "",
             "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(r) + " |" for r in rows(res)]
    lines += ["", "| " + " | ".join(SUMMARY_COLUMNS) + " |", "|" + "---|" * len(SUMMARY_COLUMNS)]
    lines += ["| " + " | ".join(r) + " |" for r in summary(res)]
    lines += ["", "| " + " | ".join(COST_COLUMNS) + " |", "|" + "---|" * len(COST_COLUMNS)]
    lines += ["| " + " | ".join(r) + " |" for r in costs(res)]
    if res.windows:
        cols = ["level", "corner", "Imod", "code"] + [f"{s} bits: eye / Dj change" for s in SETTLE_WINDOWS]
        lines += ["", "Settling read off the reference runs (the eye over the period after fewer settling bits):", "",
                  "| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
        for key, w in res.windows.items():
            lv, corner, mc, code = key.split()
            lines.append(f"| {LEVEL_NAMES[lv]} | {corner} | {IMODS.get(int(mc), mc)} | {code} | "
                         + " | ".join(f"{w[s][0]:+.3f} / {w[s][1]:+.4f}" if s in w else "-" for s in SETTLE_WINDOWS)
                         + " |")
    lines += ["", "## Verdicts", ""]
    lines += [f"- {name}: " + ("holds at every level, corner, modulation and code" if not miss
                               else "misses: " + "; ".join(miss)) for name, miss in res.misses.items()]
    path = config.BUILD_DIR / "reports" / "method.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    config.write_whole(path, "\n".join(lines) + "\n")
    config.write_whole(path.with_suffix(".json"), json.dumps(asdict(res), indent=1, default=str) + "\n")
    console.print(f"report: {path}")
    return path


# --- the cost, measured side by side (make bench-eye) --------------------------------------------------------------

@dataclass
class Cost:
    level: str
    method: str
    wall_s: float
    peak_kb: int                      # GNU time's %M: the run's largest resident set


def _timed_run(gnu_time: Path, folder: Path, deck: str, settle_nodes: str) -> tuple[float, int]:
    """The filled run in `folder` under GNU time, its settling run first when it has one (then the handover, as the
    run store does it): (wall seconds summed over both ngspice runs, the larger peak resident size in kB)."""
    import subprocess
    wall, peak = 0.0, 0
    for name, log_name in ngspice.decks(folder, deck):
        with open(folder / log_name, "w") as log:
            p = subprocess.run([str(gnu_time), "-f", "GNU-TIME %e %M", config.require_tool("ngspice"), "-b", name],
                               cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = (folder / log_name).read_text()
        got = re.search(r"^GNU-TIME ([0-9.]+) (\d+)$", text, re.M)
        if p.returncode != 0 or not got:
            raise DialPeakError(f"bench method --cost: {folder.name} did not end well (see {folder / log_name})")
        wall, peak = wall + float(got.group(1)), max(peak, int(got.group(2)))
        if name == ngspice.SETTLE_DECK:
            ngspice.handover(folder, settle_nodes)
    if not (folder / "eye.txt").is_file():
        raise DialPeakError(f"bench method --cost: {folder.name} wrote no eye.txt (see {folder / 'ngspice.log'})")
    return wall, peak


def cost(build_dir: Path | None, corner, codes: dict[str, int], methods: list[Method] | None = None) -> list[Cost]:
    """One 8 mA eye transient per level (codes: level -> peaking code) in the reference method and in each method
    given (default: the spec's), filled as the benches fill them but run fresh, outside the run store, under GNU time:
    the methods of one level side by side (one core each), the levels one after the other. A figure of cost, no
    verdict; a run that fails is an error."""
    import shutil
    gnu_time = shutil.which("time") and Path("/usr/bin/time")
    if not gnu_time or not gnu_time.is_file():
        raise DialPeakError("bench method --cost: GNU time (/usr/bin/time, Debian package 'time') is not installed")
    ref = reference()
    methods = [ref] + [m for m in (methods or [of_spec()]) if m != ref]
    if len(methods) > config.usable_cores():
        raise DialPeakError(f"bench method --cost: {len(methods)} methods side by side need as many cores "
                            f"({config.usable_cores()} usable)")
    ext = lanes(build_dir, [corner], methods) if "pex" in codes else {}
    lane_of = lambda lv, m: ext[(m.reduce_tau_s, corner.name)] if lv == "pex" else None
    trims = ngspice.run_all([offset.job(corner, f"{corner.name}-{BENCH}-{lv}", lane=lane_of(lv, ref)) for lv in codes])
    ocodes = {lv: offset.measure(r).code for lv, r in zip(codes, trims)}
    m15 = config.design()["mod_codes"]["imod_8ma"]
    out = []
    root = config.BUILD_DIR / "bench" / f"{BENCH}-cost"
    from concurrent.futures import ThreadPoolExecutor
    pool = ThreadPoolExecutor(len(methods))
    for lv, code in codes.items():
        procs = []
        for m in methods:
            lane = lane_of(lv, m)
            job = eye.job(corner, code, m15, "osa", extra={"LANE": lane} if lane is not None else {},
                          ocode=ocodes[lv], how=m.eye, tag=f"{corner.name}-{lv}-{m.slug}")
            folder = root / f"{corner.name}-{lv}-{m.slug}"
            if folder.exists():
                shutil.rmtree(folder)
            deck = ngspice.fill_deck(job, folder)
            procs.append((m, folder, pool.submit(_timed_run, gnu_time, folder, deck.name, job.settle_nodes)))
        console.print(f"{corner.name}, {LEVEL_NAMES[lv]} lane, code {code}, 8 mA: {len(procs)} runs side by side")
        for m, folder, fut in procs:
            wall, peak_kb = fut.result()
            out.append(Cost(lv, m.name, wall, peak_kb))
    from rich.table import Table
    t = Table(title=f"one 8 mA eye transient, {corner.name}: each method beside the reference, side by side")
    for col in ("level", "method", "wall s", "ratio to the reference", "peak memory MB", "ratio"):
        t.add_column(col)
    for c in out:
        r = next(x for x in out if x.level == c.level and x.method == ref.name)
        t.add_row(LEVEL_NAMES[c.level], c.method, f"{c.wall_s:.1f}", f"{c.wall_s / r.wall_s:.3f}",
                  f"{c.peak_kb / 1024:.0f}", f"{c.peak_kb / r.peak_kb:.3f}")
    console.print(t)
    return out
