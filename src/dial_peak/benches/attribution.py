"""attribution: where the extracted lane's eye goes. The built lane's R-C netlist with one group of its parasitics
taken out at a time (alone), and the groups taken out one after another (in order), each run in the eye deck and
the chain's small-signal deck at one peaking code a corner; the schematic lane beside them.

Every parasitic of the R-C netlist falls in exactly one group (classify): a resistor by the net it lies on, a
capacitor by the two nets it joins, the first rule that fits deciding:

  gate-R        resistors into a device's gate terminal on a signal net: the gate poly of the signal pairs, the
                pre-driver's pair and the output switches
  strap-R       the other resistors of the signal nets: the straps between cells and the wiring inside them
  supply-R      resistors of vdd and vss
  other-R       resistors of every other net: tails, s, Vctrl, follower gates, bias, DACs
  diff-C        between the two sides of one differential net
  sig-tail-C    a signal net to a tail: the body (p-well pocket) of a signal device, which is its tail (s for the
                output switches)
  sig-supply-C  a signal net to vdd or vss
  sig-other-C   a signal net to any other net (another stage's, a follower gate, Vctrl)
  s-C           the output stage's source node s to any other net (its signal nets apart)
  bias-C        a tail, follower gate, Vctrl or bias net to any other net
  rest-C        every other capacitor: supply to supply, the DACs' and the bias's inner nets

The signal nets are the lane's input pins, the stage-to-stage nets a1..aN, the pre-driver's outputs bp/bn and the
output pins. Taking a resistor group out shorts its resistors (their nodes merged, as the simplification merges
them); taking a capacitor group out drops its capacitors. The variant is then simplified, held to the LVS netlist
and wrapped exactly as the extracted lane the benches use (pex.lane_wrapped), so nothing else differs.

The loss is the schematic lane's figure minus the extracted lane's, at one peaking code. A group's share "alone" is
what taking it out of the full extraction buys back; the shares "in order" are the steps of taking the groups out
one after another, which add up to the gap between the full extraction and the netlist with every group out (its
devices as drawn, no parasitic); what that netlist still lacks against the schematic is left unexplained. The
eye is nonlinear in the parasitics, so the shares alone need not add up; their sum beside the loss says by how much
the groups interact."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import json
import re

from .. import config, ngspice
from ..config import DialPeakError, write_whole
from ..report import console
from ..verify import extraction
from . import chain_bw, eye, modulation

GROUPS: dict[str, str] = {
    "gate-R": "gate poly of the signal devices (resistors into a gate terminal on a signal net)",
    "strap-R": "the other resistors of the signal nets (straps, wiring inside the cells)",
    "supply-R": "resistors of vdd and vss",
    "other-R": "resistors of every other net (tails, s, Vctrl, follower gates, bias, DACs)",
    "diff-C": "between the two sides of one differential net",
    "sig-tail-C": "a signal net to a tail (the signal devices' bodies: pair pockets, s)",
    "sig-supply-C": "a signal net to vdd or vss",
    "sig-other-C": "a signal net to any other net",
    "s-C": "the output stage's source node s to any other net (its signal nets apart)",
    "bias-C": "a tail, follower gate, Vctrl or bias net to any other net",
    "rest-C": "every other capacitor (supplies, the DACs' and the bias's inner nets)",
}
SUPPLIES = ("vdd", "vss")
BIAS = ("vctrl", "vtb", "vmb", "tsp", "tsn", "rref")


def signal_pairs(stages: int) -> list[tuple[str, str]]:
    """The lane's differential signal nets, input to output."""
    return ([("inp", "inn")] + [(f"a{k}p", f"a{k}n") for k in range(1, stages + 1)] + [("bp", "bn"), ("outp", "outn")])


@dataclass
class Classified:
    """The group of each parasitic (by its line's index in the netlist's fields), and the nets each rule used."""
    group: dict[int, str]
    signal: set[str]
    tails: set[str]
    gate_nodes: set[str]

    def members(self, name: str) -> list[int]:
        return [i for i, g in self.group.items() if g == name]


def classify(fields: list[list[str]], of: dict[str, str], stages: int) -> Classified:
    """Every R and C line of an R-C netlist (its fields, extraction._elements; of: node -> net) into one group."""
    pairs = signal_pairs(stages)
    signal = {n for p in pairs for n in p}
    partner = {a: b for p in pairs for a, b in (p, p[::-1])}
    gate_nodes, tails = set(), set()
    for f in fields:
        if f and f[0][0] in "Xx":
            if extraction._model_at(f) != 5:      # not a transistor (the kit's poly resistors: three terminals)
                continue
            d, g, s, b = f[1:5]
            if of[g] in signal:
                gate_nodes.add(g)
                if of[b] not in SUPPLIES:
                    tails.add(of[b])
    followers = {n for n in set(of.values()) if n.startswith("x") and "_g" in n}
    bias = tails | followers | set(BIAS)
    group: dict[int, str] = {}
    for i, f in enumerate(fields):
        if not f or f[0][0] not in "RrCc" or len(f) != 4:
            continue
        a, b = of[f[1]], of[f[2]]
        if f[0][0] in "Rr":
            if a != b:
                raise DialPeakError(f"attribution: resistor {f[0]} joins two nets ({a}, {b})")
            if a in signal:
                group[i] = "gate-R" if (f[1] in gate_nodes or f[2] in gate_nodes) else "strap-R"
            elif a in SUPPLIES:
                group[i] = "supply-R"
            else:
                group[i] = "other-R"
            continue
        if a in signal or b in signal:
            here, there = (a, b) if a in signal else (b, a)
            if partner.get(here) == there:
                group[i] = "diff-C"
            elif there in tails:
                group[i] = "sig-tail-C"
            elif there in SUPPLIES:
                group[i] = "sig-supply-C"
            else:
                group[i] = "sig-other-C"
        elif "s" in (a, b):
            group[i] = "s-C"
        elif a in bias or b in bias:
            group[i] = "bias-C"
        else:
            group[i] = "rest-C"
    return Classified(group, signal, tails, gate_nodes)


