"""eye: the lane at 5 Gbps PRBS-7 into the stated package and load; eye height, Dj, DCD, power
(deck: benches/eye; analysis: analysis/eye.py)."""
from __future__ import annotations

import re
from dataclasses import dataclass

from matplotlib.figure import Figure       # no pyplot: benches run side by side in threads (ngspice.batch)
import numpy as np

from .. import config, gates, ngspice
from ..analysis import eye as eye_an
from ..gates import Check
from ..report import plotting, save_plot
from .lane import LOADS, bits, code_sources, common_params, prbs_pwl

PATTERN_BITS = 127           # one PRBS-7 period: the bits the eye is measured over


@dataclass
class EyeRun:
    corner: str
    pcode: int
    mcode: int
    ocode: int                  # crossing-point (offset) trim code
    load: str
    t: np.ndarray
    y: np.ndarray
    eye: eye_an.Eye | None      # None: no eye at all (fewer than 4 crossings)
    power_w: float
    v_drain_max: float
    v_drain_min: float
    rate: float
    settle_bits: int            # bits discarded before the eye was folded (the run's method)


METHOD_KEYS = ("settle_bits", "tran_max_step", "eye_save", "presettle_bits", "presettle_max_step", "model_lib_read")
HANDOVER_NODES = "xl."      # the lane's nodes in the deck (instance XL): the state a settling run hands over
SAVES = ("all", "read")


def method(**changes) -> dict:
    """The eye transient's method: spec/design.yaml's settle_bits, tran_max_step and eye_save and spec/process.yaml's
    model_lib_read, with `changes` (bench method holds another method against the reference)."""
    d = config.design()
    m = {k: d[k] for k in METHOD_KEYS[:5]}
    m["model_lib_read"] = config.process()["model_lib_read"]
    m.update(changes)
    if unknown := set(m) - set(METHOD_KEYS):
        raise config.DialPeakError(f"eye method: unknown setting {', '.join(sorted(unknown))}")
    whole = lambda v: isinstance(v, int) and not isinstance(v, bool) and v >= 0
    if not whole(m["settle_bits"]) or not float(m["tran_max_step"]) > 0 or m["eye_save"] not in SAVES \
            or not whole(m["presettle_bits"]) or (m["presettle_bits"] and (m["presettle_bits"] + m["settle_bits"]) % PATTERN_BITS) \
            or not float(m["presettle_max_step"]) > 0 or m["model_lib_read"] not in ngspice.LIB_READS:
        raise config.DialPeakError(f"eye method {m}: settle_bits a whole number >= 0, tran_max_step > 0 s, "
                                   f"eye_save one of {', '.join(SAVES)}, presettle_bits a whole number (0: none) that with "
                                   f"settle_bits makes whole PRBS-7 periods ({PATTERN_BITS} bits: the eye is measured over "
                                   f"the period from its first bit), presettle_max_step > 0 s, "
                                   f"model_lib_read one of {', '.join(ngspice.LIB_READS)}")
    return m


def saved_vectors(load: str) -> str:
    """The deck's .save line for eye_save 'read': the output nodes, the supply's branch and the load's sense
    sources, all the bench reads (the signal, the supply current, the drain extremes); 'all' saves every node."""
    senses = {"osa": ("vsp", "vsn"), "vcsel": ("vsl",)}[load]
    return ".save v(outp) v(outn) vdd#branch " + " ".join(f"v.xload.{s}#branch" for s in senses)


def job(corner, pcode: int, mcode: int, load: str = "osa", rate: float | None = None, n_bits: int | None = None,
        tag: str = "", extra: dict | None = None, bench: str = "eye", ocode: int = 0,
        how: dict | None = None) -> ngspice.Job:
    """how: the eye method (method()); default spec/design.yaml's. n_bits: bits simulated by the eye run itself
    (default the method's settling and one PRBS-7 period). With presettle_bits, a settling run of that many bits
    goes first, with the largest step presettle_max_step and the supply at its starting value, and this run
    continues the pattern from its final state (ngspice.handover): the two runs' settling bits make whole periods,
    so the eye is measured over the period from its first bit, as a run without a settling run measures it (the
    analysis's window then holds the same bits at its ends)."""
    d = config.design()
    m = how or method()
    rate = rate or config.bit_rate()
    n_bits = n_bits or m["settle_bits"] + PATTERN_BITS
    pre = m["presettle_bits"]
    if load not in LOADS:
        raise config.DialPeakError(f"unknown load '{load}' (known: {', '.join(LOADS)})")
    subckt, signal = LOADS[load]
    tstop = n_bits / rate
    p = dict(common_params(), RATE_G=f"{rate/1e9:g}", PCODE=pcode, MCODE=mcode,
             PWL_P=prbs_pwl(n_bits, rate, +1, pre), PWL_N=prbs_pwl(n_bits, rate, -1, pre),
             OCODE=ocode, CODE_SOURCES=code_sources(pcode, mcode, ocode), LOAD=subckt, SIGNAL=signal,
             TSTEP=f"{d['tran_step']:g}", TMAX=f"{float(m['tran_max_step']):g}", TSTOP=f"{tstop:.6g}", TSTART="0",
             TMEAS=f"{m['settle_bits'] / rate:.6g}", SAVE=saved_vectors(load) if m["eye_save"] == "read" else "",
             VDD_WAVE=f"dc {config.supply():g}", MC_PREFIX="", _LIB_READ=m["model_lib_read"],
             STATE_IC=f"\n.include {ngspice.STATE_IC}" if pre else "", STATE_WRITE="")
    p.update(extra or {})
    settle = None
    if pre:
        dc = re.match(r"\s*dc\s+(\S+)", str(p["VDD_WAVE"]), re.I)
        if not dc:
            raise config.DialPeakError(f"eye job: the supply '{p['VDD_WAVE']}' has no dc value for its settling run")
        t_pre = pre / rate
        t_keep = t_pre - 2 * d["tran_step"]             # the settling run keeps only its last points, hands the
        # last over and quits (no eye, no measure)
        settle = dict(p, PWL_P=prbs_pwl(pre, rate, +1), PWL_N=prbs_pwl(pre, rate, -1), TSTOP=f"{t_pre:.6g}",
                      TSTART=f"{t_keep:.6g}", TMEAS=f"{t_keep:.6g}", TMAX=f"{float(m['presettle_max_step']):g}",
                      VDD_WAVE=f"dc {dc.group(1)}", SAVE="", STATE_IC="",
                      STATE_WRITE=f"\nset filetype=ascii\nwrite {ngspice.STATE_RAW}\nrusage all\nquit 0")
    return ngspice.Job(bench, tag or f"{corner.name}-p{pcode}-m{mcode}-{load}" + (f"-o{ocode:+d}" if ocode else ""),
                       p, corner, settle=settle, settle_nodes=HANDOVER_NODES if pre else "")


