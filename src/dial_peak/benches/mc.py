"""mc: fixed-seed Monte Carlo (the kit's mismatch models, section <lib>_mm) of the lane's eye. Each run is one die:
the lane is trimmed as the product trims it (`trim`): first its crossing-point (offset) code, which nulls the die's
idle output (deck: benches/offset), then its peaking code over a window of codes around the code trim picks at
nominal (deck: benches/eye), found by a walk from the nominal pick (trim.search) rather than a sweep of the window.
DCD mean and spread and the Dj and eye-height rows are held in every run."""
from __future__ import annotations

from collections import Counter

import numpy as np

from .. import config, gates, ngspice, trim
from ..config import Corner, DialPeakError
from ..gates import Check
from . import eye, offset

SEED = 20261216
WINDOW = 4          # codes either side of the nominal pick; mismatch moved the best code by up to 4 in 30 runs


def mc_corner(c: Corner) -> Corner:
    return Corner(f"{c.name}-mm", f"{c.lib}_mm", c.temp)


def trim_window(codes, centre: int) -> list[int]:
    return [p for p in codes if abs(p - centre) <= WINDOW]


def run(corners, runs, codes, mcode: int | None = None, picked: dict | None = None,
        starts: dict[tuple[str, int], int | list[int]] | None = None) -> tuple[list, list[Check]]:
    """runs: a count (runs 0..n-1) or the list of run indices (seed SEED + i each). Returns the eye run at each
    MC run's trimmed code, and the checks (Dj and eye height held in every run; DCD mean and spread reported).
    starts: by (corner, run), where a die's walk starts (default: the corner's nominal pick), or the list of codes to
    run as they are."""
    runs = list(range(runs)) if isinstance(runs, int) else list(runs)
    if not runs or not corners or not list(codes):
        raise DialPeakError("bench mc: no dies, corners or codes to run: a check over nothing is not a pass")
    mcode = config.design()["mod_codes"]["imod_8ma"] if mcode is None else mcode
    if picked is None:
        picked = {c: trim.pick(pts) for c, pts in trim.sweep(corners, mcode, codes).items()}
    window = {c.name: trim_window(codes, picked[c.name].pcode) for c in corners}
    die_trims = trim_dies(corners, runs, mcode, picked)

    def die_walk(c, i):
        """One die's peaking trim: a walk (trim.search) over its window from the nominal pick."""
        imod = picked[c.name].imod     # set modulation at the nominal corner (modulation bench)

        def run_codes(pcodes):
            jobs = [eye.job(mc_corner(c), p, mcode, tag=f"{c.name}-mc{i:02d}-p{p}", extra={"MC_PREFIX": die_prefix(i)},
                            ocode=die_trims[(c.name, i)].code) for p in pcodes]
            return [trim.CodePoint(r.pcode, r, imod) for r in map(eye.measure, ngspice.run_all(jobs))]
        start = (starts or {}).get((c.name, i), picked[c.name].pcode)
        return run_codes(list(start)) if isinstance(start, (list, tuple)) else trim.search(run_codes, window[c.name], start)

    # every die's walk at once: the workers stay busy across dies
    walks = ngspice.batch({(c.name, i): (lambda c=c, i=i: die_walk(c, i)) for c in corners for i in runs})
    chosen_all, checks = [], []
    for c in corners:
        imod = picked[c.name].imod
        chosen = [trim.pick(walks[(c.name, i)]) for i in runs]
        visited = sum(len(walks[(c.name, i)]) for i in runs)
        chosen_all += [p.run for p in chosen]
        dj = np.array([p.dj for p in chosen])
        h = np.array([p.run.eye.height if p.run.eye else -np.inf for p in chosen])
        dcd = np.array([p.run.eye.dcd_ui if p.run.eye else np.nan for p in chosen])
        spread = ", ".join(f"{k}:{n}" for k, n in sorted(Counter(p.pcode for p in chosen).items()))
        ocodes = [die_trims[(c.name, i)].code for i in runs]
        ospread = ", ".join(f"{k:+d}:{n}" for k, n in sorted(Counter(ocodes).items()))
        worst = runs[int(np.argmax(dj))]
        cond = (f"modulation code {mcode}, runs {_runs_text(runs)} (seed {SEED} + run), each offset-trimmed (codes "
                f"{ospread}) and peaking-trimmed in the window {window[c.name][0]}-{window[c.name][-1]} "
                f"({visited} codes run over {len(runs)} dies; picked {spread}); worst run {worst}")
        dj_check = gates.every_run(dj, lambda v: gates.dj(v, chosen[0].run.rate, None, "mc", c.name, cond))
        dj_check.measured += (f"; mean {dj.mean():.3f} UI, mean + 3 sigma {dj.mean() + 3 * dj.std():.3f} UI; DCD mean "
                              f"{np.nanmean(dcd):.4f} UI, sigma {np.nanstd(dcd):.4f} UI, mean + 3 sigma "
                              f"{np.nanmean(dcd) + 3 * np.nanstd(dcd):.3f} UI")
        checks.append(dj_check)
        checks.append(gates.every_run(h, lambda v: gates.eye_height(v, imod, "mc", c.name, cond), np.argmin))
        checks.append(offset_range_check([die_trims[(c.name, i)] for i in runs], runs, c.name))
    return chosen_all, checks


def die_prefix(run: int) -> str:
    """The control lines that make run `run` one fixed die: the seed, then the mismatch draw (docs/tools.md)."""
    return f"setseed {SEED + run}\nmc_source"


def trim_dies(corners, runs, mcode: int, picked: dict) -> dict[tuple[str, int], offset.OffsetTrim]:
    """Each die's crossing-point trim (idle input, every offset code) at its corner's nominal peaking pick."""
    keys = [(c, i) for c in corners for i in runs]
    jobs = [offset.job(mc_corner(c), f"{c.name}-mc{i:02d}", picked[c.name].pcode, mcode, die_prefix(i))
            for c, i in keys]
    return {(c.name, i): offset.measure(r) for (c, i), r in zip(keys, ngspice.run_all(jobs))}


def offset_range_check(trims: list[offset.OffsetTrim], runs: list[int], corner: str) -> Check:
    """The offset trim's range held in every die; the reported die is the one whose pick lies furthest out."""
    worst = int(np.argmax([abs(t.code) for t in trims]))
    return gates.every_run(list(range(len(trims))),
                           lambda k: gates.offset_trim(trims[int(k)].code, trims[int(k)].residual_a,
                                                       trims[int(k)].untrimmed_a, "mc", corner, f"run {runs[int(k)]}"),
                           worst_of=lambda _: worst)


def _runs_text(runs: list[int]) -> str:
    return f"{runs[0]}-{runs[-1]}" if runs == list(range(runs[0], runs[-1] + 1)) else ",".join(map(str, runs))
