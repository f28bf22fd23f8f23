"""The hand analysis with the layout in it: the first milestone's chain, each stage net carrying the wiring a build's
extraction gives it, predicted for any stage count.

Inputs, all measured:
- one gain stage's small-signal elements from ngspice .op (benches/stage_ss: the stage inside its chain, a driver
  stage before it, the next stage after it and the pre-driver on the driver's outputs, the triode pfets forced one
  way as the small-signal benches force them): the pair's gm, gds, gate-source (+ gate-body), gate-drain and drain
  junction capacitances, the follower's, the triode pfet's conductance (R = 1/gds, Eq. 3's R) and its capacitance
  at the follower's gate, the pre-driver's input (its gate-drain capacitance with its gain, Miller);
- each stage net's wiring capacitance: the build's lumped extraction at the corner's paired R-C corner, put on a
  chain of N stages by sizing.role_map (the last stage the built last stage's, the others the mean of the built
  inner stages), as a differential half circuit: a coupling to the other side of the same stage counts twice
  (both ends move, in antiphase), every other coupling once (to an AC ground: supplies, tails, bias, the other
  stages' nets);
- each stage net's wiring resistance: the resistance of that net's resistor network in the build's R-C netlist
  between its drive (every drain and source terminal on the net: the pair's drains, the followers' sources, the
  keep-alive sinks) and its load (every gate terminal on it: the next pair's or the pre-driver's fingers, each
  behind its gate poly), both joined (extraction.between); the same role rule as the capacitance.

The chain (a differential half circuit, three nodes a stage: the output at its drive, the output at its load, the
follower's gate) is solved at each frequency; the wiring as a pi: half its capacitance at the drive, half at the
load, its resistance between. Figures: each stage's DC gain and -3 dB bandwidth inside the chain, the chain's gain,
bandwidth and in-band peaking, and the Eq. 3 figures (Requ, Lequ, damping) with the wiring's capacitance in the
stage's load. Held against the model lane (benches/sizing.py, schematic plus the same lumped capacitance, no R) by
its own .ac (benches/sizing_ac) at the same Vctrl: within 15 % in bandwidth (spec/spec.yaml gates.hand_wiring).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, netlist, ngspice
from .config import DialPeakError
from .hand import bandwidth, peaking_db

NF = "msky130_fd_pr__nfet_01v8_lvt"
PF = "msky130_fd_pr__pfet_01v8"
# What the .op gives of each device: conductances, BSIM4's charge derivatives C_XY = dQ_X/dV_Y (intrinsic, X of the
# gate, drain and source; the body's follow from charge conservation), the overlap and junction capacitances.
TERMS = ("d", "g", "s")
PARAMS = ("gm", "gds", "gmbs", "id") + tuple(f"c{x}{y}" for x in TERMS for y in TERMS + ("b",)) + \
         ("cgso", "cgdo", "capbd", "capbs")
# (role, instance path in the stage_ss deck, model); the keep-alive sink only where the stage holds one
DEVICES = (("pair", "xdut.xpair.xm2", NF), ("load", "xdut.xload.xm4", NF), ("triode", "xdut.xres.xm6", PF),
           ("keepalive", "xdut.xka.xm9", NF), ("pre", "xpre.xm1", NF), ("out", "xout.xm1", NF))


def _has_keepalive() -> bool:
    import re
    text = netlist.netlist_cell("lane").read_text()
    block = re.search(r"^\.subckt gain_stage\b.*?^\.ends", text, re.M | re.S)
    return bool(block and re.search(r"^x\S*\s.*\bkeepalive\s*$", block.group(0), re.M | re.I))


def _prints(keepalive: bool) -> str:
    lines = []
    for role, path, model in DEVICES:
        if role == "keepalive" and not keepalive:
            continue
        lines.append("print " + " ".join(f"@m.{path}.{model}[{p}]" for p in PARAMS))
    return "\n".join(lines)


def jobs(corners, vctrls) -> list[ngspice.Job]:
    from .benches.lane import PACKAGE
    d = config.design()
    cell = netlist.ac_oriented(netlist.netlist_cell("lane"), "schematic")
    prints = _prints(_has_keepalive())
    return [ngspice.Job("stage_ss", c.name, {"STAGE": cell, "PACKAGE": PACKAGE, "VDD": config.supply(),
                                            "REXT": d["rext"], "VINCM": d["input_cm"], "IMOD": d["modulation_max"],
                                            "VCTRLS": " ".join(f"{v:g}" for v in vctrls),
                                            "PRINTS": prints}, c) for c in corners]


@dataclass
class Device:
    """One device's small-signal model at its operating point (the .op's values)."""
    gm: float
    gds: float
    gmbs: float
    i_d: float
    c: dict                 # (X, Y) -> dQ_X/dV_Y over d, g, s, b (intrinsic; the body row by conservation)
    cgso: float
    cgdo: float
    capbd: float
    capbs: float

    def stamp(self, y: np.ndarray, s: complex, node: dict, rhs: np.ndarray | None = None, drive: dict | None = None) -> None:
        """Add the device to a nodal matrix: node maps d, g, s, b to a row or None (AC ground); drive maps a terminal
        to a fixed small-signal voltage (its terms go to rhs)."""
        drive = drive or {}
        cur = {"d": {"g": self.gm, "d": self.gds, "s": -(self.gm + self.gds + self.gmbs), "b": self.gmbs}}
        cur["s"] = {t: -v for t, v in cur["d"].items()}
        adm = {(x, t): cur.get(x, {}).get(t, 0.0) + s * self.c[(x, t)] for x in "dgsb" for t in "dgsb"}
        for a, b, cap in (("g", "s", self.cgso), ("g", "d", self.cgdo), ("b", "d", self.capbd), ("b", "s", self.capbs)):
            adm[(a, a)] += s * cap
            adm[(b, b)] += s * cap
            adm[(a, b)] -= s * cap
            adm[(b, a)] -= s * cap
        for (x, t), v in adm.items():
            row = node.get(x)
            if row is None:
                continue
            if t in drive:
                rhs[row] -= v * drive[t]
            elif node.get(t) is not None:
                y[row, node[t]] += v


def device(b: dict, path: str, model: str) -> Device:
    def v(p):
        key = f"@m.{path}.{model}[{p}]"
        if key not in b:
            raise DialPeakError(f"stage_ss: ngspice printed no {key}")
        return b[key]
    c = {(x, t): v(f"c{x}{t}") for x in TERMS for t in TERMS + ("b",)}
    for t in "dgsb":                                  # the body's charge: Qb = -(Qg + Qd + Qs)
        c[("b", t)] = -(c[("g", t)] + c[("d", t)] + c[("s", t)])
    return Device(v("gm"), v("gds"), v("gmbs"), v("id"), c, v("cgso"), v("cgdo"), v("capbd"), v("capbs"))


@dataclass
class StageSS:
    """One stage's devices at one corner and Vctrl (one side of the differential stage), the pre-driver's pair and
    the output pair, and the pre-driver's load resistor (its drop over its current at the operating point)."""
    corner: str
    vctrl: float
    dev: dict               # role -> Device
    r_pre: float

    @property
    def gm_l(self) -> float:
        return self.dev["load"].gm

    @property
    def g_t(self) -> float:
        return self.dev["triode"].gds

    @property
    def cgs_l(self) -> float:
        """The follower's gate to its source and body, as its gate sees them (Eq. 3's Cgs)."""
        d = self.dev["load"]
        return -(d.c[("g", "s")] + d.c[("g", "b")]) + d.cgso


