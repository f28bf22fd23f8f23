"""The trim's pick rule on stated sweep points (figures from the ss/85 C and ff/-40 C sweeps at 8 mA, 2026-12-16,
224/0.25 tails with the 400 ohm pre-driver loads)."""
from dataclasses import dataclass

import pytest

from dial_peak import trim


@dataclass
class Point(trim.CodePoint):
    """A sweep point with its two figures given instead of measured."""
    given_dj: float = 0.0
    given_height: float = 0.0

    @property
    def dj(self) -> float:
        return self.given_dj

    @property
    def height_pct(self) -> float:
        return self.given_height


def pts(*rows):
    return [Point(code, None, 7.5e-3, dj, h) for code, dj, h in rows]


def test_picks_least_dj_not_largest_smaller_margin():
    # ss/85 C: code 4 clears the eye row by most (92 %) but has 5x the Dj of code 6
    assert trim.pick(pts((4, 0.094, 92), (6, 0.017, 89), (7, 0.028, 86))).pcode == 6


def test_near_tie_in_dj_goes_to_the_larger_eye():
    # ff/-40 C: 0.003 UI apart is inside the 1 ps resolution; code 11 has the larger eye
    assert trim.pick(pts((11, 0.008, 94), (12, 0.005, 90), (13, 0.013, 86))).pcode == 11


def test_a_code_failing_the_eye_row_is_never_picked():
    assert trim.pick(pts((5, 0.001, 60), (6, 0.020, 80))).pcode == 6


def test_none_passing_gives_the_least_miss():
    assert trim.pick(pts((0, 0.45, 60), (1, 0.32, 76), (2, 0.20, 86))).pcode == 2


# --- the walk (trim.search) against measured whole sweeps (tests/cases/trim_search/sweeps.yaml) ------------------

def _recorded():
    import yaml
    from pathlib import Path
    path = Path(__file__).parent / "cases" / "trim_search" / "sweeps.yaml"
    return yaml.safe_load(path.read_text())["sweeps"]


def _walk(points: dict, start: int):
    ran = []

    def run_codes(codes):
        ran.extend(codes)
        return [points[c] for c in codes]
    return trim.pick(trim.search(run_codes, list(points), start)), ran



@pytest.mark.parametrize("name", list(_recorded()))
def test_walk_finds_the_sweeps_own_pick_from_the_nominal_pick(name):
    """From the code the product starts at (a corner's nominal pick; for a Monte Carlo die, its corner's), the walk
    picks what trim.pick chose over the whole measured sweep, running each code once; from the pick itself too."""
    rec = _recorded()[name]
    points = {c: pts((c, dj, h))[0] for c, (dj, h) in rec["points"].items()}
    assert trim.pick(list(points.values())).pcode == rec["pick"]
    chosen, ran = _walk(points, rec["start"])
    assert chosen.pcode == rec["pick"], (name, chosen.pcode, ran)
    assert len(ran) == len(set(ran)) and set(ran) <= set(points)
    # started at the pick itself (test_lane's Monte Carlo dies): it stays, after running both neighbours
    chosen, ran = _walk(points, rec["pick"])
    assert chosen.pcode == rec["pick"] and {rec["pick"] - 1, rec["pick"] + 1} & set(points) <= set(ran), ran


def test_walk_goes_down_the_dj_valley_in_both_orders():
    """Unequal Dj along the codes, every eye passing: a valley at code 9 (Dj 0.02 UI, rising by 0.01 to 0.03 UI per
    code on each side). From code 4 the walk climbs to 9; on the mirrored sweep (code c -> 15 - c) from 11 it goes
    down to 6. A walk that preferred the larger Dj would end at an edge code (0 or 15) in both."""
    dj = {c: 0.02 + 0.01 * abs(c - 9) + 0.002 * (c > 9) for c in range(16)}
    for valley, start, order in ((9, 4, lambda c: c), (6, 11, lambda c: 15 - c)):
        points = {order(c): pts((order(c), dj[c], 85))[0] for c in range(16)}
        chosen, ran = _walk(points, start)
        assert chosen.pcode == valley, (chosen.pcode, ran)
        assert len(ran) < 16 and len(ran) == len(set(ran)), ran


def test_walk_runs_fewer_codes_than_the_monte_carlo_window():
    recs = _recorded()
    runs = [len(_walk({c: pts((c, *v))[0] for c, v in recs[d]["points"].items()}, recs[d]["start"])[1])
            for d in ("tt-mc00", "tt-mc25")]
    assert sum(runs) < 2 * 9, runs


def test_walk_stuck_in_a_closed_eye_is_stricter_never_looser():
    """Started inside the closed-eye codes (ff/-40 C, 8 mA, code 0: no eye at codes 0-3) the walk stops among
    failing codes: its pick fails the rows, where the sweep's pick passes. The walk can miss a passing code; it cannot
    pass a failing one (its pick is a code that ran, held as measured)."""
    rec = _recorded()["ff-40-8mA"]
    points = {c: pts((c, dj, h))[0] for c, (dj, h) in rec["points"].items()}
    chosen, _ = _walk(points, 0)
    assert chosen.pcode != rec["pick"] and not chosen.passes and points[rec["pick"]].passes


def test_walk_over_no_codes_is_an_error():
    from dial_peak.config import DialPeakError
    with pytest.raises(DialPeakError):
        trim.search(lambda codes: [], [], 7)
    with pytest.raises(DialPeakError, match="did not run"):
        trim.search(lambda codes: [], [6, 7, 8], 7)
