"""The eye benches' largest transient step (spec/design.yaml tran_max_step) against a 1 ps step, on the same deck.

On the whole 381-bit runs (2026-12-18; docs/ci-profile.md, 'The transient's step') the 3 ps step moved the load current
by at most 0.017 mA at tt, 8 mA (0.11 % of 2 x Imod), and a 5 ps step by 0.033 mA (0.20 %). Here a 64-bit run at
tt, 8 mA, peaking code 7 is held to 0.15 % of 2 x Imod: the chosen step passes, a step near twice as long fails."""
from pathlib import Path

import numpy as np
import pytest

from dial_peak import config, ngspice
from dial_peak.benches import budget, eye, modulation

N_BITS = 64
LIMIT = 0.0015            # of 2 x Imod


@pytest.fixture(scope="module")
def runs():
    tt = config.corners("tt")[0]
    extra = {"TMEAS": f"{8 / config.bit_rate():.6g}"}
    jobs = [eye.job(tt, 7, 15, n_bits=N_BITS, tag=f"tran-step-{name}", extra=dict(extra, **tmax))
            for name, tmax in (("design", {}), ("1ps", {"TMAX": "1e-12"}), ("6ps", {"TMAX": "6e-12"}))]
    res = ngspice.run_all(jobs + modulation.jobs([tt], codes=[15]))
    return dict(zip(("design", "1ps", "6ps", "modulation"), res))


def _tran_line(deck: Path) -> list[str]:
    lines = [ln.split() for ln in deck.read_text().splitlines() if ln.split()[:1] == ["tran"]]
    assert len(lines) == 1, lines
    return lines[0]


def _error(run, ref) -> float:
    a, b = (np.loadtxt(r.out_dir / "eye.txt", ndmin=2) for r in (run, ref))
    return float(np.abs(np.interp(b[:, 0], a[:, 0], a[:, 1]) - b[:, 1]).max())


def test_design_step_is_what_the_deck_ran(runs, tmp_path):
    """The eye deck that ran, and the budget deck as the bench fills it, carry spec/design.yaml's first and largest
    steps on their one tran line (tran TSTEP TSTOP 0 TMAX)."""
    d = config.design()
    assert d["tran_max_step"] > d["tran_step"]
    tt = config.corners("tt")[0]
    decks = {"eye": runs["design"].job.run_dir / "eye.cir",
             "budget": ngspice.fill_deck(budget.job(tt, config.supply(), 7), tmp_path / "budget")}
    for name, deck in decks.items():
        f = _tran_line(deck)
        assert len(f) == 5 and f[3] == "0", (name, f)
        assert float(f[1]) == d["tran_step"] and float(f[4]) == d["tran_max_step"], (name, f)


def test_design_step_within_limit_of_1ps_and_a_doubled_step_is_not(runs):
    imod = modulation.measure(runs["modulation"])["imod"][0]     # the set Imod at code 15, tt (modulation bench)
    assert 7e-3 < imod < 9e-3, imod
    swing = 2 * imod
    err, err6 = _error(runs["design"], runs["1ps"]), _error(runs["6ps"], runs["1ps"])
    points = {k: len(np.loadtxt(runs[k].out_dir / "eye.txt", ndmin=2)) for k in ("design", "1ps", "6ps")}
    assert points["design"] < points["1ps"] / 2, points
    assert err < LIMIT * swing, f"{err * 1e3:.4f} mA"
    assert err6 > LIMIT * swing, f"a 6 ps step moved the current by only {err6 * 1e3:.4f} mA"
