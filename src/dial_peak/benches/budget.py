"""budget: the lane's gain and swing budget (deck: benches/budget), at each corner at VDD and at VDD - 5 %.

For each stage output (a1..aN), the pre-driver output (b) and the load current: the hand gain from .op values
(an active-inductor stage gm(pair) / (gm + gds of the load follower + gds of the pair: the follower's body is its
source, so no gmb); the pre-driver gm(pair) / (1/R + gds(pair)), R = (VDD - V(bp)) / I(side)
at balance), the .ac gain and -3 dB bandwidth, the static swing with the input held at +/-100 mV (.op), and the
peak-to-peak swing during PRBS-7 data (.tran). The share of the modulation current that the output pair steers
to its on side is held by the out_switching gate."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .. import config, gates, ngspice
from ..gates import Check
from .lane import code_sources, common_params, prbs_pwl

STEP = 0.05          # the supply step's fraction (benches/supply_step)
N_BITS = 254         # one PRBS-7 period measured after one of settling


@dataclass
class Budget:
    corner: str
    vdd: float
    pcode: int
    hand_gain: dict[str, float]          # per stage / pre-driver, V/V
    ac_gain: dict[str, float]            # per stage / pre-driver (ratio of DC gains); "i": A/V of the chain
    ac_bw_hz: dict[str, float]           # -3 dB of the cumulative response at each node
    static_swing: dict[str, float]       # V (differential), A for "i"; input at +100 mV differential
    tran_pp: dict[str, float]            # peak-to-peak differential during data
    share_on: float                      # I(on) / (I(on) + I(off)) at the static input
    extra: dict = field(default_factory=dict)


def nodes(stages: int) -> tuple[str, ...]:
    """The budget's nodes: each stage's output, the pre-driver's (b), the load current (i)."""
    return tuple(f"a{k}" for k in range(1, stages + 1)) + ("b", "i")


def job(corner, vdd: float, pcode: int, mcode: int | None = None, lane=None, tag: str = "") -> ngspice.Job:
    """lane: another lane netlist of the design's stage count (a planted fault's), its run tagged with tag."""
    d = config.design()
    n = d["stages"]
    mcode = d["mod_codes"]["imod_8ma"] if mcode is None else mcode
    rate = config.bit_rate()
    nl = "m" + config.device("nfet_lvt")
    dev = lambda k, inst, q: f"@m.xl.x{k}.{inst}.{nl}[{q}]"
    diff = "\n".join(f"let d{k} = v(xl.a{k}p) - v(xl.a{k}n)" for k in range(1, n + 1))
    p = dict(common_params(), VDD=f"{vdd:g}", PCODE=pcode, MCODE=mcode, CODE_SOURCES=code_sources(pcode, mcode),
             STAGES=n,
             BALANCE_PRINTS="\n".join(f"print {dev(k, 'xpair.xm1', 'gm')} {dev(k, 'xload.xm3', 'gm')} "
                                      f"{dev(k, 'xpair.xm1', 'gds')} {dev(k, 'xload.xm3', 'gds')}" for k in range(1, n + 1)),
             AC_LETS="\n".join(f"let g{k} = mag(v(xl.a{k}p) - v(xl.a{k}n))" for k in range(1, n + 1)),
             AC_VECS=" ".join(f"g{k}" for k in range(1, n + 1)), DIFF_LETS=diff,
             DIFF_VECS=" ".join(f"d{k}" for k in range(1, n + 1)),
             PP_MEAS="\n".join(f"meas tran pp{k} pp d{k} from={127 / rate:.6g} to={N_BITS / rate:.6g}"
                                for k in range(1, n + 1)),
             PWL_P=prbs_pwl(N_BITS, rate, +1), PWL_N=prbs_pwl(N_BITS, rate, -1), NLVT="m" + config.device("nfet_lvt"),
             TSTEP=f"{d['tran_step']:g}", TMAX=f"{d['tran_max_step']:g}", TSTOP=f"{N_BITS / rate:.6g}", TMEAS=f"{127 / rate:.6g}")
    if lane is not None:
        p["LANE"] = lane
    return ngspice.Job("budget", f"{corner.name}-vdd{vdd:g}-p{pcode}{tag}", p, corner)


def _bw(f: np.ndarray, g: np.ndarray) -> float:
    below = np.nonzero(g < g[0] / np.sqrt(2))[0]
    return float(f[below[0]]) if len(below) else float("nan")


