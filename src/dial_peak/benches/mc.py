"""mc: fixed-seed Monte Carlo (the kit's mismatch models, section <lib>_mm) of the lane's eye. Each run is one die:
the lane is trimmed as the product trims it (per-lane peaking code, `trim`), over a window of codes around the
code trim picks at nominal; DCD mean and spread and the Dj and eye-height rows are held in every run
(deck: benches/eye)."""
from __future__ import annotations

from collections import Counter

import numpy as np

from .. import config, ngspice, trim
from ..config import Corner
from ..report import Check
from . import eye

SEED = 20261216
WINDOW = 4          # codes either side of the nominal pick; mismatch moved the best code by up to 4 in 30 runs


def mc_corner(c: Corner) -> Corner:
    return Corner(f"{c.name}-mm", f"{c.lib}_mm", c.temp)


def trim_window(codes, centre: int) -> list[int]:
    return [p for p in codes if abs(p - centre) <= WINDOW]


def run(corners, n_runs: int, codes, mcode: int | None = None, picked: dict | None = None,
        ) -> tuple[list, list[Check]]:
    """Returns the eye run at each MC run's trimmed code, and the checks."""
    mcode = config.design()["mod_codes"]["imod_8ma"] if mcode is None else mcode
    if picked is None:
        picked = {c: trim.pick(pts) for c, pts in trim.sweep(corners, mcode, codes).items()}
    window = {c.name: trim_window(codes, picked[c.name].pcode) for c in corners}
    jobs = [eye.job(mc_corner(c), p, mcode, tag=f"{c.name}-mc{i:02d}-p{p}",
                    extra={"MC_PREFIX": f"setseed {SEED + i}\nmc_source"})
            for c in corners for i in range(n_runs) for p in window[c.name]]
    runs = [eye.measure(r) for r in ngspice.run_all(jobs)]
    jr, er = config.spec_row("dj"), config.spec_row("eye_height")
    chosen_all, checks = [], []
    for c in corners:
        imod = picked[c.name].imod     # set modulation at the nominal corner (modulation bench)
        chosen = []
        for i in range(n_runs):
            pts = [trim.CodePoint(r.pcode, r, imod) for j, r in zip(jobs, runs)
                   if j.tag.startswith(f"{c.name}-mc{i:02d}-")]
            chosen.append(trim.pick(pts))
        chosen_all += [p.run for p in chosen]
        dj = np.array([p.dj for p in chosen])
        h = np.array([p.height_pct for p in chosen])
        dcd = np.array([p.run.eye.dcd_ui if p.run.eye else np.nan for p in chosen])
        spread = ", ".join(f"{k}:{n}" for k, n in sorted(Counter(p.pcode for p in chosen).items()))
        label = f"{c.name}, {n_runs} runs trimmed over codes {window[c.name][0]}-{window[c.name][-1]} (picked {spread})"
        checks.append(Check(f"Dj in every MC run, {label}", jr["brief"], f"<= {jr['limit']['max']} UI each",
                            f"max {dj.max():.3f} UI, mean {dj.mean():.3f}; DCD mean {np.nanmean(dcd):.4f} UI, "
                            f"sigma {np.nanstd(dcd):.4f} UI",
                            f"{jr['limit']['max'] - dj.max():+.3f} UI", bool((dj <= jr["limit"]["max"]).all())))
        checks.append(Check(f"eye height in every MC run, {c.name}", er["brief"], f">= {er['limit']['min']} % each",
                            f"min {h.min():.0f} %, mean {h.mean():.0f} %", f"{h.min() - er['limit']['min']:+.0f} %",
                            bool((h >= er["limit"]["min"]).all())))
    return chosen_all, checks
