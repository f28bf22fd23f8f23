"""sizing: the lane as a model for choosing the chain's stage count and sizes before anything is drawn.

The model is the schematic lane at any stage count (the structure of compile/structure.py, one gain stage a group
of leaf instances), its leaf cells' xschem simulation subckts with the sizes a candidate names (W, nf, L of any
device), and a built lane's wiring capacitance (Magic's lumped extraction, `ext2spice` without R) added between the
model's nets, scaled by k, and on request (`model_lane`'s r_nets) the build's drive-to-load resistance of the stage
nets and the pre-driver's outputs, one resistor a net between its drive and its loads (`stage_r`). Without it the
figures are upper bounds on what a layout of the candidate gives.

The capacitance comes from a build (`dial-peak build`): its lumped netlist (lane_c_magic.spice) holds every net
pair's capacitance. Each net is put on the model's nets by role (`role_map`):
- the lane's own nets (vdd, vss, vtb, vctrl, bp, bn, s, the inputs and outputs, the trim's nets) as they are;
- stage nets (a<k>p/n, x<k>_tail, x<k>_g3/g4) by stage: the model's last stage takes the built lane's last stage's
  wiring (it drives the pre-driver from wherever the chain ends), and every other model stage the mean over the
  built lane's other stages (a stage is a stage: what differs between them is the route, which the mean stands for);
  a coupling from one stage's net to another stage's net keeps its stage offset (a<k>p to x<k+1>_tail is a net to the
  next stage's tail) and goes to vss where the model has no such stage;
- nets the lane's structure does not name (a leaf cell's inner nets, Magic's a_<x>_<y> and w_<x>_<y>) to vss: the
  inner nodes of the DACs and the bias are static, and the pre-driver's tail is common to both sides. How much
  capacitance took that rule is reported (`Wiring.to_vss_f`).

The scaling rule of a net's capacitance with a candidate's sizes (`scaled`): the part drawn inside a leaf cell (that
cell's own lumped extraction, `dial-peak cells --check`) scales with the width of the devices on that pin in the
candidate against the drawn cell; the rest, the routes between cells, stays as built.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import config
from ..compile import spice_top, structure
from ..config import DialPeakError, write_whole

SIZE_KEYS = ("W", "nf", "L")
CANDIDATES = config.BENCH_DIR / "sizing" / "candidates.yaml"   # the candidates `dial-peak stages` holds side by side
CHOSEN = "chosen"                                               # the candidate the committed cells are drawn at
_STAGE_NET = re.compile(r"^(?:a(\d+)([pn])|x(\d+)_(tail|g3|g4))$")
_STAGE_OUT = re.compile(r"^a\d+[pn]$")


# --- candidates --------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    """A chain to model: its stage count, the sizes it changes (cell -> device -> {W, nf, L}, W total over nf as in
    xschem), the leaf cells it leaves out of every gain stage, and, for a study, Vctrl forced by a source (None: the
    peaking DAC's code sets it). stage_c: a factor on the wiring capacitance of every pair that touches a stage's
    output net (a<k>p/n): the stage-net capacitance a layout may carry, found by raising it."""
    name: str
    stages: int
    sizes: dict = field(default_factory=dict)
    drop: tuple[str, ...] = ()
    note: str = ""
    stage_c: float = 1.0


def candidate(name: str, raw: dict) -> Candidate:
    """One candidate from its YAML mapping; every size a positive number, every cell a leaf cell, nf whole."""
    if not isinstance(raw, dict):
        raise DialPeakError(f"candidate {name}: a mapping with stages, sizes, drop")
    unknown = set(raw) - {"stages", "sizes", "drop", "note", "stage_c"}
    if unknown:
        raise DialPeakError(f"candidate {name}: unknown key(s) {', '.join(sorted(unknown))}")
    stages = raw.get("stages")
    if not isinstance(stages, int) or isinstance(stages, bool) or not 1 <= stages <= structure.MODEL_STAGES[-1]:
        raise DialPeakError(f"candidate {name}: stages must be a whole number 1-{structure.MODEL_STAGES[-1]}")
    sizes = raw.get("sizes") or {}
    for cell, devs in sizes.items():
        if not (config.CELLS_DIR / cell / f"{cell}.sch").is_file():
            raise DialPeakError(f"candidate {name}: no leaf cell {cell}")
        for dev, vals in (devs or {}).items():
            for k, v in (vals or {}).items():
                if k not in SIZE_KEYS:
                    raise DialPeakError(f"candidate {name}: {cell} {dev}: unknown size {k} (W, nf, L)")
                if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0 or (k == "nf" and v != int(v)):
                    raise DialPeakError(f"candidate {name}: {cell} {dev} {k}={v!r}: a positive number"
                                        f"{' (whole)' if k == 'nf' else ''}")
    drop = tuple(raw.get("drop") or ())
    bad = [c for c in drop if c not in structure.STAGE_CELLS or c in structure.STAGE_CORE]
    if bad:
        raise DialPeakError(f"candidate {name}: only {', '.join(sorted(set(structure.STAGE_CELLS) - set(structure.STAGE_CORE)))} "
                            f"may be left out of a stage, not {', '.join(bad)}")
    stage_c = raw.get("stage_c", 1.0)
    if isinstance(stage_c, bool) or not isinstance(stage_c, (int, float)) or not stage_c > 0:
        raise DialPeakError(f"candidate {name}: stage_c={stage_c!r}: a positive factor")
    return Candidate(name, stages, sizes, drop, str(raw.get("note", "")), float(stage_c))


def load_candidates(path: Path) -> list[Candidate]:
    try:
        raw = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise DialPeakError(f"{path}: cannot be read as YAML ({str(e).splitlines()[0]})")
    if not isinstance(raw, dict) or not isinstance(raw.get("candidates"), dict) or not raw["candidates"]:
        raise DialPeakError(f"{path}: a mapping 'candidates' of name -> candidate")
    return [candidate(str(n), c) for n, c in raw["candidates"].items()]


# --- the leaf cells with a candidate's sizes ------------------------------------------------------------------------

def _set_param(line: str, key: str, value) -> str:
    pat = re.compile(rf"(?<=\s){key}=\S+")
    if not pat.search(line):
        raise DialPeakError(f"device line without {key}=: {line.split()[0]}")
    return pat.sub(f"{key}={value:g}", line, count=1)


def leaf_body(cell: str, sizes: dict | None = None) -> str:
    """The cell's xschem simulation subckt with the sizes changed (device -> {W, nf, L}; the names as in the
    schematic, M1 or XM1). Every device named must exist."""
    body = spice_top.leaf_netlist(cell, lvs=False).body
    sizes = sizes or {}
    want = {("X" + d if not d.upper().startswith("X") else d).upper(): v for d, v in sizes.items()}
    seen = set()
    out = []
    for line in body.splitlines():
        name = line.split()[0].upper() if line.strip() else ""
        if name in want:
            seen.add(name)
            for k, v in (want[name] or {}).items():
                line = _set_param(line, k, v)
        out.append(line)
    if missing := set(want) - seen:
        raise DialPeakError(f"{cell}: no device {', '.join(sorted(missing))} in its schematic")
    return "\n".join(out)


def device_width(cell: str, sizes: dict | None = None) -> dict[str, float]:
    """pin -> summed W (um) of the MOS devices whose drain, gate or source is on that pin, with the sizes given."""
    body = leaf_body(cell, sizes)
    pins = spice_top.subckt_pins(body)
    out: dict[str, float] = {}
    for line in body.splitlines()[1:]:
        f = line.split()
        if not f or f[0][0] not in "Xx" or "fet" not in " ".join(f):
            continue
        kv = dict(t.split("=", 1) for t in f if "=" in t)
        try:
            w = float(kv["W"]) * float(kv.get("m", 1))
        except (KeyError, ValueError):
            continue
        for node in set(f[1:4]):
            if node in pins:
                out[node] = out.get(node, 0.0) + w
    return out


# --- the wiring capacitance of a build ------------------------------------------------------------------------------

@dataclass
class Wiring:
    """Net pair -> capacitance (F) of a built lane's lumped extraction, in the built lane's net names; nets the
    structure does not name folded onto vss (to_vss_f of it)."""
    source: Path
    stages: int
    pairs: dict[tuple[str, str], float]
    to_vss_f: float

    def total(self, net: str) -> float:
        return sum(v for k, v in self.pairs.items() if net in k)


def wiring_from_build(build_dir: Path, corner: config.Corner) -> Wiring:
    """The lumped capacitances of a finished build at the R-C corner paired with `corner` (the lane_c_magic.spice
    beside that corner's R-C netlist), by lane net."""
    from .. import build, pex
    from ..verify import extraction
    build.load(Path(build_dir))                      # a finished build, or one clear error
    stages = yaml.safe_load((Path(build_dir) / build.MARKER).read_text()).get("stages")
    path = pex.lane_rc(Path(build_dir), corner).parent / "lane_c_magic.spice"
    if not path.is_file():
        raise DialPeakError(f"{build_dir}: no lumped extraction beside {path.parent.name}'s R-C netlist "
                            f"(lane_c_magic.spice): build it again")
    lane = structure.lane(stages, model=True)
    named = set(lane.nets())
    pairs: dict[tuple[str, str], float] = {}
    folded = 0.0
    for (a, b_), v in extraction.pair_capacitance(path).items():
        a2 = a if a in named else "vss"
        b2 = b_ if b_ in named else "vss"
        if a2 != a or b2 != b_:
            folded += v
        if a2 == b2:
            continue
        k = (a2, b2) if a2 < b2 else (b2, a2)
        pairs[k] = pairs.get(k, 0.0) + v
    return Wiring(path, stages, pairs, folded)


def _stage_of(net: str) -> tuple[int, str] | None:
    m = _STAGE_NET.match(net)
    if not m:
        return None
    return (int(m.group(1)), f"a{m.group(2)}") if m.group(1) else (int(m.group(3)), m.group(4))


def _net(stage: int, role: str) -> str:
    return f"a{stage}{role[1]}" if role in ("ap", "an") else f"x{stage}_{role}"


def role_map(w: Wiring, stages: int, as_built: bool = False) -> dict[tuple[str, str], float]:
    """The build's net pairs put on a model of `stages` stages (see the module's doc). as_built: a model of the
    built lane's own stage count takes each stage's own wiring (no mean), the model held against the build."""
    if as_built:
        if stages != w.stages:
            raise DialPeakError(f"as built: the build has {w.stages} stages, the model {stages}")
        return dict(w.pairs)
    nb = w.stages
    inner = list(range(1, nb)) or [nb]

    def sources(j: int) -> list[tuple[int, float]]:
        """(built stage, weight) the model's stage j takes its wiring from."""
        return [(nb, 1.0)] if j == stages else [(k, 1.0 / len(inner)) for k in inner]

    out: dict[tuple[str, str], float] = {}

    def add(a: str, b: str, v: float) -> None:
        if a == b or v == 0:
            return
        k = (a, b) if a < b else (b, a)
        out[k] = out.get(k, 0.0) + v

    # a pair is owned by its lower-stage end (or its one stage end): each model stage j takes its sources' pairs
    for (a, b), v in w.pairs.items():
        sa, sb = _stage_of(a), _stage_of(b)
        if sa is None and sb is None:
            add(a, b, v)
            continue
        if sa is None or (sb is not None and sb[0] < sa[0]):
            a, b, sa, sb = b, a, sb, sa
        ka, ra = sa
        for j in range(1, stages + 1):
            wt = dict(sources(j)).get(ka, 0.0)
            if not wt:
                continue
            na = _net(j, ra)
            if sb is None:
                nb_ = b
                if b in ("inp", "inn") and j != 1:      # stage 1's input is the lane's; others' is the stage before's
                    nb_ = f"a{j - 1}{b[2]}"
            else:
                jb = j + (sb[0] - ka)
                nb_ = _net(jb, sb[1]) if 1 <= jb <= stages else "vss"
            add(na, nb_, v * wt)
    # a built stage's pairs to the lane's input (inp/inn) belong to stage 1 alone; a model stage j > 1 reads them as
    # couplings to its own input, the stage before's output (done above)
    return out


def scaled(pairs: dict[tuple[str, str], float], lane: structure.Lane, cand: Candidate) -> dict[tuple[str, str], float]:
    """The pairs with each net's part drawn inside a leaf cell scaled with the devices on that pin (module doc):
    a net's leaf-internal capacitance, from the leaf's own lumped extraction, times (W in the candidate / W drawn)
    - 1 is added to the net's capacitance to vss."""
    from .. import cells as cells_mod  # noqa: F401  (the leaves' extractions come from `cells --check`)
    extra: dict[str, float] = {}
    for inst in lane.instances:
        if inst.cell not in cand.sizes:
            continue
        inside = leaf_capacitance(inst.cell)
        w0, w1 = device_width(inst.cell), device_width(inst.cell, cand.sizes[inst.cell])
        for pin, net in inst.nets.items():
            if pin in inside and w0.get(pin):
                extra[net] = extra.get(net, 0.0) + inside[pin] * (w1.get(pin, 0.0) / w0[pin] - 1)
    out = dict(pairs)
    for net, dv in extra.items():
        if net == "vss":
            continue
        k = (net, "vss") if net < "vss" else ("vss", net)
        out[k] = max(out.get(k, 0.0) + dv, 0.0)
    return out


def leaf_capacitance(cell: str) -> dict[str, float]:
    """pin -> the pin's whole lumped capacitance inside the drawn leaf (build/cells/<cell>/<cell>_c_magic.spice)."""
    from ..verify import extraction
    path = config.BUILD_DIR / "cells" / cell / f"{cell}_c_magic.spice"
    if not path.is_file():
        raise DialPeakError(f"no lumped extraction of {cell} ({path}): run dial-peak cells --check --only {cell}")
    out: dict[str, float] = {}
    for (a, b), v in extraction.pair_capacitance(path).items():
        out[a] = out.get(a, 0.0) + v
        out[b] = out.get(b, 0.0) + v
    return out


def net_resistance(rc_path: Path, nets: list[str]) -> dict[str, float]:
    """Each net's drive-to-load resistance in an R-C netlist (verify.extraction.drive_to_load)."""
    from ..verify import extraction
    return extraction.drive_to_load(rc_path, nets)


def stage_r(build_dir: Path, corner: config.Corner, stages: int) -> dict[str, float]:
    """The drive-to-load resistance (net_resistance) of a build's stage nets and pre-driver outputs at the corner's
    paired R-C corner, put on a model of `stages` stages by the rule of role_map: the last stage net the built last
    one's, the others the mean of the built inner ones; bp / bn as they are."""
    from .. import pex
    w_stages = yaml.safe_load((Path(build_dir) / "build.yaml").read_text()).get("stages")
    rb = net_resistance(pex.lane_rc(Path(build_dir), corner),
                        [f"a{k}{s}" for k in range(1, w_stages + 1) for s in "pn"] + ["bp", "bn"])
    inner = list(range(1, w_stages)) or [w_stages]
    out = {"bp": rb["bp"], "bn": rb["bn"]}
    for k in range(1, stages + 1):
        for s in "pn":
            out[f"a{k}{s}"] = rb[f"a{w_stages}{s}"] if k == stages else sum(rb[f"a{i}{s}"] for i in inner) / len(inner)
    return out


# --- the model lane -------------------------------------------------------------------------------------------------

# The pins that drive a signal net (the rest of a net's pins load it): the wiring's resistance goes between them.
DRIVE_PINS = {"in_pair": ("outp", "outn"), "ai_load": ("outp", "outn"), "keepalive": ("outp", "outn"),
              "pre_driver": ("outp", "outn")}


def _split_drive(lane: structure.Lane, nets) -> structure.Lane:
    """The lane with each net of `nets` split in two: its drive pins (DRIVE_PINS) on <net>_drv, its loads on <net>."""
    insts = []
    for i in lane.instances:
        drive = DRIVE_PINS.get(i.cell, ())
        insts.append(structure.Instance(i.name, i.cell, {p: (f"{n}_drv" if n in nets and p in drive else n)
                                                         for p, n in i.nets.items()}, i.group))
    return structure.Lane(lane.stages, lane.imod_bits, lane.pins, tuple(insts))


def model_lane(cand: Candidate, out: Path, wiring: Wiring | None = None, k: float = 1.0,
               vctrl: float | None = None, scale: bool = False, as_built: bool = False,
               r_nets: dict[str, float] | None = None) -> Path:
    """Write <out>/<cand.name>.spice: `.subckt lane` with the lane's pins, the candidate's chain, the wiring's
    capacitance x k between the model's nets (none without a wiring), Vctrl forced to `vctrl` volts by a source in
    place of the peaking DAC's output (None: the DAC sets it). scale: the leaf-internal part of each net scaled with
    the candidate's sizes (`scaled`). r_nets: net -> the wiring's resistance from its drive to its load (ohm): the
    net is split (its drive pins on <net>_drv, DRIVE_PINS), the resistor between, each of its capacitances halved
    onto the two ends (a pi)."""
    lane = structure.lane(cand.stages, model=True, drop=cand.drop)
    r_nets = dict(r_nets or {})
    if unknown := [n for n in r_nets if n not in lane.nets()]:
        raise DialPeakError(f"model {cand.name}: resistance on {', '.join(unknown)}, no net of the model")
    cells = list(dict.fromkeys(i.cell for i in lane.instances))
    insts = list(lane.instances)
    if vctrl is not None:
        insts = [i for i in insts if i.cell != "peak_dac"]
        lane = structure.Lane(lane.stages, lane.imod_bits, lane.pins, tuple(insts))
        cells = [c for c in cells if c != "peak_dac"]
    leaves = {c: spice_top.LeafNetlist(c, spice_top.leaf_netlist(c, lvs=False).pins, leaf_body(c, cand.sizes.get(c)))
              for c in cells}
    lines = [f"* model lane {cand.name}: {cand.stages} gain stages" + (f", {', '.join(cand.drop)} left out" if cand.drop else "")
             + f"; sizes {cand.sizes or 'as drawn'}",
             f"* wiring: {'none' if wiring is None else f'{wiring.source} x {k:g}'}"
             + (f", the pairs on stage outputs x {cand.stage_c:g}" if cand.stage_c != 1.0 else "") + "; Vctrl "
             + ("from the peaking DAC" if vctrl is None else f"forced to {vctrl:g} V"), ""]
    lines += [leaves[c].body + "\n" for c in cells]
    extra = []
    if vctrl is not None:
        extra.append(f"Vforce_vctrl vctrl vss {vctrl:g}")
        # the lane's peaking pins then reach no device: a 1 Gohm keeps each a node of the netlist
        extra += [f"Rpin_{p} {p} vss 1e9" for p in ("p0", "p1", "p2", "p3")]
    if wiring is not None:
        pairs = role_map(wiring, cand.stages, as_built)
        if scale:
            pairs = scaled(pairs, lane, cand)
        if cand.stage_c != 1.0:
            pairs = {(a, b): v * (cand.stage_c if _STAGE_OUT.match(a) or _STAGE_OUT.match(b) else 1.0)
                     for (a, b), v in pairs.items()}
        nets = set(lane.nets()) | set(lane.pins)
        ends = lambda n: [(n, 0.5), (f"{n}_drv", 0.5)] if n in r_nets else [(n, 1.0)]
        i = 0
        for (a, b), v in sorted(pairs.items()):
            if a not in nets or b not in nets:
                raise DialPeakError(f"model {cand.name}: wiring between {a} and {b}, a net the model lacks")
            for ea, fa in ends(a):
                for eb, fb in ends(b):
                    if v * k * fa * fb > 0:
                        extra.append(f"Cw{i} {ea} {eb} {v * k * fa * fb * 1e15:.6g}f")
                        i += 1
    for net, ohm in sorted(r_nets.items()):
        if not ohm > 0:
            raise DialPeakError(f"model {cand.name}: resistance {ohm!r} on {net}: a positive number of ohms")
        extra.append(f"Rw_{net} {net}_drv {net} {ohm:.6g}")
    if r_nets:
        lines[1] += f"; drive-to-load R on {', '.join(sorted(r_nets))}"
        lane = _split_drive(lane, set(r_nets))
    text = spice_top._top_text(lane, "lane", leaves, spice_top.VIEW_SCHEMATIC, extra=extra, order="simulation")
    Path(out).mkdir(parents=True, exist_ok=True)
    return write_whole(Path(out) / f"{cand.name}.spice", "\n".join(lines) + text)


# --- the model's figures: operating point, static Imod, eye over Vctrl ------------------------------------------------

VPPD_LOW = 140          # mVppd: the second input amplitude the op deck holds Imod at (the chain's gain margin)
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")


def mos_paths(model: Path) -> list[tuple[str, str, str]]:
    """(instance path as the deck's vectors name it, leaf cell, device) of every MOS device in a model lane."""
    text = spice_top.join_continuations(Path(model).read_text())
    cells: dict[str, list[tuple[str, str]]] = {}
    cur = None
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cur = f[1]
            cells[cur] = []
        elif f[0].lower() == ".ends":
            cur = None
        elif cur and f[0][0] in "Xx":
            m = next((t for t in f[1:] if MOS.fullmatch(t)), None)
            if m:
                cells[cur].append((f[0].lower(), m))
    out = []
    lane_block = re.search(r"^\.subckt lane\b.*?^\.ends", text, re.M | re.S)
    for line in lane_block.group(0).splitlines()[1:]:
        f = line.split()
        if f and f[0][0] in "Xx" and f[-1] in cells:
            for dev, model_name in cells[f[-1]]:
                out.append((f"xl.{f[0].lower()}.{dev}.m{model_name}", f[-1], dev[1:].upper()))
    return out


def op_job(model: Path, corner, tag: str) -> "ngspice.Job":
    """The static figures of a model lane (deck benches/sizing): per modulation code 15 and 0, per input level of
    200 and VPPD_LOW mVppd, the two load currents and the supply current."""
    from .. import ngspice
    from .lane import code_sources, common_params, input_vppd
    hi, lo = input_vppd() / 4, VPPD_LOW * 1e-3 / 4
    vdd, cm = config.supply(), config.design()["input_cm"]
    points = []
    for code in (15, 0):
        points += [f"alter vm{b} dc = {vdd if code >> b & 1 else 0:g}" for b in range(4)]
        for a in (hi, -hi, lo, -lo):
            points += [f"alter vinp dc = {cm + a:.6g}", f"alter vinn dc = {cm - a:.6g}", "op",
                       f"echo point m{code} a{a:g}", "print i(v.xload.vsn) i(v.xload.vsp) i(vdd)"]
    p = dict(common_params(), LANE=model, CODE_SOURCES=code_sources(8, 15), VPPD_LOW=VPPD_LOW,
             POINTS="\n".join(points))
    return ngspice.Job("sizing", f"{tag}-op", p, corner)


@dataclass
class Static:
    corner: str
    imod: dict            # (mcode, mVppd) -> A
    share: dict           # (mcode, mVppd) -> the on side's share of the load current, input at '1'
    supply_a: float       # static supply current at code 15, input at '1'


def op_measure(result) -> Static:
    from .lane import input_vppd
    blocks = {b["_label"]: b for b in result.blocks()}
    imod, share = {}, {}
    for code in (15, 0):
        for vppd in (input_vppd() * 1e3, VPPD_LOW):
            a = vppd * 1e-3 / 4
            kp, kn = f"m{code} a{a:g}", f"m{code} a{-a:g}"
            if kp not in blocks or kn not in blocks:
                raise DialPeakError(f"sizing/{result.job.tag}: the op deck printed no point {kp} / {kn}")
            try:
                on, off = blocks[kp]["i(v.xload.vsn)"], blocks[kp]["i(v.xload.vsp)"]
                diff = lambda b: b["i(v.xload.vsn)"] - b["i(v.xload.vsp)"]
                imod[(code, round(vppd))] = (diff(blocks[kp]) - diff(blocks[kn])) / 2
            except KeyError as e:
                raise DialPeakError(f"sizing/{result.job.tag}: no {e.args[0]} printed")
            share[(code, round(vppd))] = max(on, off) / (on + off)
    supply = blocks[f"m15 a{input_vppd() / 4:g}"].get("i(vdd)")
    if supply is None:
        raise DialPeakError(f"sizing/{result.job.tag}: no i(vdd) printed")
    return Static(result.job.corner.name, imod, share, -supply)