@dataclass
class Variant:
    path: Path
    removed: tuple[str, ...]
    scale: dict[str, float]
    counts: dict[str, int]            # resistors / capacitors of each group in the source netlist


def variant(src: Path, dst: Path, stages: int, remove=(), scale: dict[str, float] | None = None,
            pick=None) -> Variant:
    """The R-C netlist src with the groups in `remove` taken out (a resistor group shorted, a capacitor group
    dropped) and each group in `scale` scaled by its factor (a value multiplied; 0 is taking it out). pick((net,
    net), group) -> bool, if given, narrows `scale` to the parasitics it accepts, called with the two nets a
    parasitic joins (e.g. the capacitors of s to the modulation DAC's nets only). Written to dst as Magic writes."""
    scale = dict(scale or {})
    unknown = [g for g in list(remove) + list(scale) if g not in GROUPS]
    if unknown:
        raise DialPeakError(f"attribution: no parasitic group {', '.join(unknown)} (groups: {', '.join(GROUPS)})")
    for g, k in scale.items():
        if not (k >= 0 and np.isfinite(k)):
            raise DialPeakError(f"attribution: scale {k} for {g}: a factor is finite and not negative")
    rc, fields = extraction._elements(src)
    of = extraction.net_names(fields)
    cl = classify(fields, of, stages)
    zero = {g for g, k in scale.items() if k == 0}      # a resistor scaled to 0 is shorted (merged), not 0 ohm

    def scaled(i: int) -> float:
        g = cl.group[i]
        if g in scale and (pick is None or pick((of[fields[i][1]], of[fields[i][2]]), g)):
            return scale[g]
        return 1.0

    gone = {i for i, g in cl.group.items() if g in remove}
    gone |= {i for i, g in cl.group.items() if scaled(i) == 0.0 and g in zero}
    merged = extraction._Merge(set(rc.ports) | {n for n, net in of.items() if n == net})
    for i in gone:
        if fields[i][0][0] in "Rr":
            merged.join(fields[i][1], fields[i][2])
    find = merged.find
    text = extraction.lvs.join_continuations(Path(src).read_text())
    lines = []
    for i, (line, f) in enumerate(zip(text.splitlines(), fields)):
        if i in cl.group:
            if i in gone:
                continue
            a, b = find(f[1]), find(f[2])
            if a == b:                    # both ends merged by a shorted group: it carries nothing
                continue
            k, v = scaled(i), extraction._value(f[3])
            if k == 0.0:
                continue
            value = f"{v * k:.6g}" if f[0][0] in "Rr" else f"{v * k * 1e15:.6g}f"
            lines.append(f"{f[0]} {a} {b} {value if k != 1.0 else f[3]}")
        elif f and f[0][0] in "Xx":
            m = extraction._model_at(f)
            lines.append(" ".join([f[0], *(find(x) for x in f[1:m]), *f[m:]]))
        else:
            lines.append(line)
    counts = {g: len(cl.members(g)) for g in GROUPS}
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    write_whole(Path(dst), "\n".join(lines) + "\n")
    return Variant(Path(dst), tuple(remove), scale, counts)


def group_totals(src: Path, stages: int) -> dict[str, dict[str, float]]:
    """Each group's count and sum of values: capacitors in F (the group's capacitance); for resistors the sum (ohm)
    has no circuit meaning and serves the tests only."""
    _, fields = extraction._elements(src)
    cl = classify(fields, extraction.net_names(fields), stages)
    out = {g: {"count": 0, "sum": 0.0} for g in GROUPS}
    for i, g in cl.group.items():
        out[g]["count"] += 1
        out[g]["sum"] += extraction._value(fields[i][3])
    return out


# --- the runs ------------------------------------------------------------------------------------------------------

