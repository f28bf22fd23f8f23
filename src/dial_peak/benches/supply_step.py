"""supply_step: a +/-5 % VDD step during data (deck: benches/eye with a stepped VDD source).

The step lands 26 bits into the table's measured window (after the eye method's settling run and its settle_bits,
spec/design.yaml: bit 42 of the eye run with 16 settling bits; the settling run holds VDD at its starting value). Two windows of one PRBS-7 period each are held against the eye and Dj rows: 'during' (from
the settling's end, holding the step) and 'after' (the next period, from 20 ns after the step on).
No CDR: a delay shift caused by the step counts as jitter in the 'during' window, as the Dj row's method says.
"""
from __future__ import annotations

from dataclasses import replace

from .. import config, ngspice, trim
from ..analysis import eye as eye_an
from ..gates import Check
from . import eye
from .lane import bits

STEP = 0.05          # fraction of VDD (the requirement's +/-5 %)
EDGE = 1e-9          # s, rise/fall of the step
STEP_INTO_BITS = 26     # where the step lands in the 'during' window


def bits_at() -> tuple[int, int, int]:
    """(the step's bit, the 'after' window's first bit, the bits simulated), from the eye method's settling."""
    settle = config.design()["settle_bits"]
    return settle + STEP_INTO_BITS, settle + eye.PATTERN_BITS, settle + 2 * eye.PATTERN_BITS


def vdd_wave(sign: int, rate: float) -> str:
    v0 = config.supply()
    t0 = bits_at()[0] / rate
    return f"dc {v0:g} pwl(0 {v0:g} {t0:.6g} {v0:g} {t0 + EDGE:.6g} {v0 * (1 + sign * STEP):.6g})"


def window(run: eye.EyeRun, start_bit: int, stop_bit: int) -> eye.EyeRun:
    """The same run analysed over bits [start_bit, stop_bit) only."""
    keep = run.t < stop_bit / run.rate
    try:
        e = eye_an.analyse(run.t[keep], run.y[keep], bits(127), 1 / run.rate, start_bit)
    except ValueError:
        e = None
    return replace(run, eye=e)


def run(corners, codes, mcode: int | None = None, picked: dict | None = None) -> tuple[list, list[Check]]:
    """Trim each corner at nominal VDD (unless given the picked codes), then rerun with the step up and down."""
    mcode = config.design()["mod_codes"]["imod_8ma"] if mcode is None else mcode
    rate = config.bit_rate()
    if picked is None:
        picked = {c: trim.pick(pts) for c, pts in trim.sweep(corners, mcode, codes).items()}
    _, after_from, total = bits_at()
    jobs = [eye.job(c, picked[c.name].pcode, mcode, n_bits=total, ocode=picked[c.name].ocode,
                    tag=f"{c.name}-step-{'up' if s > 0 else 'down'}",
                    extra={"VDD_WAVE": vdd_wave(s, rate)})
            for c in corners for s in (+1, -1)]
    runs = [eye.measure(r) for r in ngspice.run_all(jobs)]
    checks, out = [], []
    settle = config.design()["settle_bits"]
    for job, r in zip(jobs, runs):
        imod = picked[r.corner].imod
        direction = job.tag.rsplit("-", 1)[1]
        during, after = window(r, settle, after_from), window(r, after_from, total)
        out.append({"corner": r.corner, "direction": direction, "during": during, "after": after, "imod": imod})
        for name, w in (("during", during), ("after", after)):
            checks += eye.row_checks(w, imod, f"{direction}, {name}, VDD {'+' if direction == 'up' else '-'}{STEP:.0%}, "
                                              f"modulation code {mcode}, peaking code {r.pcode}", bench="supply-step")
    eye.plot_eyes([o["during"] for o in out], "supply_step")
    return out, checks
