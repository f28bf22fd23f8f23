"""modulation: Imod per modulation code, monotonic, step and DNL (deck: benches/modulation)."""
from __future__ import annotations

from matplotlib.figure import Figure       # no pyplot: benches run side by side in threads (ngspice.batch)
import numpy as np

from .. import gates, ngspice
from .. import pex as pex_mod
from ..gates import Check
from ..report import plotting, save_plot
from .lane import code_sources, common_params


SEED_NODES = "xl."     # the lane's nodes, handed from the seed's operating point to the run's (.nodeset)


def jobs(corners, codes=range(16), pcode: int = 8, pex: bool = False, lane=None, tag: str = "",
         seed: dict | None = None) -> list[ngspice.Job]:
    """pex: the lane with the extracted mod_dac, out_stage and bias_mirror cells (the modulation path).
    lane: another lane netlist (any whose `.subckt lane` takes the schematic lane's pins); tag: its run-folder suffix.
    seed: corner name -> another netlist of the same lane (the R-C netlist simplified, for the unsimplified one): its
    operating point at code 0 is solved first, in the same folder, and every lane node of it starts the run's own
    operating points (.nodeset: a first guess for Newton's iterations, never a constraint; ngspice.handover). The
    unsimplified R-C netlist's first operating point otherwise fails gmin and source stepping and ends in ngspice's
    transient operating point, after 25 s to 19 min as Magic's netlist order falls (docs/tools.md)."""
    p = dict(common_params(), CODES=" ".join(str(c) for c in codes), CODE_SOURCES=code_sources(pcode, 0),
             STATE_IC="", STATE_WRITE="")
    if pex:
        p["LANE"] = pex_mod.lane_with_extracted(["bias_mirror", "mod_dac", "out_stage"])
        tag = tag or "-pex"
    if lane is not None:
        p["LANE"] = lane
    p["_BENCH"] = "modulation" + tag          # e.g. modulation-pex
    out = []
    for c in corners:
        if seed is None:
            out.append(ngspice.Job("modulation", c.name + tag, p, c))
            continue
        first = dict(p, LANE=seed[c.name], CODES="0",
                     STATE_WRITE=f"\nset filetype=ascii\nwrite {ngspice.STATE_RAW}")
        out.append(ngspice.Job("modulation", c.name + tag, dict(p, STATE_IC=f"\n.include {ngspice.STATE_IC}"), c,
                               settle=first, settle_nodes=SEED_NODES, settle_card=".nodeset"))
    return out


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


@plotting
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