@dataclass
class Case:
    """One netlist at one corner and code: what was taken out (or scaled), and its figures."""
    name: str
    corner: str
    code: int
    removed: tuple[str, ...] = ()
    scale: dict[str, float] = field(default_factory=dict)
    lane: Path | None = None          # None: the schematic lane
    eye_pct: float = float("nan")
    dj_ui: float = float("nan")
    imod_a: float = float("nan")
    power_w: float = float("nan")
    bw_hz: float = float("nan")       # chain (inputs to the last stage), at this code
    peak_db: float = float("nan")
    gain_db: float = float("nan")
    best_code: int = -1               # the chain's widest bandwidth within the in-band peaking limit, all codes
    best_bw_hz: float = float("nan")
    stages: list = field(default_factory=list)    # stages_measure's entries, every code (STAGE_CASES only)
    main: bool = True                 # at the corner's code (the table of shares); False: another code (changes)
    solver: str = ""                  # the solver line the extracted runs used (FALLBACK where the setting's stopped)
    failed: str = ""                  # why the case has no figures (both solvers stopped): never a zero
    own_code: int = -1                # --own-code: the eye also at the chain's best code (best_code), if another
    own_eye_pct: float = float("nan")
    own_dj_ui: float = float("nan")


def plans(order: list[str] | None = None) -> list[tuple[str, tuple[str, ...]]]:
    """(name, groups taken out): the full extraction, each group alone, then the groups one after another."""
    order = order or list(GROUPS)
    out = [("extracted", ())] + [(f"without {g}", (g,)) for g in order]
    for k in range(2, len(order) + 1):
        out.append((f"without {' .. '.join((order[0], order[k - 1]))}" if k > 2 else f"without {order[0]}, {order[1]}",
                    tuple(order[:k])))
    return out


def jobs_for(case: Case, corner, mcode: int) -> list[ngspice.Job]:
    """The eye run, the modulation run (static Imod, the eye's scale) and the chain's ac run of one case."""
    from .. import pex
    tag = f"-att-{slug(case.name)}" + (f"-{slug(case.solver)}" if case.solver and case.solver != pex.settings()["solver"]
                                       else "")
    extra = {"LANE": case.lane} if case.lane is not None else None
    return [eye.job(corner, case.code, mcode, "osa", extra=extra, tag=f"{corner.name}-p{case.code}-m{mcode}-osa{tag}"),
            modulation.jobs([corner], codes=[mcode], lane=case.lane, tag=tag)[0],
            chain_bw.lane_job(corner, case.lane, range(16), tag=f"{corner.name}{tag}")]


def slug(name: str) -> str:
    return "".join(ch if ch.isalnum() else "_" for ch in name).strip("_")[:60] or "x"


def fill(case: Case, results: list[ngspice.Result]) -> Case:
    d = config.design()
    r_eye, r_mod, r_ac = results
    run = eye.measure(r_eye)
    case.imod_a = float(modulation.measure(r_mod)["imod"][0])
    case.eye_pct, case.dj_ui, case.power_w = eye.height_pct(run, case.imod_a), eye.dj(run), run.power_w
    ac = chain_bw.lane_measure(r_ac)
    at = next(m for m in ac if m["code"] == case.code)
    case.bw_hz, case.peak_db, case.gain_db = at["bw"], at["peak_db"], at["gain_db"]
    best = chain_bw.best_peaked(ac, case.corner, d["max_inband_peaking_db"])
    if best is not None:
        case.best_code, case.best_bw_hz = best["code"], best["bw"]
    return case


def _off_supply(nets: tuple[str, str], group: str) -> bool:
    """s-C narrowed to the capacitors between s and nets other than the supplies (the modulation DAC's inner nets,
    the bias); every other group whole."""
    return group != "s-C" or not any(n in SUPPLIES for n in nets)


# The design changes the attribution points to, each as the parasitics it would leave: (name, scale, pick). A
# factor is the change's assumed effect on that group, stated in docs/attribution.md with its reason.
CHANGES: list[tuple[str, dict[str, float], object]] = [
    ("change: gate poly x0.25", {"gate-R": 0.25}, None),
    ("change: pockets x0.5", {"sig-tail-C": 0.5}, None),
    ("change: s off the DAC", {"s-C": 0.0}, _off_supply),
    ("change: straps x0.5", {"strap-R": 0.5, "sig-supply-C": 0.5, "sig-other-C": 0.5}, None),
    ("change: all four", {"gate-R": 0.25, "sig-tail-C": 0.5, "s-C": 0.0, "strap-R": 0.5, "sig-supply-C": 0.5,
                          "sig-other-C": 0.5}, _off_supply),
]


# The netlists whose every stage is measured at every code (stages_job): both levels, and the extraction without
# its gate poly and without any resistance.
STAGE_CASES = ("schematic", "extracted", "without gate-R", "without gate-R .. other-R")


def change_codes(text: str, corners, flag: str = "--change-codes") -> dict[str, list[int]]:
    """--change-codes 'ss85=2:4:5,tt=6' -> {'ss85': [2, 4, 5], 'tt': [6]}; a corner not asked or a code out of 0-15
    is an error."""
    out: dict[str, list[int]] = {}
    names = [c.name for c in corners]
    for part in filter(None, (p.strip() for p in text.split(","))):
        corner, _, codes = part.partition("=")
        try:
            got = [int(x) for x in codes.split(":")]
        except ValueError:
            got = []
        if corner not in names or not got or not all(0 <= x <= 15 for x in got):
            raise DialPeakError(f"{flag} '{part}': give <corner>=<code>[:<code>...], a corner of --corners "
                                f"({', '.join(names)}) and codes 0-15")
        out[corner] = got
    return out


