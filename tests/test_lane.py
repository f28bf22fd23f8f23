"""The lane (cells/lane) at tt, ss/85 C and ff/-40 C: the short form of every lane bench, held against the table
by the gates. A failing figure must be on the open list (spec/open.yaml): the test is then an xfail naming its
row, and a listed figure that passes fails the test (tests/open_rows.py).

What each short form must catch, and why it still does:
- The trim at 8 mA, whose picks the supply step, the budget, the power row and the Monte Carlo run at: at tt and
  ff-40 a walk (trim.search) from the corner's pick of the full 16-code trim (7 / 4 / 9 at tt / ss85 / ff-40;
  `dial-peak bench eye --codes all` on the 2-stage lane, 2026-12-22; tests/cases/trim_search/sweeps.yaml) instead of
  a sweep: it runs the start and both neighbours and moves on while a neighbour is preferred, so each pick is held
  against both neighbours as measured in this run; at ss85 the pick, both neighbours and code 14 (below). The trim
  at 2 mA: the full trim's picks alone (8 / 5 / 12), where the eye, Dj and drain-SOA rows are held; rows that pass
  at a code mean the trim's own pick passes the eye and Dj rows too (it is the passing code with the least Dj).
  It must catch a row just failing at a corner: at ss85, 8 mA, code 14 runs beside the pick's walk; its eye is
  69.2 % of 2 x Imod against the row's 70 % (its Dj passes), and the checker must reject it
  (test_trim_rejects_the_code_just_short_of_the_eye_row). In every sweep, at each corner and Imod, the pick's own
  measured eye moved just past either row must be rejected and moved just inside both must pass
  (test_trim_rejects_each_pick_moved_just_past_either_row_in_every_sweep).
- The Monte Carlo: the 30-run bench's two extreme dies (MC_RUNS) instead of thirty: the die with the largest Dj and
  the die with the largest offset and smallest eye, the ones that decide the Dj, eye and offset-range rows. Each is
  offset-trimmed and then peaking-trimmed over the product's window (nominal pick +/- mc.WINDOW) by the product's own
  walk, started at the die's own pick of the window sweep (MC_STARTS): 5 eye runs where the window sweep ran 18.
  It must catch a die whose Dj or eye fails at its trimmed code: the rows are held at the pick, and the pick
  against both its neighbours inside the window, as measured in this run.
- Every corner, row and the table's bit count (spec/design.yaml settle_bits, then one PRBS-7 period measured) stay as
  they are.
Every bench of the module asks for its runs at once (first_wave, second_wave): see ngspice.batch. The first wave is
shared with the extracted lane's eye (tests/test_eye_pex.py; conftest.py lane_first_wave), so its three long
transients fill the cores while the trim's walks wait on each other."""
from dataclasses import replace

import numpy as np
import pytest
from open_rows import hold
from plans import MC_RUNS, MC_STARTS, NEAR_MISS, PICKS, STARTS   # the trim's and the dies' plans, explained above

from dial_peak import config, ngspice, trim
from dial_peak.benches import budget, mc, modulation, peak_dac, startup, supply_step



def mod_code(which):
    return config.design()["mod_codes"][which]


@pytest.fixture(scope="module")
def first_wave(lane_first_wave):
    """Every bench of this module that does not wait for the trim's picks, asked for at once with the extracted
    lane's eye (conftest.py lane_first_wave)."""
    return lane_first_wave


@pytest.fixture(scope="module")
def trimmed(first_wave):
    """trim.hold at both set Imods by walks: the codes run and picks by (corner, Imod), and their checks."""
    return first_wave["trimmed"]


@pytest.fixture(scope="module")
def second_wave(trimmed, signoff):
    """Every bench that runs at the trim's 8 mA picks, asked for at once: the supply step, the Monte Carlo's two
    extreme dies at tt, and the gain budget at VDD and VDD - 5 %."""
    picked = {c.name: trimmed.picks[(c.name, "8 mA")] for c in signoff}
    tt = [c for c in signoff if c.name == "tt"]
    return ngspice.batch({
        "supply_step": lambda: supply_step.run(signoff, range(16), picked=picked),
        "mc": lambda: mc.run(tt, MC_RUNS, range(16), picked={"tt": picked["tt"]}, starts=MC_STARTS),
        "budget": lambda: budget.run(signoff, {name: p.pcode for name, p in picked.items()}),
    })


def test_modulation_row(signoff, first_wave):
    meas, checks = first_wave["modulation"]
    assert len(checks) == 4 * len(signoff) and all(len(m["imod"]) == 16 for m in meas)
    hold(checks)


def test_peaking_dac_monotonic_and_spans_the_window(signoff, first_wave):
    _, checks = first_wave["peak_dac"]
    assert len(checks) == 2 * len(signoff)
    hold(checks)


def test_startup_fast_and_slow(signoff, first_wave):
    meas, checks = first_wave["startup"]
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