def point(corner: str, b: dict) -> StageSS:
    dev = {role: device(b, path, model) for role, path, model in DEVICES
           if role != "keepalive" or f"@m.{path}.{model}[gm]" in b}
    return StageSS(corner, float(b["_label"]), dev, (config.supply() - b["v(bp)"]) / dev["pre"].i_d)


# --- the wiring of each stage net ------------------------------------------------------------------------------------

@dataclass
class NetWiring:
    """One stage net's wiring, differential half circuit."""
    c_half: float          # F
    r_ohm: float           # drive to load


def half_circuit_c(pairs: dict[tuple[str, str], float], net: str) -> float:
    """A net's capacitance in the differential half circuit: to its complement (a<k>p <-> a<k>n) twice, the rest once."""
    other = net[:-1] + ("n" if net.endswith("p") else "p")
    c = 0.0
    for (a, b), v in pairs.items():
        if net in (a, b):
            c += 2 * v if other in (a, b) else v
    return c


def stage_resistance(rc_path: Path, stages: int) -> list[float]:
    """Each built stage net's drive-to-load resistance (sizing.net_resistance), the mean of its two sides."""
    from .benches import sizing
    r = sizing.net_resistance(rc_path, [f"a{k}{s}" for k in range(1, stages + 1) for s in "pn"])
    return [(r[f"a{k}p"] + r[f"a{k}n"]) / 2 for k in range(1, stages + 1)]


