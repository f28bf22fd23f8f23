"""modulation: Imod per modulation code, monotonic, step and DNL (deck: benches/modulation)."""
from __future__ import annotations

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .. import config, ngspice
from .. import pex as pex_mod
from ..report import Check, plot_dir
from .lane import code_sources, common_params


def jobs(corners, codes=range(16), pcode: int = 8, pex: bool = False) -> list[ngspice.Job]:
    """pex: the lane with the extracted mod_dac, out_stage and bias_mirror cells (the modulation path)."""
    p = dict(common_params(), CODES=" ".join(str(c) for c in codes), CODE_SOURCES=code_sources(pcode, 0))
    if pex:
        p["LANE"] = pex_mod.lane_with_extracted(["bias_mirror", "mod_dac", "out_stage"])
    return [ngspice.Job("modulation", c.name + ("-pex" if pex else ""), p, c) for c in corners]


def measure(result: ngspice.Result) -> dict:
    codes, imod, vs = [], [], []
    for b in result.blocks():
        codes.append(int(b["_label"]))
        imod.append((b["ipos"] - b["ineg"]) / 2)
        vs.append(b["v(xl.s)"])
    imod = np.array(imod)
    steps = np.diff(imod)
    dnl = steps / steps.mean() - 1 if len(steps) else np.array([])
    return {"corner": result.job.corner.name, "label": result.job.tag, "codes": codes, "imod": imod, "steps": steps, "dnl": dnl,
            "v_s": np.array(vs)}


def checks_for(meas: list[dict]) -> list[Check]:
    row = config.spec_row("modulation")
    lim = row["limit"]
    tol = lim["tolerance"]
    out = []
    for m in meas:
        by_code = dict(zip(m["codes"], m["imod"]))
        for code, target in ((0, lim["min_at_code0"]), (15, lim["max_at_code15"])):
            if code in by_code:
                i = by_code[code] * 1e3
                err = (i - target) / target
                out.append(Check(f"Imod code {code}, {m['label']}", row["brief"], f"{target:g} mA +/- {tol:.0%}",
                                 f"{i:.2f} mA ({err:+.1%})", f"{tol - abs(err):+.1%}", abs(err) <= tol))
        if len(m["steps"]):
            out.append(Check(f"Imod monotonic, {m['label']}", row["brief"], "every step > 0",
                             f"min step {m['steps'].min()*1e3:.3f} mA, DNL {m['dnl'].min():+.2f}/{m['dnl'].max():+.2f} LSB",
                             f"{m['steps'].min()*1e3:.3f} mA", bool((m["steps"] > 0).all())))
    return out


def plot(meas: list[dict], name: str = "modulation") -> None:
    fig, ax = plt.subplots(figsize=(6, 4))
    for m in meas:
        ax.plot(m["codes"], m["imod"] * 1e3, "o-", label=m["label"])
    ax.set(title="modulation current per code (OSA load, static)", xlabel="modulation code", ylabel="Imod (mA)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(plot_dir(name), dpi=110)
    plt.close(fig)


def run(corners, codes=range(16), pex: bool = False) -> tuple[list[dict], list[Check]]:
    meas = [measure(r) for r in ngspice.run_all(jobs(corners, codes, pex=pex))]
    plot(meas, "modulation_pex" if pex else "modulation")
    return meas, checks_for(meas)