def settled_bits(params: dict) -> int:
    """The settling bits a filled eye job discards (its TMEAS, in bits)."""
    return int(round(float(params["TMEAS"]) * float(params["RATE_G"]) * 1e9))


def measure(result: ngspice.Result) -> EyeRun:
    p = result.job.params
    rate = float(p["RATE_G"]) * 1e9
    out = result.out_dir / "eye.txt"
    if not out.is_file():
        raise config.DialPeakError(f"{result.job.run_dir}: ngspice wrote no eye.txt (see ngspice.log there)")
    settle = settled_bits(p)
    data = np.loadtxt(out, ndmin=2)
    t, y = data[:, 0], data[:, 1]
    if p["LOAD"] == "vcsel_load":
        y = y - y[t >= settle / rate].mean()
    try:
        e = eye_an.analyse(t, y, bits(PATTERN_BITS), 1 / rate, settle)
    except ValueError:
        e = None
    s = result.scalars()
    return EyeRun(result.job.corner.name, int(p["PCODE"]), int(p["MCODE"]), int(p["OCODE"]), p["LOAD"].removesuffix("_load"), t, y, e,
                  -s["ivdd"] * config.supply(), max(s["voutp_max"], s["voutn_max"]), s["voutn_min"], rate, settle)


def height_pct(run: EyeRun, imod: float) -> float:
    """Eye height as % of the set modulation's peak-to-peak, 2 x Imod (eye_height row)."""
    return 100 * run.eye.height / (2 * imod) if run.eye else float("-inf")


def dj(run: EyeRun) -> float:
    return run.eye.dj_ui if run.eye else float("inf")


def row_checks(run: EyeRun, imod: float, cond: str, bench: str = "eye") -> list[Check]:
    """The eye height and Dj rows for one run (its corner; cond names Imod, code, window...)."""
    return [gates.eye_height(run.eye.height if run.eye else float("-inf"), imod, bench, run.corner, cond),
            gates.dj(dj(run), run.rate, run.eye.dcd_ui if run.eye else None, bench, run.corner, cond)]


def power_check(run: EyeRun, cond: str, bench: str = "eye") -> Check:
    """Mean supply power over the measured bits: gain stages, pre-driver, output, bias, DACs, OSA pull-ups."""
    return gates.power(run.power_w, bench, run.corner, cond)


def soa_check(run: EyeRun, cond: str, bench: str = "eye") -> Check:
    return gates.drain_soa(run.v_drain_max, bench, run.corner, cond)


@plotting
def plot_eyes(runs: list[EyeRun], name: str) -> None:
    runs = [r for r in runs if r.eye]
    if not runs:
        return
    fig = Figure(figsize=(4.5 * len(runs), 3.6))
    axes = fig.subplots(1, len(runs), squeeze=False)
    for ax, r in zip(axes[0], runs):
        ui = 1 / r.rate
        keep = r.t >= r.settle_bits * ui
        phase = ((r.t[keep] / ui - r.eye.centre_ui + 1.0) % 2.0) - 1.0
        order = np.argsort(r.t[keep])
        ax.plot(phase[order], r.y[keep][order] * 1e3, ",", alpha=0.6)
        ax.axvspan(-0.1, 0.1, color="green", alpha=0.1)
        ax.set(title=f"{r.corner} p{r.pcode} m{r.mcode} o{r.ocode:+d} {r.load}\n{r.eye.height*1e3:.1f} mA, Dj {r.eye.dj_ui:.3f} UI",
               xlabel="time (UI, 0 = eye centre)", ylabel="load current (mA)")
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    save_plot(fig, name, dpi=100)
