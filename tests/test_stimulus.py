"""The input the benches apply is the input row's: read back from the generated decks (PWL and DC sources) and
measured here, independently of the generator: differential peak-to-peak, 20-80 % edge time, UI, pattern.
The same measurement on a deck built with the old, doubled amplitude must fail."""
import re

import numpy as np
import pytest

from dial_peak import config, ngspice
from dial_peak.benches import eye, lane, modulation, startup

ROW = config.spec_row("input")["limit"]      # vppd (mV), rate_bps, prbs, edge_2080_s
TOL = 0.005                                  # 0.5 %: the deck prints 6 significant digits


def source_pwl(deck: str, name: str) -> np.ndarray:
    """(t, v) points of `name inp 0 pwl( ... )`, its continuation lines included."""
    m = re.search(rf"^{name} \S+ 0 pwl\(\n(.*?)\n\+ \)", deck, re.M | re.S)
    nums = [float(x) for line in m.group(1).splitlines() for x in line.lstrip("+ ").split()]
    return np.array(nums).reshape(-1, 2)


def differential(deck: str) -> tuple[np.ndarray, np.ndarray]:
    p, n = source_pwl(deck, "Vinp"), source_pwl(deck, "Vinn")
    t = np.union1d(p[:, 0], n[:, 0])
    return t, np.interp(t, *p.T) - np.interp(t, *n.T)


def measure_pwl(deck: str) -> dict:
    """Peak-to-peak differential, the 20-80 % time of every edge, the UI (shortest spacing of edge starts:
    PRBS-7 has single bits) and the bits sampled mid-UI."""
    t, d = differential(deck)
    vpp = d.max() - d.min()
    lo, hi = d.min() + 0.2 * vpp, d.min() + 0.8 * vpp
    moving = np.nonzero(np.diff(d) != 0)[0]              # segments where the differential input ramps
    edges = [abs(t[i + 1] - t[i]) * (hi - lo) / abs(d[i + 1] - d[i]) for i in moving]
    ui = np.diff(t[moving]).min()
    centres = (np.arange(int(t[-1] / ui)) + 0.5) * ui
    bits = (np.interp(centres, t, d) > 0).astype(int)
    return {"vppd": vpp, "edge": np.array(edges), "ui": ui, "bits": bits}


def holds_input_row(fig: dict) -> list[str]:
    """What the measured stimulus gets wrong against the input row (empty: nothing)."""
    wrong = []
    if abs(fig["vppd"] / (ROW["vppd"] * 1e-3) - 1) > TOL:
        wrong.append(f"{fig['vppd']*1e3:.1f} mVppd, row {ROW['vppd']}")
    if np.abs(fig["edge"] / ROW["edge_2080_s"] - 1).max() > TOL:
        wrong.append(f"edges {fig['edge'].min()*1e12:.1f}-{fig['edge'].max()*1e12:.1f} ps 20-80 %")
    if abs(fig["ui"] * ROW["rate_bps"] - 1) > TOL:
        wrong.append(f"UI {fig['ui']*1e12:.1f} ps")
    b = fig["bits"]
    if ROW["prbs"] != 7 or not (b[7:] == b[:-7] ^ b[1:-6]).all() or not (b[127:] == b[:-127]).all():
        wrong.append("not the PRBS-7 recurrence b[n] = b[n-7] xor b[n-6], period 127")
    return wrong


GOOD = {"vppd": ROW["vppd"] * 1e-3, "edge": np.full(4, ROW["edge_2080_s"]), "ui": 1 / ROW["rate_bps"]}


def _prbs7(n):
    """The recurrence b[n] = b[n-7] xor b[n-6], seeded with ones: an independent PRBS-7 for the cases below."""
    b = [1] * 7
    while len(b) < n:
        b.append(b[-7] ^ b[-6])
    return np.array(b)


