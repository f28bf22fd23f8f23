"""peak_dac: Vctrl per peaking code, monotonic (deck: benches/peak_dac)."""
from __future__ import annotations

import numpy as np

from .. import gates, ngspice
from .. import pex as pex_mod
from ..gates import Check
from .lane import code_sources, common_params


def jobs(corners, codes=range(16), pex: bool = False) -> list[ngspice.Job]:
    """pex: the lane with the extracted peak_dac and bias_mirror cells in place of the schematic ones."""
    p = dict(common_params(), CODES=" ".join(str(c) for c in codes), CODE_SOURCES=code_sources(0, 15))
    if pex:
        p["LANE"] = pex_mod.lane_with_extracted(["bias_mirror", "peak_dac"])
    return [ngspice.Job("peak_dac", c.name + ("-pex" if pex else ""), p, c) for c in corners]


def measure(result: ngspice.Result) -> dict:
    blocks = result.blocks()
    return {"corner": result.job.corner.name, "label": result.job.tag, "codes": [int(b["_label"]) for b in blocks],
            "vctrl": np.array([b["v(xl.vctrl)"] for b in blocks])}


def checks_for(meas: list[dict]) -> list[Check]:
    out = []
    for m in meas:
        out += gates.peak_dac(m["codes"], m["vctrl"], "peak-dac" + ("-pex" if m["label"].endswith("-pex") else ""),
                              m["corner"])
    return out


def run(corners, pex: bool = False) -> tuple[list[dict], list[Check]]:
    meas = [measure(r) for r in ngspice.run_all(jobs(corners, pex=pex))]
    return meas, checks_for(meas)