def chain_wiring(build_dir: Path, corner, stages: int, with_r: bool = True) -> list[NetWiring]:
    """Each of `stages` stage nets' wiring from a build at the corner's paired R-C corner (module doc)."""
    from . import pex
    from .benches import sizing
    w = sizing.wiring_from_build(build_dir, corner)
    pairs = sizing.role_map(w, stages)
    r_built = stage_resistance(pex.lane_rc(build_dir, corner), w.stages) if with_r else [0.0] * w.stages
    inner = r_built[:-1] or r_built
    r = [(sum(inner) / len(inner)) if k < stages else r_built[-1] for k in range(1, stages + 1)]
    return [NetWiring(half_circuit_c(pairs, f"a{k}p"), r[k - 1]) for k in range(1, stages + 1)]


# --- the chain solved --------------------------------------------------------------------------------------------

R_OSA = 50.0               # ohm: the stated load on each output (benches/common/package.inc)
C_PAD = 0.35e-12           # F: pad and ESD capacitance at the die (the same file)


def chain(p: StageSS, wiring: list[NetWiring], f: np.ndarray, peaking: bool = True, c_pre_wire: float = 0.0) -> np.ndarray:
    """Node voltages per frequency, shape (len(f), stages, 3): [output at drive, output at load, follower gate] of
    each stage, for 1 V (differential half circuit) at the first pair's gate. Every device is its .op model
    (Device.stamp) on its nodes; AC ground: the supplies, the tails and the pre-driver's (differential signal),
    Vctrl, the triodes' sources. After the chain: the pre-driver's pair, its load resistor and the wiring on its
    output, the output pair (its drain into the stated 50 ohm and pad). peaking False: the triode shorted (the
    follower's gate on AC ground: the plain 1/gm load). c_pre_wire: the wiring's capacitance on the pre-driver's
    outputs (bp / bn), half circuit."""
    n = len(wiring)
    q, r = 3 * n, 3 * n + 1                    # the pre-driver's output, the output pair's drain
    size = 3 * n + 2
    out = np.zeros((len(f), n, 3), dtype=complex)
    big = 1e6                                   # S: a shorted element (R = 0, or the triode with no peaking)
    d = p.dev
    for i, fr in enumerate(f):
        s = 2j * np.pi * fr
        y = np.zeros((size, size), dtype=complex)
        rhs = np.zeros(size, dtype=complex)

        def add(a, b, adm):                     # an admittance between nodes a and b (None: AC ground)
            if a is not None:
                y[a, a] += adm
            if b is not None:
                y[b, b] += adm
            if a is not None and b is not None:
                y[a, b] -= adm
                y[b, a] -= adm
        for k in range(n):
            o, ld, g = 3 * k, 3 * k + 1, 3 * k + 2
            w = wiring[k]
            gate = None if k == 0 else 3 * (k - 1) + 1
            d["pair"].stamp(y, s, {"d": o, "g": gate, "s": None, "b": None}, rhs, {"g": 1.0} if k == 0 else None)
            d["load"].stamp(y, s, {"d": None, "g": g, "s": o, "b": o})
            d["triode"].stamp(y, s, {"d": g, "g": None, "s": None, "b": None})
            if not peaking:
                add(g, None, big)
            if "keepalive" in d:
                d["keepalive"].stamp(y, s, {"d": o, "g": None, "s": None, "b": None})
            add(o, None, s * w.c_half / 2)
            add(o, ld, 1.0 / w.r_ohm if w.r_ohm > 0 else big)
            add(ld, None, s * w.c_half / 2)
        d["pre"].stamp(y, s, {"d": q, "g": 3 * (n - 1) + 1, "s": None, "b": None})
        add(q, None, 1.0 / p.r_pre + s * c_pre_wire)
        d["out"].stamp(y, s, {"d": r, "g": q, "s": None, "b": None})
        add(r, None, 1.0 / R_OSA + s * C_PAD)
        out[i] = np.linalg.solve(y, rhs)[:3 * n].reshape(n, 3)
    return out


