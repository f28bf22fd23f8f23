"""modulation: Imod per modulation code, monotonic, step and DNL (deck: benches/modulation)."""
from __future__ import annotations

from matplotlib.figure import Figure       # no pyplot: benches run side by side in threads (ngspice.batch)
import numpy as np

from .. import gates, ngspice
from .. import pex as pex_mod
from ..gates import Check
from ..report import save_plot
from .lane import code_sources, common_params


def jobs(corners, codes=range(16), pcode: int = 8, pex: bool = False, lane=None, tag: str = "") -> list[ngspice.Job]:
    """pex: the lane with the extracted mod_dac, out_stage and bias_mirror cells (the modulation path).
    lane: another lane netlist (any whose `.subckt lane` takes the schematic lane's pins); tag: its run-folder suffix."""
    p = dict(common_params(), CODES=" ".join(str(c) for c in codes), CODE_SOURCES=code_sources(pcode, 0))
    if pex:
        p["LANE"] = pex_mod.lane_with_extracted(["bias_mirror", "mod_dac", "out_stage"])
        tag = tag or "-pex"
    if lane is not None:
        p["LANE"] = lane
    p["_BENCH"] = "modulation" + tag          # e.g. modulation-pex
    return [ngspice.Job("modulation", c.name + tag, p, c) for c in corners]


def measure(result: ngspice.Result) -> dict:
    codes, imod, vs = [], [], []
    for b in result.blocks():
        codes.append(int(b["_label"]))
        imod.append((b["ipos"] - b["ineg"]) / 2)
        vs.append(b["v(xl.s)"])
    return {"corner": result.job.corner.name, "label": result.job.tag, "bench": result.job.params["_BENCH"],
            "codes": codes, "imod": np.array(imod), "v_s": np.array(vs)}


def checks_for(meas: list[dict]) -> list[Check]:
    out = []
    for m in meas:
        out += gates.modulation(m["codes"], m["imod"], m["bench"], m["corner"])
    return out


def plot(meas: list[dict], name: str = "modulation") -> None:
    fig = Figure(figsize=(6, 4))
    ax = fig.subplots()
    for m in meas:
        ax.plot(m["codes"], m["imod"] * 1e3, "o-", label=m["label"])
    ax.set(title="modulation current per code (OSA load, static)", xlabel="modulation code", ylabel="Imod (mA)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    save_plot(fig, name)


def run(corners, codes=range(16), pex: bool = False, lane=None, tag: str = "") -> tuple[list[dict], list[Check]]:
    meas = [measure(r) for r in ngspice.run_all(jobs(corners, codes, pex=pex, lane=lane, tag=tag))]
    plot(meas, "modulation_pex" if pex else "modulation")
    return meas, checks_for(meas)