def test_trim_walk_holds_each_pick_against_both_neighbours(trimmed, signoff):
    """Where the plan walks, each pick ran beside both its neighbours (inside 0-15) in this run; every plan's pick
    is the pick over every code it ran, and is the full trim's pick (PICKS); a listed plan ran its codes."""
    assert set(trimmed.sweeps) == set(STARTS) == set(PICKS) == {(c.name, label) for c in signoff
                                                              for label in ("8 mA", "2 mA")}
    for key, pts in trimmed.sweeps.items():
        chosen, ran = trimmed.picks[key], {p.pcode for p in pts}
        assert trim.pick(pts) is chosen and len(ran) == len(pts)
        assert chosen.pcode == PICKS[key], (key, chosen.pcode)
        if isinstance(STARTS[key], list):
            assert ran == set(STARTS[key]), (key, sorted(ran))
        else:
            assert {c for c in (chosen.pcode - 1, chosen.pcode + 1) if 0 <= c <= 15} <= ran, (key, sorted(ran))


def test_trim_rejects_the_code_just_short_of_the_eye_row(trimmed):
    """ss/85 C, 8 mA: code 14 (the least peaking but one) passes the Dj row and its eye falls just short of the eye
    row (69.2 % of 2 x Imod against 70 %, Dj 0.107 UI, 2026-12-22); the checker must reject it and the trim pick
    another code. (The 4-stage lane's case, ss/85 C at 2 mA code 5 at 69.4 %, went with that lane: the 2-stage lane
    has no code that near the row at 2 mA.)"""
    key, code = NEAR_MISS
    pts = {p.pcode: p for p in trimmed.sweeps[key]}
    assert code in pts, sorted(pts)
    height, dj = pts[code].checks()
    limit = config.spec_row("eye_height")["limit"]["min"]
    assert not height.ok and dj.ok and limit - 2 < pts[code].height_pct < limit, (pts[code].height_pct, pts[code].dj)
    assert not pts[code].passes and trimmed.picks[key].pcode != code


def test_trim_rejects_each_pick_moved_just_past_either_row_in_every_sweep(trimmed):
    """Every (corner, Imod) sweep of this run: the pick's own measured eye, its height moved to just under the eye
    row or its Dj to just over the Dj row (the other figure as measured), fails that row's check alone and loses to
    any passing code that ran beside it; moved to just inside both rows it passes. In place of a259ed4's
    test_trim_rejects_codes_outside_the_window, which asked each 4-code sweep for a code far off the rows: the walks
    run codes near the picks, so the limit is planted on this run's figures, at every corner and Imod."""
    hmin, jmax = config.spec_row("eye_height")["limit"]["min"], config.spec_row("dj")["limit"]["max"]

    def moved(p, pct=None, dj=None):
        e = replace(p.run.eye, height=(p.height_pct if pct is None else pct) / 100 * 2 * p.imod,
                    dj_ui=p.run.eye.dj_ui if dj is None else dj)
        return replace(p, run=replace(p.run, eye=e))

    assert len(trimmed.sweeps) == 6
    for key, pts in trimmed.sweeps.items():
        chosen = trimmed.picks[key]
        assert chosen.passes, key
        rest = [q for q in pts if q is not chosen]
        for bad, verdict in ((moved(chosen, pct=hmin - 0.05), [False, True]), (moved(chosen, dj=jmax + 0.0005), [True, False])):
            assert [c.ok for c in bad.checks()] == verdict and not bad.passes, (key, bad.height_pct, bad.dj)
            if any(q.passes for q in rest):
                assert trim.pick(rest + [bad]) is not bad, key
        good = moved(chosen, pct=hmin + 0.05, dj=jmax - 0.0005)
        assert good.passes and [c.ok for c in good.checks()] == [True, True], key


def test_supply_step(second_wave, signoff):
    """Every row during the step and after it, up and down, at each corner's trimmed code (8 mA)."""
    out, checks = second_wave["supply_step"]
    assert len(out) == 2 * len(signoff) and len(checks) == 8 * len(signoff)
    hold(checks)


@pytest.fixture(scope="module")
def mc_short(second_wave):
    return second_wave["mc"]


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


def test_output_pair_switches_fully_at_vdd_and_5_percent_low(second_wave, signoff):
    """The gain budget at each corner's 8 mA pick, at VDD and VDD - 5 %: the output pair steers the modulation
    current fully (out_switching gate), and the pre-driver's .ac gain is what lifts the chain's swing."""
    budgets, checks = second_wave["budget"]
    assert len(budgets) == 2 * len(signoff) and {c.row for c in checks} == {"out_switching"}
    for b in budgets:
        assert b.ac_gain["b"] > 2 * max(b.ac_gain[f"a{k}"] for k in range(1, config.design()["stages"] + 1)), \
            (b.corner, b.vdd, b.ac_gain)
    hold(checks)