@dataclass
class ChainFigures:
    corner: str
    vctrl: float
    stages: int
    gain_db: float
    bw_hz: float
    peak_db: float
    stage_gain: list[float]
    stage_bw_hz: list[float]
    f: np.ndarray
    h: np.ndarray


F = np.logspace(6, np.log10(50e9), 400)


def figures(p: StageSS, wiring: list[NetWiring], peaking: bool = True, c_pre_wire: float = 0.0) -> ChainFigures:
    v = chain(p, wiring, F, peaking, c_pre_wire)
    h = v[:, -1, 1]
    prev = np.concatenate([np.ones((len(F), 1)), v[:, :-1, 1]], axis=1)
    stage = v[:, :, 1] / prev
    return ChainFigures(p.corner, p.vctrl, len(wiring), float(20 * np.log10(abs(h[0]))), bandwidth(F, h),
                        peaking_db(h), [float(abs(x)) for x in stage[0]],
                        [bandwidth(F, stage[:, k]) for k in range(len(wiring))], F, h)


def lequ(p: StageSS) -> float:
    """Eq. 3 with the current through Cgs kept: Cgs (R - 1/gm) / gm (hand.StagePoint.lequ)."""
    return max(p.cgs_l * (1 / p.g_t - 1 / p.gm_l) / p.gm_l, 1e-15)


def zeta(p: StageSS, c_node: float) -> float:
    return 0.5 / p.gm_l * np.sqrt(c_node / lequ(p))


def run_points(corners, vctrls) -> dict[str, list[StageSS]]:
    results = ngspice.run_all(jobs(corners, vctrls))
    return {c.name: [point(c.name, b) for b in r.blocks()] for c, r in zip(corners, results)}


# --- held against the model lane's own .ac ------------------------------------------------------------------------

def model_ac_job(corner, stages: int, vctrls, build_dir: Path | None, tag: str = "") -> ngspice.Job:
    """The model lane (the committed cells at `stages` stages, the build's lumped capacitance at the corner's paired
    R-C corner; none without a build), its triodes forced as the small-signal benches force them, .ac per Vctrl."""
    from .benches import lane as lane_bench
    from .benches import sizing
    w = sizing.wiring_from_build(build_dir, corner) if build_dir is not None else None
    name = f"hand-{corner.name}-{stages}{'-wired' if w else ''}"
    m = sizing.model_lane(sizing.Candidate(name, stages), config.BUILD_DIR / "netlist" / "model", w, 1.0,
                          vctrl=vctrls[0])
    m = netlist.ac_oriented(m, "schematic")
    lines = []
    for i, v in enumerate(vctrls):
        lines += [f"alter @v.xl.vforce_vctrl[dc] = {v:g}", "ac dec 40 1e6 50e9",
                  f"wrdata sizing_ac_{i}.txt mag(v(xl.a{stages}p) - v(xl.a{stages}n))"]
    p = dict(lane_bench.common_params(), LANE=m, OUTP=f"a{stages}p", OUTN=f"a{stages}n",
             VCTRLS=" ".join(f"{v:g}" for v in vctrls),
             CODE_SOURCES=lane_bench.code_sources(0, config.design()["mod_codes"]["imod_8ma"]), SWEEP="\n".join(lines))
    return ngspice.Job("sizing_ac", tag or name, p, corner)


