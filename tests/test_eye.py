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
