"""mc: fixed-seed Monte Carlo (the kit's mismatch models, section <lib>_mm) of the lane's eye at the code trim
picks at nominal; DCD mean and spread, the Dj row held in every run (deck: benches/eye)."""
from __future__ import annotations

import numpy as np

from .. import config, ngspice, trim
from ..config import Corner
from ..report import Check
from . import eye

SEED = 20261216


def mc_corner(c: Corner) -> Corner:
    return Corner(f"{c.name}-mm", f"{c.lib}_mm", c.temp)


def run(corners, n_runs: int, codes, mcode: int | None = None, picked: dict | None = None) -> tuple[list, list[Check]]:
    mcode = config.design()["mod_codes"]["imod_8ma"] if mcode is None else mcode
    if picked is None:
        picked = {c: trim.pick(pts) for c, pts in trim.sweep(corners, mcode, codes).items()}
    jobs = [eye.job(mc_corner(c), picked[c.name].pcode, mcode, tag=f"{c.name}-mc{i:02d}",
                    extra={"MC_PREFIX": f"setseed {SEED + i}\nmc_source"})
            for c in corners for i in range(n_runs)]
    runs = [eye.measure(r) for r in ngspice.run_all(jobs)]
    jr = config.spec_row("dj")
    checks = []
    for c in corners:
        mine = [r for j, r in zip(jobs, runs) if j.tag.startswith(c.name + "-mc")]
        dj = np.array([eye.dj(r) for r in mine])
        dcd = np.array([r.eye.dcd_ui if r.eye else np.nan for r in mine])
        checks.append(Check(f"Dj in every MC run, {c.name} ({len(mine)} runs, code {picked[c.name].pcode})", jr["brief"],
                            f"<= {jr['limit']['max']} UI each",
                            f"max {dj.max():.3f} UI, mean {dj.mean():.3f}; DCD mean {np.nanmean(dcd):.4f} UI, "
                            f"sigma {np.nanstd(dcd):.4f} UI",
                            f"{jr['limit']['max'] - dj.max():+.3f} UI", bool((dj <= jr["limit"]["max"]).all())))
    return runs, checks