def model_ac(result: ngspice.Result) -> list[dict]:
    vctrls = [float(v) for v in result.job.params["VCTRLS"].split()]
    out = []
    for i, v in enumerate(vctrls):
        d = result.table(f"sizing_ac_{i}.txt")
        out.append({"vctrl": v, "f": d[:, 0], "mag": d[:, 1], "gain_db": float(20 * np.log10(d[0, 1])),
                    "bw": bandwidth(d[:, 0], d[:, 1]), "peak_db": peaking_db(d[:, 1])})
    return out


def pre_wiring(build_dir: Path, corner) -> float:
    """The wiring's capacitance on the pre-driver's outputs (bp / bn), half circuit, from the build at the corner's
    paired R-C corner."""
    from .benches import sizing
    w = sizing.wiring_from_build(build_dir, corner)
    return half_circuit_c(w.pairs, "bp")


# --- the analysis for any stage count, and its hold against the model ------------------------------------------------

@dataclass
class Prediction:
    corner: str
    stages: int
    with_r: bool
    wiring: list[NetWiring]
    c_pre_wire: float
    figs: list[ChainFigures]            # one a Vctrl of the sweep
    nopeak: ChainFigures

    def best(self, max_peak_db: float) -> ChainFigures | None:
        """The widest bandwidth whose in-band peaking stays within max_peak_db."""
        ok = [f for f in self.figs if f.peak_db <= max_peak_db and np.isfinite(f.bw_hz)]
        return max(ok, key=lambda f: f.bw_hz) if ok else None


def predict(points: dict[str, list[StageSS]], build_dir: Path | None, stages_list, with_r: bool = True
            ) -> list[Prediction]:
    """The chain of each stage count at each corner, over the Vctrl sweep the points were taken at, with the
    build's wiring (none without a build)."""
    from . import config as cfg
    out = []
    for cn, pts in points.items():
        corner = cfg.corners(cn)[0]
        for n in stages_list:
            for r in ((False, True) if with_r and build_dir is not None else (False,)):
                w = chain_wiring(build_dir, corner, n, with_r=r) if build_dir is not None else [NetWiring(0.0, 0.0)] * n
                cpw = pre_wiring(build_dir, corner) if build_dir is not None else 0.0
                out.append(Prediction(cn, n, r, w, cpw, [figures(p, w, c_pre_wire=cpw) for p in pts],
                                      figures(pts[0], w, peaking=False, c_pre_wire=cpw)))
    return out


@dataclass
class Held:
    corner: str
    stages: int
    vctrl: float
    hand_bw: float
    model_bw: float
    hand_peak_db: float
    model_peak_db: float

    @property
    def err_pct(self) -> float:
        return 100 * (self.hand_bw / self.model_bw - 1)