@pytest.mark.parametrize("key, factor", [("vppd", 1 + 2 * TOL), ("vppd", 1 - 2 * TOL), ("edge", 1 + 2 * TOL),
                                         ("edge", 1 - 2 * TOL), ("ui", 1 + 2 * TOL), ("ui", 1 - 2 * TOL)])
def test_stimulus_check_fails_just_past_each_side(key, factor):
    fig = dict(GOOD, bits=_prbs7(381))
    assert holds_input_row(fig) == []
    inside = dict(fig, **{key: fig[key] * (1 + (factor - 1) / 4)})
    assert holds_input_row(inside) == [], key
    assert holds_input_row(dict(fig, **{key: fig[key] * factor})) != [], (key, factor)


def test_stimulus_check_fails_on_a_wrong_pattern():
    bits = _prbs7(381)
    bits[200] ^= 1
    assert holds_input_row(dict(GOOD, bits=bits)) != []


def deck_text(job) -> str:
    return ngspice.write_deck(job).read_text()


@pytest.fixture(scope="module")
def tt():
    return config.corners("tt")[0]


def test_eye_deck_applies_the_input_row(tt):
    """The eye run's deck and its settling run's deck (settle.cir) each apply the input row over all their bits."""
    job = eye.job(tt, 9, 15, tag="stimulus-check")
    fig = measure_pwl(deck_text(job))
    assert holds_input_row(fig) == []
    d = config.design()
    n, pre = d["settle_bits"] + eye.PATTERN_BITS, d["presettle_bits"]
    assert len(fig["bits"]) >= n
    # every edge of the pattern over the eye run's bits, the one into its first bit included
    assert len(fig["edge"]) == int(np.count_nonzero(np.diff(lane.bits(pre + n)[pre - 1:]))) > 50
    settle = measure_pwl((job.run_dir / ngspice.SETTLE_DECK).read_text())
    assert holds_input_row(settle) == []
    assert len(settle["edge"]) > 100 and len(settle["bits"]) >= pre


def test_old_doubled_amplitude_is_caught(tt, monkeypatch):
    """The earlier generator put +/- vppd/2 on each side: 400 mVppd. The same measurement must refuse it."""
    cm = config.design()["input_cm"]
    monkeypatch.setattr(lane, "input_level", lambda sign, bit: cm + sign * lane.input_vppd() / 2 * (1 if bit else -1))
    wrong = holds_input_row(measure_pwl(deck_text(eye.job(tt, 9, 15, tag="stimulus-old"))))
    assert wrong and "400.0 mVppd" in wrong[0]


def dc_states(deck: str) -> list[float]:
    """Differential input of each state a DC deck holds: the sources' values, then each `alter` pair."""
    vals = {"vinp": [], "vinn": []}
    for m in re.finditer(r"^(Vinp|Vinn) \S+ 0 (?:dc )?([-+0-9.eE]+)", deck, re.M):
        vals[m.group(1).lower()].append(float(m.group(2)))
    for m in re.finditer(r"^\s*alter (vinp|vinn) dc = ([-+0-9.eE]+)\s*$", deck, re.M):
        vals[m.group(1)].append(float(m.group(2)))
    assert len(vals["vinp"]) == len(vals["vinn"]) > 0
    return [p - n for p, n in zip(vals["vinp"], vals["vinn"])]


def test_modulation_deck_holds_both_input_levels(tt):
    states = dc_states(deck_text(modulation.jobs([tt], codes=[0, 15], tag="-stimulus-check")[0]))
    assert max(states) - min(states) == pytest.approx(ROW["vppd"] * 1e-3, rel=TOL)
    assert max(states) == pytest.approx(-min(states), rel=TOL)       # symmetric about zero


def test_startup_deck_holds_a_one_at_half_the_swing(tt):
    job = startup.jobs([tt])[0]
    states = dc_states(deck_text(job))
    assert states == pytest.approx([ROW["vppd"] * 1e-3 / 2], rel=TOL)