def _follower(nets: tuple[str, str], group: str) -> bool:
    return any(re.fullmatch(r"x\d+_g\d+", n) for n in nets)


def _vctrl_bias(nets: tuple[str, str], group: str) -> bool:
    return not _follower(nets, group) and any(n in BIAS for n in nets)


def _tails(nets: tuple[str, str], group: str) -> bool:
    return not _follower(nets, group) and not _vctrl_bias(nets, group)


def _driving_tail(nets: tuple[str, str], group: str) -> bool:
    """A signal net's capacitor to the tail of the stage that drives it (a<k> to x<k>_tail, bp/bn to the
    pre-driver's pocket, outp/outn to s), not to the tail of the stage it drives."""
    for net, tail in (nets, nets[::-1]):
        if m := re.fullmatch(r"a(\d+)[pn]", net):
            return tail == f"x{m.group(1)}_tail"
        if net in ("bp", "bn"):
            return tail != "s"
        if net in ("outp", "outn"):
            return tail == "s"
    return False


# Parts of two groups, taken out alone at each corner's code: where bias-C and sig-tail-C sit.
SPLITS: list[tuple[str, dict[str, float], object]] = [
    ("without bias-C: follower gates", {"bias-C": 0.0}, _follower),
    ("without bias-C: Vctrl and bias", {"bias-C": 0.0}, _vctrl_bias),
    ("without bias-C: tails", {"bias-C": 0.0}, _tails),
    ("without sig-tail-C: driving stage's", {"sig-tail-C": 0.0}, _driving_tail),
    ("without sig-tail-C: driven stage's", {"sig-tail-C": 0.0}, lambda nets, g: not _driving_tail(nets, g)),
]


def run(build_dir: Path, corners, codes: dict[str, int], work: Path, order: list[str] | None = None,
        changes=None, change_codes: dict[str, list[int]] | None = None, own_code=()) -> list[Case]:
    """Every plan at every corner (its code), the schematic lane beside, then each design change (CHANGES, or
    the list given: (name, scale, pick) as variant() takes them); change_codes: corner -> more codes at which the
    changes, the extraction and the schematic are run too (a change moves the code the trim would pick); own_code:
    the corners at which each netlist's eye is also run at its chain's best code. All runs in one batch on the
    shared workers."""
    from concurrent.futures import ThreadPoolExecutor
    import yaml
    from .. import build, pex
    from ..config import rc_style, rc_tag
    build.load(build_dir)                                   # a finished build, or one clear error
    stages = int(yaml.safe_load((Path(build_dir) / build.MARKER).read_text())["stages"])
    mcode = config.design()["mod_codes"]["imod_8ma"]
    changes = CHANGES if changes is None else changes
    todo = ([(n, rm, {}, None) for n, rm in plans(order)] + [(n, (), sc, pk) for n, sc, pk in SPLITS]
            + [(n, (), sc, pk) for n, sc, pk in changes])
    cases: list[Case] = []
    prep = []
    for c in corners:
        cases.append(Case("schematic", c.name, codes[c.name]))
        for name, removed, scale, pick in todo:
            prep.append((c, name, removed, scale, pick))

    def make(item):
        c, name, removed, scale, pick = item
        style = rc_style(c)
        folder = Path(work) / c.name / slug(name)
        v = variant(pex.lane_rc(build_dir, c), folder / "lane_rc_variant.spice", stages, removed, scale, pick)
        out_groups = set(removed) | {g for g, x in scale.items() if x == 0}
        need = tuple(k for k in ("resistors", "capacitors")       # a kind taken out whole is not asked for
                     if not all(g in out_groups for g in GROUPS if g.endswith("-" + k[0].upper())))
        lane = pex.lane_wrapped(v.path, Path(build_dir) / f"{build.TOP}.spice", style, c.name,
                                folder / f"lane_{rc_tag(style)}", need=need)
        return Case(name, c.name, codes[c.name], tuple(removed), dict(scale), lane)
    console.print(f"attribution: {len(prep)} variant netlists written, simplified and held")
    with ThreadPoolExecutor(config.usable_cores()) as ex:
        made = list(ex.map(make, prep))
    for c in corners:                                       # each corner's schematic first, then its variants
        at = next(i for i, k in enumerate(cases) if k.corner == c.name)
        cases[at + 1:at + 1] = [m for m in made if m.corner == c.name]
    change_names = {"schematic", "extracted"} | {n for n, _, _ in changes}
    for corner, more in (change_codes or {}).items():
        for k in [k for k in cases if k.corner == corner and k.name in change_names and k.main]:
            cases += [Case(k.name, corner, code, k.removed, k.scale, k.lane, main=False)
                      for code in sorted(set(more)) if code != k.code]
    by_name = {c.name: c for c in corners}
    staged = {id(k) for k in cases if k.name in STAGE_CASES and k.main}
    console.print(f"attribution: {len(cases)} netlists, {3 * len(cases) + len(staged)} runs")
    done = ngspice.batch({i: (lambda k=k: measure_case(k, by_name[k.corner], mcode, id(k) in staged,
                                                       k.corner in (own_code or ())))
                          for i, k in enumerate(cases)})
    return [done[i] for i in range(len(cases))]