def hold(points: dict[str, list[StageSS]], build_dir: Path | None, stages: int, corners) -> list[Held]:
    """The hand chain (no wiring R: the model has none) against the model lane's own .ac at each Vctrl of the points,
    at each of `corners`."""
    vctrls = [p.vctrl for p in next(iter(points.values()))]
    results = ngspice.run_all([model_ac_job(c, stages, vctrls, build_dir) for c in corners])
    out = []
    for c, r in zip(corners, results):
        pts = points[c.name]
        w = chain_wiring(build_dir, c, stages, with_r=False) if build_dir is not None else [NetWiring(0.0, 0.0)] * stages
        cpw = pre_wiring(build_dir, c) if build_dir is not None else 0.0
        for p, m in zip(pts, model_ac(r)):
            if abs(p.vctrl - m["vctrl"]) > 1e-9:
                raise DialPeakError(f"hand hold: Vctrl {p.vctrl} against the model's {m['vctrl']}")
            fg = figures(p, w, c_pre_wire=cpw)
            out.append(Held(c.name, stages, p.vctrl, fg.bw_hz, m["bw"], fg.peak_db, m["peak_db"]))
    return out


def checks(held: list[Held]) -> list:
    from . import gates
    return [gates.hand_wiring(h.hand_bw, h.model_bw, "hand", h.corner,
                              f"{h.stages} stages, Vctrl {h.vctrl:g} V, wiring of the build") for h in held]


# --- the report's section ------------------------------------------------------------------------------------------

def report_lines(preds: list[Prediction], held: list[Held], build_dir: Path | None, max_peak_db: float) -> list[str]:
    """Markdown: each stage net's wiring, each stage count's chain (best Vctrl within max_peak_db, without and with
    the wiring's resistance), each stage's gain and bandwidth inside the chosen chain, and the hold against the
    model lane."""
    from . import config as cfg
    lim = None
    try:
        from . import gates
        lim = gates.gate_spec("hand_wiring")["limit"]["max_err_pct"]
    except KeyError:
        pass
    lines = [f"Wiring from the build in `{build_dir}` (lumped capacitance at each corner's paired R-C corner; the "
             "drive-to-load resistance of each stage net from its R-C netlist), put on each stage count by the role "
             "rule of benches/sizing.py. Half circuit: a stage net's capacitance with its coupling to the other side "
             "counted twice.", "",
             "| corner | stages | stage net | wiring C, half circuit (fF) | drive-to-load R (ohm) |", "|---|---|---|---|---|"]
    seen = set()
    for p in preds:
        if not p.with_r or (p.corner, p.stages) in seen:
            continue
        seen.add((p.corner, p.stages))
        for k, w in enumerate(p.wiring, 1):
            lines.append(f"| {p.corner} | {p.stages} | a{k} | {w.c_half * 1e15:.1f} | {w.r_ohm:.1f} |")
    lines += ["", "| corner | stages | wiring R | chain DC gain (dB) | BW without peaking (GHz) | best BW within "
              f"{max_peak_db:g} dB peaking (GHz) @ Vctrl | its stage gains | its stage BWs (GHz) |",
              "|---|---|---|---|---|---|---|---|"]
    for p in preds:
        b = p.best(max_peak_db)
        lines.append(f"| {p.corner} | {p.stages} | {'with' if p.with_r else 'without'} | {p.nopeak.gain_db:.2f} | "
                     f"{p.nopeak.bw_hz / 1e9:.2f} | "
                     + (f"{b.bw_hz / 1e9:.2f} @ {b.vctrl:g} V | {', '.join(f'{g:.2f}' for g in b.stage_gain)} | "
                        f"{', '.join(f'{x / 1e9:.2f}' for x in b.stage_bw_hz)} |" if b else "none | - | - |"))
    if held:
        lines += ["", f"Held against the model lane's own .ac (no wiring R in either), bandwidth error limit "
                      f"{lim:g} % (spec/spec.yaml gates.hand_wiring):", "",
                  "| corner | stages | Vctrl (V) | hand BW (GHz) | model BW (GHz) | error | hand / model peaking (dB) |",
                  "|---|---|---|---|---|---|---|"]
        for h in held:
            lines.append(f"| {h.corner} | {h.stages} | {h.vctrl:g} | {h.hand_bw / 1e9:.2f} | {h.model_bw / 1e9:.2f} | "
                         f"{h.err_pct:+.1f} % | {h.hand_peak_db:.1f} / {h.model_peak_db:.1f} |")
    del cfg
    return lines
