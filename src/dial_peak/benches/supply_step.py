"""supply_step: a +/-5 % VDD step during data; eye height and Dj over the window that holds the step and
what follows it (deck: benches/eye with a stepped VDD source)."""
from __future__ import annotations

from .. import config, ngspice, trim
from ..report import Check
from . import eye, modulation

STEP = 0.05          # fraction of VDD (the brief's +/-5 %)
EDGE = 1e-9          # s, rise/fall of the step
STEP_AT_BIT = 280    # the step lands 26 bits into the measured window


def vdd_wave(sign: int, rate: float) -> str:
    v0 = config.supply()
    t0 = STEP_AT_BIT / rate
    return f"dc {v0:g} pwl(0 {v0:g} {t0:.6g} {v0:g} {t0 + EDGE:.6g} {v0 * (1 + sign * STEP):.6g})"


def run(corners, codes, mcode: int | None = None) -> tuple[list, list[Check]]:
    """Trim each corner at nominal VDD (codes given), then rerun the picked code with the step up and down."""
    mcode = config.design()["mod_codes"]["imod_8ma"] if mcode is None else mcode
    rate = config.design()["rate"]
    sweeps = trim.sweep(corners, mcode, codes)
    picked = {c: trim.pick(pts) for c, pts in sweeps.items()}
    jobs = [eye.job(c, picked[c.name].pcode, mcode, tag=f"{c.name}-{'up' if s > 0 else 'down'}",
                    extra={"VDD_WAVE": vdd_wave(s, rate)}, bench="eye")
            for c in corners for s in (+1, -1)]
    runs = [eye.measure(r) for r in ngspice.run_all(jobs)]
    checks = []
    for job, run in zip(jobs, runs):
        imod = picked[run.corner].imod
        direction = job.tag.rsplit("-", 1)[1]
        checks += eye.row_checks(run, imod, f"{run.corner}, VDD step {direction} {STEP:.0%}, code {run.pcode}")
    eye.plot_eyes(runs, "supply_step")
    return runs, checks