# The solver a case falls back to where the setting's (spec/process.yaml extraction: KLU with gear) stops a
# transient at its first time point: gear with ngspice's own sparse LU, which agrees with KLU on the schematic lane
# to 5e-9 mA of eye (docs/extraction.md section 4). Recorded per case; a case where both stop has no figures.
FALLBACK = ".option method=gear"


def with_solver(lane: Path, solver: str) -> Path:
    """A copy of a wrapped extracted lane with its solver line replaced."""
    from .. import pex
    text = Path(lane).read_text()
    line = pex.settings()["solver"]
    if f"\n{line}\n" not in text:
        raise DialPeakError(f"{lane}: no solver line '{line}' to replace")
    out = Path(lane).with_name(Path(lane).stem + "_" + slug(solver) + ".spice")
    return write_whole(out, text.replace(f"\n{line}\n", f"\n{solver}\n", 1))


def measure_case(case: Case, corner, mcode: int, stages: bool, own: bool = False) -> Case:
    """One case's runs (eye, modulation, chain; every stage at every code if `stages`), with the fallback solver
    where the setting's stops at the first time point; own: then the eye again at the chain's best code, where that
    is another code (the code a trim would move to, as the small-signal bench sees it)."""
    from .. import pex

    def at_own(k: Case) -> Case:
        if not own or not k.main or k.best_code < 0 or k.best_code == k.code:
            return k
        other = Case(k.name, k.corner, k.best_code, k.removed, k.scale, k.lane, solver=k.solver)
        r_eye, r_mod = ngspice.run_all(jobs_for(other, corner, mcode)[:2])
        run = eye.measure(r_eye)
        k.own_code, k.own_eye_pct, k.own_dj_ui = k.best_code, eye.height_pct(run, k.imod_a), eye.dj(run)
        return k

    def runs(k: Case) -> Case:
        jobs = jobs_for(k, corner, mcode)
        if stages:
            jobs.append(stages_job(corner, k.lane, range(16), f"{k.corner}-att-stages-{slug(k.name)}"
                                   + (f"-{slug(k.solver)}" if k.solver and k.solver != pex.settings()["solver"]
                                      else "")))
        results = ngspice.run_all(jobs)
        if stages:
            k.stages = stages_measure(results[3])
        return at_own(fill(k, results[:3]))
    if case.lane is None:
        return runs(case)
    case.solver = pex.settings()["solver"]
    try:
        return runs(case)
    except DialPeakError as e:
        if "Timestep too small" not in str(e):
            raise
        first = str(e)
    console.print(f"attribution: {case.corner} {case.name} code {case.code}: the transient stopped with "
                  f"'{case.solver}'; run again with '{FALLBACK}'")
    again = Case(case.name, case.corner, case.code, case.removed, case.scale, with_solver(case.lane, FALLBACK),
                 main=case.main, solver=FALLBACK)
    try:
        return runs(again)
    except DialPeakError as e:
        if "Timestep too small" not in str(e):
            raise
        case.failed = f"stopped with both solvers: {first[:120]}; {str(e)[:120]}"
        return case


def shares(cases: list[Case], corner: str, key: str = "eye_pct") -> dict[str, float]:
    """Each case's figure minus the full extraction's, as a fraction of the loss (schematic minus extracted) at
    that corner. Dj's loss is extracted minus schematic, so a share is positive where the change helps."""
    by = {c.name: c for c in cases if c.corner == corner and c.main}
    if "schematic" not in by or "extracted" not in by:
        raise DialPeakError(f"attribution at {corner}: the schematic and the extracted cases are both needed")
    sign = -1.0 if key == "dj_ui" else 1.0
    loss = sign * (getattr(by["schematic"], key) - getattr(by["extracted"], key))
    if not np.isfinite(loss) or loss == 0:
        raise DialPeakError(f"attribution at {corner}: no loss in {key} to share ({loss})")
    return {n: sign * (getattr(c, key) - getattr(by["extracted"], key)) / loss for n, c in by.items()}


# --- the record and the report ---------------------------------------------------------------------------------------

FIELDS = ("name", "corner", "code", "removed", "scale", "eye_pct", "dj_ui", "imod_a", "power_w", "bw_hz", "peak_db",
          "gain_db", "best_code", "best_bw_hz", "stages", "main", "solver", "failed", "own_code", "own_eye_pct",
          "own_dj_ui")


def save(cases: list[Case], path: Path, meta: dict) -> Path:
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    data = {"meta": meta, "cases": [{k: getattr(c, k) for k in FIELDS} for c in cases]}
    for c in data["cases"]:
        c["removed"] = list(c["removed"])     # a closed eye's -inf and a missing -3 dB point's nan as Python writes them
    return write_whole(Path(path), json.dumps(data, indent=1) + "\n")


