"""The lane (cells/lane) at tt, ss/85 C and ff/-40 C: the short form of every lane bench, held against the table
by the gates. A failing figure must be on the open list (spec/open.yaml): the test is then an xfail naming its
row, and a listed figure that passes fails the test (tests/open_rows.py).

Short forms: four peaking codes per corner instead of sixteen, and a Monte Carlo of two dies instead of thirty: the
30-run bench's two extreme dies (MC_RUNS), each offset-trimmed and then trimmed over the product's
peaking window (nominal pick +/- mc.WINDOW). The four codes 4, 6, 7, 10 hold the full 16-code trim's picks (8 mA:
7 / 4 / 10 at tt / ss85 / ff-40; 2 mA: 7 / 6 / 10; `dial-peak bench eye`, 2026-12-17), so the supply step and the
Monte Carlo run where the full benches do, and each corner's sweep at each Imod holds a code that fails a row
(4 over-peaks at tt and ff-40; 4 closes the 2 mA eye and 10 under-peaks the 8 mA chain at ss85), so the checker
must reject a code. The bit count is the table's own (2 x 127 settling + 127 measured)."""
import numpy as np
import pytest
from open_rows import hold

from dial_peak import config, trim
from dial_peak.benches import budget, mc, modulation, peak_dac, startup, supply_step

SHORT_CODES = [4, 6, 7, 10]
# The 30-run bench's extremes (2026-12-17, seed mc.SEED + run): run 0 has the largest Dj (0.073 UI at offset code +2),
# run 25 the largest offset (code -7: 4.66 mA idle) and the smallest eye (81.5 %).
MC_RUNS = [0, 25]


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
    """Mismatch moves the dies apart (mc_source reseeds each run). Until issue 14 their DCD showed it (ptp > 0.005
    UI); the offset trim now nulls most of it (0.005 and 0.012 UI, runs 0 and 25), so the dies' own offsets, which
    the trim reads, are the test: each die picks its own offset code (+2 and -7 measured, 2026-12-17)."""
    runs, checks = mc_short
    assert len(runs) == len(MC_RUNS) and all(r.eye for r in runs)
    assert len({r.ocode for r in runs}) == len(runs), [r.ocode for r in runs]
    assert "DCD mean" in checks[0].measured and f"runs {','.join(map(str, MC_RUNS))}" in checks[0].cond


def test_monte_carlo_holds_dj_and_eye_in_every_run(mc_short):
    _, checks = mc_short
    assert {c.row for c in checks} == {"dj", "eye_height", "offset_trim"}
    hold(checks)


def test_offset_trim_nulls_the_worst_die(trimmed, signoff):
    """The crossing-point trim moves the idle output monotonically with the code, and on the worst die it picks a
    code that leaves a small part of the die's own idle offset (a balanced lane picks code 0 at every corner)."""
    assert {t.code for t in trimmed.offsets.values()} == {0}
    tt = [c for c in signoff if c.name == "tt"]
    dies = mc.trim_dies(tt, MC_RUNS, mod_code("imod_8ma"), {"tt": trimmed.picks[("tt", "8 mA")]})
    for die in dies.values():
        assert np.all(np.diff(die.idle_a) > 0), "each code step must raise the idle output"
    worst = dies[("tt", MC_RUNS[-1])]
    assert worst.code != 0 and abs(worst.residual_a) < abs(worst.untrimmed_a) / 5, (worst.code, worst.untrimmed_a)


def test_output_pair_switches_fully_at_vdd_and_5_percent_low(trimmed, signoff):
    """The gain budget at each corner's 8 mA pick, at VDD and VDD - 5 %: the output pair steers the modulation
    current fully (out_switching gate), and the pre-driver's .ac gain is what lifts the chain's swing."""
    picks = {c.name: trimmed.picks[(c.name, "8 mA")].pcode for c in signoff}
    budgets, checks = budget.run(signoff, picks)
    assert len(budgets) == 2 * len(signoff) and {c.row for c in checks} == {"out_switching"}
    for b in budgets:
        assert b.ac_gain["b"] > 2 * max(b.ac_gain[f"a{k}"] for k in range(1, 5)), (b.corner, b.vdd, b.ac_gain)
    hold(checks)