def measure(result: ngspice.Result) -> Budget:
    p = result.job.params
    vdd = float(p["VDD"])
    blocks = {b["_label"]: b for b in result.blocks()}
    bal, one = blocks["balance"], blocks["one"]
    key = lambda dev, q: f"@m.xl.{dev}.{p['NLVT']}[{q}]"
    n = int(p["STAGES"])
    names = nodes(n)
    hand = {f"a{k}": bal[key(f"x{k}.xpair.xm1", "gm")]
            / (bal[key(f"x{k}.xload.xm3", "gm")] + bal[key(f"x{k}.xload.xm3", "gds")]
               + bal[key(f"x{k}.xpair.xm1", "gds")]) for k in range(1, n + 1)}
    r_load = (vdd - bal["v(xl.bp)"]) / bal[key("xpre.xm1", "id")]
    hand["b"] = bal[key("xpre.xm1", "gm")] / (1 / r_load + bal[key("xpre.xm1", "gds")])
    ac = result.table("budget_ac.txt")
    f, mags = ac[:, 0], ac[:, 1:]
    dc = mags[0]
    ac_gain = {m: float(dc[k] / (dc[k - 1] if k else 1.0)) for k, m in enumerate(names[:-1])}
    ac_gain["i"] = float(dc[n + 1])
    bw = {m: _bw(f, mags[:, k]) for k, m in enumerate(names)}
    static = dict(zip(names, [one[f"d{k}"] for k in range(1, n + 1)] + [one["db"], one["ion"] - one["ioff"]]))
    s = result.scalars()
    tran = dict(zip(names, [s[f"pp{k}"] for k in range(1, n + 1)] + [s["ppb"], s["ppi"]]))
    share = one["ion"] / (one["ion"] + one["ioff"])
    return Budget(result.job.corner.name, vdd, int(p["PCODE"]), hand, ac_gain, bw, static, tran, share,
                  {"r_pre_ohm": r_load, "stages": n,
                   "tails_v": (bal["v(xl.x1.tail)"], bal[f"v(xl.x{n}.tail)"], bal["v(xl.xpre.tail)"])})


def checks_for(budgets: list[Budget]) -> list[Check]:
    return [gates.out_switching(b.share_on, "budget", b.corner, f"VDD {b.vdd:g} V, peaking code {b.pcode}")
            for b in budgets]


def run(corners, pcodes: dict[str, int], lane=None, tag: str = "") -> tuple[list[Budget], list[Check]]:
    vdd = config.supply()
    jobs = [job(c, v, pcodes[c.name], lane=lane, tag=tag) for c in corners for v in (vdd, vdd * (1 - STEP))]
    budgets = [measure(r) for r in ngspice.run_all(jobs)]
    return budgets, checks_for(budgets)


def markdown(budgets: list[Budget]) -> str:
    """One table a corner and VDD: per node, hand and .ac gain, bandwidth, static and data swings."""
    out = []
    for b in budgets:
        n = b.extra["stages"]
        names = {**{f"a{k}": f"stage {k}" for k in range(1, n + 1)}, "b": "pre-driver", "i": "load current"}
        out += [f"### {b.corner}, VDD {b.vdd:g} V, peaking code {b.pcode}", "",
                "| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) "
                "| swing during data, p-p (.tran) |", "|---|---|---|---|---|---|"]
        for m in nodes(n):
            unit, k = ("mA", 1e3) if m == "i" else ("mV", 1e3)
            hand = f"{b.hand_gain[m]:.2f}" if m in b.hand_gain else "-"
            gain = f"{b.ac_gain[m] * 1e3:.1f} mA/V" if m == "i" else f"{b.ac_gain[m]:.2f}"
            out.append(f"| {names[m]} | {hand} | {gain} | {b.ac_bw_hz[m] / 1e9:.2f} GHz | {b.static_swing[m] * k:+.1f} {unit} "
                       f"| {b.tran_pp[m] * k:.1f} {unit} |")
        t1, t4, tp = b.extra["tails_v"]
        out += ["", f"Output pair steers {100 * b.share_on:.2f} % of the modulation current to its on side; pre-driver "
                f"load {b.extra['r_pre_ohm']:.0f} ohm; tail nodes at balance: stage 1 {t1 * 1e3:.0f} mV, stage {n} "
                f"{t4 * 1e3:.0f} mV, pre-driver {tp * 1e3:.0f} mV.", ""]
    return "\n".join(out)


DOCS_PATH = config.ROOT / "docs" / "gain-budget.md"


def report(corners, pcodes: dict[str, int], to_docs: bool = False) -> list[Check]:
    """Run the budget, write it (build/reports/gain-budget.md, and docs/ with to_docs), return the checks."""
    budgets, checks = run(corners, pcodes)
    text = ("# Gain and swing budget of the lane at 200 mVppd\n\nWritten by `dial-peak bench budget"
            + (" --docs" if to_docs else "") + f" --corners {','.join(c.name for c in corners)} --codes "
            + ",".join(str(pcodes[c.name]) for c in corners) + "` (benches/budget, src/dial_peak/benches/budget.py): "
            "modulation code 15, OSA load, offset code 0, each corner at VDD and at VDD - 5 %. Hand gains from the "
            ".op values at balance: stage gm(pair) / (gm + gds of the load follower, gds of the pair); "
            "pre-driver gm(pair) / (1/R + gds(pair)).\n\n" + markdown(budgets))
    paths = [config.BUILD_DIR / "reports" / "gain-budget.md"] + ([DOCS_PATH] if to_docs else [])
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    print(markdown(budgets))
    return checks
