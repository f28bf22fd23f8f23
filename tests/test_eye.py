"""The eye analysis (spec rows eye_height, dj) on signals whose answer is known by construction."""
import numpy as np
from scipy.signal import lfilter

from dial_peak.analysis import eye

UI, DT = 200e-12, 1e-12


def nrz(tau: float, delay_samples: int = 37, amp: float = 8e-3):
    bits = np.tile(eye.prbs7(127), 3)
    x = np.repeat(2 * bits - 1, int(UI / DT)).astype(float)
    a = np.exp(-DT / tau)
    y = np.roll(lfilter([1 - a], [1, -a], x) * amp, delay_samples)
    return np.arange(len(x)) * DT, y


def test_prbs7_is_maximal_length():
    b = eye.prbs7(254)
    assert (b[:127] == b[127:]).all() and b[:127].sum() == 64


def test_fast_edge_gives_open_eye_and_no_jitter():
    t, y = nrz(tau=5e-12)
    e = eye.analyse(t, y, eye.prbs7(127), UI, 254)
    assert e.height > 0.95 * 16e-3 and e.dj_ui < 0.01


def test_slow_edge_gives_isi_jitter():
    """A single pole at tau = 0.6 UI leaves pattern-dependent crossings: Dj well above 0.05 UI."""
    t, y = nrz(tau=120e-12)
    e = eye.analyse(t, y, eye.prbs7(127), UI, 254)
    assert e.dj_ui > 0.05 and e.height < 0.9 * 16e-3


def test_inverted_output_reads_as_closed_eye():
    """A lane that inverts the data must not pass: the '1' samples are then the low ones."""
    t, y = nrz(tau=5e-12)
    e = eye.analyse(t, -y, eye.prbs7(127), UI, 254)
    assert e.height < 0


def test_height_does_not_hang_on_where_the_time_points_fall():
    """The simulator's time points are uneven (ngspice takes what its step control allows, up to the benches'
    largest step). The same waveform read on a 1 ps grid and on a 7 ps grid that puts no point on the window's
    edges must give one eye height: the '1' minimum of a slow edge lies on the window's edge, where a reading from
    the points alone is up to half a step optimistic (here 0.4 % of 2 x Imod, read from the points alone)."""
    t, y = nrz(tau=120e-12)
    fine = eye.analyse(t, y, eye.prbs7(127), UI, 254)
    coarse = eye.analyse(t[3::7], y[3::7], eye.prbs7(127), UI, 254)
    assert abs(coarse.height - fine.height) < 0.0005 * 16e-3, (coarse.height, fine.height)
    assert abs(coarse.dj_ui - fine.dj_ui) < 0.002, (coarse.dj_ui, fine.dj_ui)
