"""The lane (cells/lane) at tt, ss/85 C and ff/-40 C: the short form of every lane bench, held against the table
by the gates. A failing figure must be on the open list (spec/open.yaml): the test is then an xfail naming its
row, and a listed figure that passes fails the test (tests/open_rows.py).

Short forms: four peaking codes per corner instead of sixteen, and a Monte Carlo of two dies instead of thirty: the
worst die of the 30-run bench (run 25) beside a passing one (run 0), each trimmed over the product's window
(nominal pick +/- mc.WINDOW). The four codes hold the full 16-code trim's picks at 8 mA (11 / 8 / 12 at tt / ss85 /
ff-40, `dial-peak bench eye`, 2026-12-16), so the supply step and the Monte Carlo run where the full benches do,
and code 3, which over-peaks and fails a row at every corner and both Imods, so the checker must reject a code.
The bit count is the table's own (2 x 127 settling + 127 measured)."""
import numpy as np
import pytest
from open_rows import hold

from dial_peak import config, trim
from dial_peak.benches import mc, modulation, peak_dac, startup, supply_step

SHORT_CODES = [3, 8, 11, 12]
MC_RUNS = [0, 25]        # run 25 (seed mc.SEED + 25): the worst die of the 30-run bench; run 0 passes


def mod_code(which):
    return config.design()["mod_codes"][which]


@pytest.fixture(scope="module")
def trimmed(signoff):
    """trim.hold at both set Imods over the short codes: sweeps and picks by (corner, Imod), and their checks."""
    return trim.hold(signoff, SHORT_CODES, trim.imod_codes("both"))


def test_modulation_row(signoff):
    meas, checks = modulation.run(signoff)
    assert len(checks) == 4 * len(signoff) and all(len(m["imod"]) == 16 for m in meas)
    hold(checks)


def test_peaking_dac_monotonic_and_spans_the_window(signoff):
    _, checks = peak_dac.run(signoff)
    assert len(checks) == 2 * len(signoff)
    hold(checks)


def test_startup_fast_and_slow(signoff):
    meas, checks = startup.run(signoff)
    assert len(meas) == 2 * len(signoff)
    hold(checks)


@pytest.mark.parametrize("imod", ["8 mA", "2 mA"])
def test_eye_rows_at_the_trimmed_code(imod, trimmed, signoff):
    """Eye height and Dj at each corner's pick, the drain SOA, and power at 8 mA."""
    mine = [c for c in trimmed.checks if c.cond.startswith(imod)]
    kinds = {c.row for c in mine}
    assert kinds == ({"eye_height", "dj", "drain_soa", "power"} if imod == "8 mA" else {"eye_height", "dj", "drain_soa"})
    assert {c.corner for c in mine} == {c.name for c in signoff}
    hold(mine)


def test_trim_rejects_codes_outside_the_window(trimmed):
    """The short sweep holds codes that over- or under-peak: the checker must reject one at every corner."""
    for key, pts in trimmed.sweeps.items():
        assert any(not p.passes for p in pts), key


def test_supply_step(trimmed, signoff):
    """Every row during the step and after it, up and down, at each corner's trimmed code (8 mA)."""
    picked = {c.name: trimmed.picks[(c.name, "8 mA")] for c in signoff}
    out, checks = supply_step.run(signoff, SHORT_CODES, picked=picked)
    assert len(out) == 2 * len(signoff) and len(checks) == 8 * len(signoff)
    hold(checks)


@pytest.fixture(scope="module")
def mc_short(trimmed, signoff):
    tt = [c for c in signoff if c.name == "tt"]
    return mc.run(tt, MC_RUNS, range(16), picked={"tt": trimmed.picks[("tt", "8 mA")]})


def test_monte_carlo_runs_differ_and_report_dcd(mc_short):
    runs, checks = mc_short
    assert len(runs) == len(MC_RUNS) and all(r.eye for r in runs)
    dcd = [r.eye.dcd_ui for r in runs]
    assert np.ptp(dcd) > 0.005, "mismatch must move the runs apart (mc_source reseeds each run)"
    assert "DCD mean" in checks[0].measured and "runs 0,25" in checks[0].cond


def test_monte_carlo_holds_dj_and_eye_in_every_run(mc_short):
    _, checks = mc_short
    assert {c.row for c in checks} == {"dj", "eye_height"}
    hold(checks)
