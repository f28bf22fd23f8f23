"""The trim's pick rule on stated sweep points (figures from the ss/85 C and ff/-40 C sweeps at 8 mA, 2026-12-16,
224/0.25 tails with the 400 ohm pre-driver loads)."""
from dataclasses import dataclass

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