def load(path: Path) -> tuple[list[Case], dict]:
    try:
        data = json.loads(Path(path).read_text())
        cases = []
        for c in data["cases"]:
            c = {k: c[k] for k in FIELDS}
            c["removed"] = tuple(c["removed"])
            cases.append(Case(**c))
        return cases, data["meta"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise DialPeakError(f"{path}: not an attribution record this dial-peak reads ({type(e).__name__}: {e})")


def _f(v, fmt: str) -> str:
    return "-" if v is None or not np.isfinite(v) else format(v, fmt)


def table_lines(cases: list[Case], corners: list[str]) -> list[str]:
    """The markdown table: a row a netlist, per corner the eye, Dj and their shares of the loss, the chain's
    bandwidth and peaking at the code, and the best code of the chain over all codes."""
    head = "| netlist |"
    rule = "|---|"
    cases = [k for k in cases if k.main]
    for c in corners:
        code = next(k.code for k in cases if k.corner == c)
        head += (f" {c} eye % | share | {c} Dj UI | share | chain GHz / dB at {code} | best code: GHz | "
                 f"at the best code: eye % / Dj UI |")
        rule += "---|---|---|---|---|---|---|"
    lines = [head, rule]
    sh = {c: (shares(cases, c, "eye_pct"), shares(cases, c, "dj_ui")) for c in corners}
    names = list(dict.fromkeys(k.name for k in cases))
    for n in names:
        row = f"| {n} |"
        for c in corners:
            k = next((x for x in cases if x.corner == c and x.name == n), None)
            if k is None:
                row += " - | - | - | - | - | - | - |"
                continue
            e, d = sh[c][0].get(n), sh[c][1].get(n)
            row += (f" {_f(k.eye_pct, '.1f')} | {_f(100 * e, '+.0f')} % | {_f(k.dj_ui, '.3f')} | "
                    f"{_f(100 * d, '+.0f')} % | {_f(k.bw_hz / 1e9, '.2f')} / {_f(k.peak_db, '.1f')} | "
                    f"{k.best_code}: {_f(k.best_bw_hz / 1e9, '.2f')} | "
                    + (f"{_f(k.own_eye_pct, '.1f')} / {_f(k.own_dj_ui, '.3f')} |" if k.own_code >= 0 else
                       ("(the same code) |" if k.best_code == k.code else "- |")))
        lines.append(row)
    return lines


def print_table(cases: list[Case], corners: list[str]) -> None:
    from rich.table import Table
    t = Table(title="where the extracted eye goes: each netlist at its corner's code (share: of schematic - extracted)")
    for col in ("netlist", "corner", "code", "eye %", "share", "Dj UI", "share", "Imod mA", "mW", "chain GHz",
                "peak dB", "best code"):
        t.add_column(col)
    for c in corners:
        e, d = shares(cases, c, "eye_pct"), shares(cases, c, "dj_ui")
        for k in (x for x in cases if x.corner == c and x.main):
            t.add_row(k.name, c, str(k.code), _f(k.eye_pct, ".1f"), _f(100 * e[k.name], "+.0f"), _f(k.dj_ui, ".3f"),
                      _f(100 * d[k.name], "+.0f"), _f(k.imod_a * 1e3, ".3f"), _f(k.power_w * 1e3, ".2f"),
                      _f(k.bw_hz / 1e9, ".2f"), _f(k.peak_db, ".1f"), f"{k.best_code}: {_f(k.best_bw_hz / 1e9, '.2f')}")
    console.print(t)


def stage_lines(cases: list[Case], corners: list[str]) -> list[str]:
    """Per corner, at its code: each stage's gain, -3 dB bandwidth and peaking, the chain's bandwidth, peaking and
    delay, for the netlists measured stage by stage; then the chain's peaking at every code on both levels."""
    stages = config.design()["stages"]
    names = [f"stage {k}" for k in range(1, stages + 1)] + ["pre-driver"]
    lines = []
    for c in corners:
        staged = [k for k in cases if k.corner == c and k.stages]
        if not staged:
            continue
        code = staged[0].code
        lines += [f"Each stage at {c}, code {code} (gain dB / -3 dB GHz / peaking dB up to "
                  f"{STAGE_BAND_HZ / 1e9:g} GHz; chain: the lane's inputs to a{stages}, delay from the phase at "
                  "100 MHz):", "",
                  "| netlist | " + " | ".join(names) + " | chain GHz / peaking dB | delay ps | to bp/bn GHz |",
                  "|---|" + "---|" * (len(names) + 3)]
        for k in staged:
            m = next(x for x in k.stages if x["code"] == code)
            cells = [f"{s['gain_db']:.1f} / {_f(s['bw'] / 1e9, '.2f')} / {s['peak_db']:.1f}" for s in m["stages"]]
            lines.append(f"| {k.name} | " + " | ".join(cells) + f" | {_f(m['chain_bw'] / 1e9, '.2f')} / "
                         f"{m['chain_peak_db']:.1f} | {m['delay_s'] * 1e12:.0f} | {_f(m['to_b_bw'] / 1e9, '.2f')} |")
        lines += ["", f"The chain's peaking (dB) and bandwidth (GHz) at every code, {c}:", "",
                  "| code | " + " | ".join(k.name for k in staged) + " |", "|---|" + "---|" * len(staged)]
        for code_ in range(16):
            row = []
            for k in staged:
                m = next((x for x in k.stages if x["code"] == code_), None)
                row.append("-" if m is None else f"{m['chain_peak_db']:.1f} / {_f(m['chain_bw'] / 1e9, '.2f')}")
            lines.append(f"| {code_} | " + " | ".join(row) + " |")
        lines.append("")
    return lines


def change_lines(cases: list[Case], corners: list[str]) -> list[str]:
    """The changes (and both levels) at every code they ran, per corner: eye, Dj, the chain at that code."""
    lines = []
    for c in corners:
        more = sorted({k.code for k in cases if k.corner == c and not k.main})
        if not more:
            continue
        names = list(dict.fromkeys(k.name for k in cases if k.corner == c and not k.main))
        allc = sorted(set(more) | {k.code for k in cases if k.corner == c and k.main})
        lines += [f"The design changes at {c}, codes {', '.join(map(str, allc))} (eye % / Dj UI):", "",
                  "| netlist | " + " | ".join(f"code {x}" for x in allc) + " |", "|---|" + "---|" * len(allc)]
        for n in names:
            row = []
            for x in allc:
                k = next((k for k in cases if k.corner == c and k.name == n and k.code == x), None)
                row.append("-" if k is None else f"{_f(k.eye_pct, '.1f')} / {_f(k.dj_ui, '.3f')}")
            lines.append(f"| {n} | " + " | ".join(row) + " |")
        lines.append("")
    return lines


def solver_lines(cases: list[Case]) -> list[str]:
    """The cases that ran with the fallback solver, and those that have no figures, named."""
    lines = []
    for k in cases:
        if k.failed:
            lines.append(f"- {k.corner} {k.name}, code {k.code}: no figures: {k.failed}")
        elif k.solver == FALLBACK:
            lines.append(f"- {k.corner} {k.name}, code {k.code}: ran with '{FALLBACK}' (the setting's solver "
                         "stopped its transient at the first time point)")
    return (["Solver: every extracted case with the setting's solver line, except:", "", *lines, ""] if lines
            else ["Solver: every extracted case with the setting's solver line.", ""])


def split_lines(split: list[dict]) -> list[str]:
    lines = ["| net | in the lane fF | in the cells fF | between the cells fF | strap um | the cells' pins (fF) |",
             "|---|---|---|---|---|---|"]
    for r in split:
        parts = ", ".join(f"{n} {c * 1e15:.1f}" for n, c in r["parts"])
        lines.append(f"| {r['net']} | {r['total_f'] * 1e15:.1f} | {r['cells_f'] * 1e15:.1f} | "
                     f"{r['between_f'] * 1e15:.1f} | {r['route_um'] if r['route_um'] is not None else '-'} | {parts} |")
    return lines


def report(cases: list[Case], corners: list[str], build_dir: Path) -> Path:
    """The table printed, the record (json) and the report (markdown) written under build/reports."""
    import datetime
    from .. import pex
    print_table(cases, corners)
    meta = {"build": str(build_dir), "date": datetime.date.today().isoformat(),
            "codes": {c: next(k.code for k in cases if k.corner == c and k.main) for c in corners},
            "settings": pex.settings()}
    out = config.BUILD_DIR / "reports"
    save(cases, out / "attribution.json", meta)
    stages = config.design()["stages"]
    nets = ["inp"] + [f"a{k}{s}" for k in range(1, stages + 1) for s in "pn"] + ["bp", "bn", "outp", "s"]
    lines = ["# where the extracted eye goes (dial-peak bench attribution)", "",
             f"Build: {build_dir}; {meta['date']}; 8 mA; each corner at its code ({meta['codes']}). Share: the "
             "netlist's figure minus the full extraction's, over the schematic's minus the full extraction's.", "",
             *table_lines(cases, corners), "", *change_lines(cases, corners), *stage_lines(cases, corners),
             "Where the signal nets' capacitance is drawn (nominal R-C corner):", "",
             *split_lines(net_split(build_dir, nets)), "", *solver_lines(cases), "Groups:", ""]
    lines += [f"- {g}: {what}" for g, what in GROUPS.items()]
    path = write_whole(out / "attribution.md", "\n".join(lines) + "\n")
    console.print(f"report: {path}; record: {out / 'attribution.json'}")
    return path


# --- each stage's response in the lane (the chain's ac deck, every stage's output written) --------------------------

def stage_nets(stages: int) -> list[tuple[str, str]]:
    """The nets each stage drives, input to output: a1..aN, then the pre-driver's bp/bn."""
    return [(f"a{k}p", f"a{k}n") for k in range(1, stages + 1)] + [("bp", "bn")]


def stages_job(corner, lane: Path | None, codes, tag: str) -> ngspice.Job:
    """The chain's ac deck (benches/chain_bw_lane) at each code, writing the real and imaginary parts of every
    stage's differential output (stages_<code>.txt) per volt of differential input."""
    stages = config.design()["stages"]
    j = chain_bw.lane_job(corner, lane, codes, tag=tag)
    vdd = config.supply()
    from . import lane as lane_bench
    lines = []
    for code in codes:
        lines += [f"alter vp{k} dc = {b * vdd:g}" for k, b in enumerate(lane_bench.code_bits(code))]
        lines.append(f"ac dec {chain_bw.AC['PPD']} {chain_bw.AC['FSTART']} {chain_bw.AC['FSTOP']}")
        vecs = " ".join(f"real(v(xl.{p})-v(xl.{n})) imag(v(xl.{p})-v(xl.{n}))" for p, n in stage_nets(stages))
        lines += [f"wrdata stages_{code}.txt {vecs}", f"echo point {code}"]
    j.params["SWEEP"] = "\n".join(lines)
    return j


# A stage's peaking is read up to twice the bit rate: above it the ratio of two stages' outputs, both far down,
# is set by the wiring's feed-through, not by the stage (stage 4 of the extracted lane: 5-9 dB at tens of GHz).
STAGE_BAND_HZ = 10e9


def stages_measure(result: ngspice.Result) -> list[dict]:
    """Per code: each stage's -3 dB bandwidth and peaking up to STAGE_BAND_HZ (its output over its input, the lane's
    input for the first), the chain's to a<N> and to bp/bn (the chain bench's reading: the whole band), and the
    chain's delay to a<N> (phase slope at 100 MHz)."""
    from ..hand import bandwidth, peaking_db
    codes = [int(c) for c in result.job.params["CODES"].split()]
    out = []
    for code in codes:
        data = result.table(f"stages_{code}.txt")
        f = data[:, 0]
        # wr_singlescale: frequency once, then one column a real vector: each stage's real part, imaginary part
        cols = data[:, 1:]
        want = 2 * len(stage_nets(config.design()["stages"]))
        if cols.shape[1] != want:
            raise DialPeakError(f"{result.job.run_dir}: stages_{code}.txt has {cols.shape[1]} columns, not {want}")
        h = [cols[:, 2 * k] + 1j * cols[:, 2 * k + 1] for k in range(want // 2)]
        prev = np.ones_like(h[0])
        stage = []
        band = f <= STAGE_BAND_HZ
        for hk in h:
            g = hk / prev
            stage.append({"gain_db": float(20 * np.log10(abs(g[0]))), "bw": bandwidth(f, g),
                          "peak_db": peaking_db(g[band])})
            prev = hk
        chain = h[-2]
        i = int(np.searchsorted(f, 1e8))
        ph = np.unwrap(np.angle(chain))
        delay = -(ph[i + 1] - ph[i - 1]) / (2 * np.pi * (f[i + 1] - f[i - 1]))
        out.append({"corner": result.job.corner.name, "code": code, "stages": stage,
                    "chain_bw": bandwidth(f, chain), "chain_peak_db": peaking_db(chain),
                    "chain_gain_db": float(20 * np.log10(abs(chain[0]))), "delay_s": float(delay),
                    "to_b_bw": bandwidth(f, h[-1])})
    return out


# --- where a net's capacitance is drawn: inside the leaf cells, or between them -------------------------------------

def net_split(build_dir: Path, nets: list[str], style: str = "ngspice()") -> list[dict]:
    """Per lane net: its capacitance in the built lane's extraction at `style` (every other net), the part each leaf
    pin on it carries in its own cell's extraction (pex.coupling: the pin to every other node of the cell; the
    cells are extracted at the nominal style), the rest (straps, neighbours: what the floorplan adds), and the strap
    length the build routed (build.yaml routes)."""
    import yaml
    from .. import build, pex
    from ..compile import structure
    b = build.load(build_dir)
    entry = b.rc_corners.get(style)
    if not entry or not entry.get("netlist"):
        raise DialPeakError(f"attribution: the build in {build_dir} has no R-C netlist at {style}")
    rc = Path(build_dir) / entry["netlist"]
    stages = int(yaml.safe_load((Path(build_dir) / build.MARKER).read_text())["stages"])
    lane = structure.lane(stages)
    cell_of = {i.name: i.cell for i in lane.instances}
    _, fields = extraction._elements(rc)
    names = set(extraction.net_names(fields).values())
    named = {n: build.extracted_net_name(lane, n, names) for n in nets}
    caps = extraction.net_capacitance(rc, list(named.values()))
    routes = {}
    for key, r in b.routes.items():
        p, n = key.split("/")
        routes[p], routes[n] = r["p_um"], r["n_um"]
    out = []
    for net in nets:
        pins = lane.nets().get(net, [])
        parts = [(inst, pin, pex.coupling(cell_of[inst], pin)) for inst, pin in pins]
        in_cells = sum(c for _, _, c in parts)
        total = caps[named[net]].total
        out.append({"net": net, "total_f": total, "cells_f": in_cells, "between_f": total - in_cells,
                    "parts": [(f"{cell_of[i]}.{p}", c) for i, p, c in parts], "route_um": routes.get(net)})
    return out
