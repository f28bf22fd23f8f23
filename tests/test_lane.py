"""The lane (cells/lane) at tt, ss/85 C and ff/-40 C: short forms of every lane bench, held against the table.

Short forms: four peaking codes per corner around each corner's window instead of sixteen, and 2 Monte Carlo
runs instead of 30 (each trimmed over the product's window, nominal code +/- 4); the bit count is the table's own (2 x 127 settling + 127 measured). Each assertion can fail:
the sweeps include codes the checker must reject.
"""
import numpy as np
import pytest

from dial_peak import config, trim
from dial_peak.benches import eye, mc, modulation, peak_dac, startup, supply_step

SHORT_CODES = [3, 6, 9, 12]
MC_RUNS = 2


def mod_code(which):
    return config.design()["mod_codes"][which]


@pytest.fixture(scope="module")
def sweep8(signoff):
    return trim.sweep(signoff, mod_code("imod_8ma"), SHORT_CODES)


@pytest.fixture(scope="module")
def sweep2(signoff):
    return trim.sweep(signoff, mod_code("imod_2ma"), SHORT_CODES)


def test_modulation_row(signoff):
    meas, checks = modulation.run(signoff)
    assert all(c.ok for c in checks), [c.figure for c in checks if not c.ok]
    for m in meas:
        assert len(m["imod"]) == 16 and (np.diff(m["imod"]) > 0).all()
        assert abs(m["dnl"]).max() < 0.5, f"{m['corner']}: DNL {m['dnl']}"


def test_peaking_dac_monotonic_and_spans_the_window(signoff):
    meas, checks = peak_dac.run(signoff)
    assert all(c.ok for c in checks)
    for m in meas:
        assert m["vctrl"][0] - m["vctrl"][-1] > 0.3, "the DAC must span at least 0.3 V of Vctrl"


def test_startup_fast_and_slow(signoff):
    meas, checks = startup.run(signoff)
    assert len(meas) == 2 * len(signoff)
    assert all(c.ok for c in checks), [c.measured for c in checks if not c.ok]


@pytest.mark.parametrize("which", ["sweep8", "sweep2"])
def test_eye_rows_at_the_trimmed_code(which, request, signoff):
    sweeps = request.getfixturevalue(which)
    for c in signoff:
        best = trim.pick(sweeps[c.name])
        checks = eye.row_checks(best.run, best.imod, c.name) + [eye.soa_check(best.run, c.name)]
        if which == "sweep8":
            checks.append(eye.power_check(best.run, c.name))
        assert all(k.ok for k in checks), [(k.figure, k.measured) for k in checks if not k.ok]


def test_trim_rejects_codes_outside_the_window(sweep8):
    """Planted: the short sweep holds codes that over- or under-peak; the checker must fail at least one."""
    assert any(not p.passes for pts in sweep8.values() for p in pts)


def test_supply_step(sweep8, signoff):
    """Every row, during the step and after it, at the trimmed code, at ss/85 C (the worst corner; the full bench,
    `dial-peak bench supply-step`, runs all three; CI holds one to stay inside its 60 minutes on 2 cores)."""
    ss = [c for c in signoff if c.name == "ss85"]
    picked = {c: trim.pick(pts) for c, pts in sweep8.items()}
    out, checks = supply_step.run(ss, SHORT_CODES, picked=picked)
    assert len(out) == 2 and len(checks) == 8
    assert all(c.ok for c in checks), [(c.figure, c.measured) for c in checks if not c.ok]


@pytest.fixture(scope="module")
def mc_short(sweep8, signoff):
    """Each run is trimmed as the product trims a lane: every code within mc.WINDOW of the nominal pick."""
    tt = [c for c in signoff if c.name == "tt"]
    return mc.run(tt, MC_RUNS, range(16), picked={"tt": trim.pick(sweep8["tt"])})


def test_monte_carlo_runs_differ_and_report_dcd(mc_short):
    runs, checks = mc_short
    assert len(runs) == MC_RUNS and all(r.eye for r in runs)
    dcd = [r.eye.dcd_ui for r in runs]
    assert np.ptp(dcd) > 0.005, "mismatch must move the runs apart (mc_source reseeds each run)"
    assert "DCD mean" in checks[0].measured


def test_monte_carlo_holds_dj_in_every_run(mc_short):
    _, checks = mc_short
    assert all(c.ok for c in checks), [c.measured for c in checks]
