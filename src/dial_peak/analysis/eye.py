"""Eye height, Dj and DCD of a differential NRZ current, exactly as defined in spec/spec.yaml (rows eye_height, dj).

The clock is the pattern's own (no CDR): samples are folded modulo the UI from t = 0. The first `skip_bits`
bits are settling and are dropped. The transmitted bits are known; their latency through the lane is found by
correlating the sampled waveform against them, so a closed eye reads as a negative height, never as a pass.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass
class Eye:
    height: float          # A: min '1' minus max '0' inside the centre window
    dj_ui: float           # UI: peak-to-peak spread of the folded zero crossings
    dcd_ui: float          # UI: |mean rising crossing - mean falling crossing| phase difference
    centre_ui: float       # eye centre phase within the UI (0..1)
    latency_bits: int
    crossings: int
    phase: np.ndarray      # folded time of every kept sample, in UI (for plotting)
    value: np.ndarray


def prbs7(n_bits: int, seed: int = 0x7F) -> np.ndarray:
    """PRBS-7 (x^7 + x^6 + 1), the requirement's pattern, as 0/1."""
    state = [(seed >> i) & 1 for i in range(7)]
    out = np.empty(n_bits, dtype=int)
    for i in range(n_bits):
        out[i] = state[6]
        state = [state[6] ^ state[5]] + state[:6]
    return out


def zero_crossings(t: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Linearly interpolated zero-crossing times and their direction (+1 rising, -1 falling)."""
    s = np.signbit(y)
    i = np.nonzero(s[:-1] != s[1:])[0]
    tc = t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    return tc, np.where(y[i + 1] > y[i], 1, -1)


def _wrap(phase: np.ndarray) -> np.ndarray:
    """Fold to (-0.5, 0.5]."""
    return (phase + 0.5) % 1.0 - 0.5


def analyse(t: np.ndarray, y: np.ndarray, bits: np.ndarray, ui: float, skip_bits: int,
            window_ui: float = 0.2) -> Eye:
    keep = t >= skip_bits * ui
    t, y = t[keep], y[keep]
    tc, direction = zero_crossings(t, y)
    if len(tc) < 4:
        raise ValueError("fewer than 4 zero crossings: no eye")
    ph = tc / ui
    # circular mean crossing phase, then every crossing relative to it
    ref = np.angle(np.mean(np.exp(2j * np.pi * ph))) / (2 * np.pi)
    rel = _wrap(ph - ref)
    dj = float(rel.max() - rel.min())
    dcd = float(abs(rel[direction > 0].mean() - rel[direction < 0].mean())) if (direction > 0).any() and (direction < 0).any() else 0.0
    centre = (ref + rel.mean() + 0.5) % 1.0
    # sample at every bit centre to find the latency against the transmitted bits
    n0, n1 = int(np.ceil(t[0] / ui)), int(t[-1] / ui) - 1
    k = np.arange(n0, n1)
    centres = np.interp((k + centre) * ui, t, y)
    sym = 2 * bits - 1
    best = max(range(len(bits)), key=lambda lat: np.dot(np.sign(centres), sym[(k - lat) % len(bits)]))
    # fold every sample; keep those inside the window around the centre
    phase_all = (t / ui - centre + 0.5) % 1.0 - 0.5          # 0 = eye centre
    bit_index = np.round(t / ui - centre).astype(int)
    in_win = np.abs(phase_all) <= window_ui / 2
    level = sym[(bit_index - best) % len(bits)]
    # the waveform at each bit's window edges too (linear between the simulator's points, as the crossings are):
    # the extremes inside the window are at its edges or at points, so the height does not hang on where the
    # simulator's time points happen to fall
    edge_t = np.concatenate([(k + centre - window_ui / 2) * ui, (k + centre + window_ui / 2) * ui])
    edge_t = edge_t[(edge_t >= t[0]) & (edge_t <= t[-1])]
    edge_y = np.interp(edge_t, t, y)
    edge_level = sym[(np.round(edge_t / ui - centre).astype(int) - best) % len(bits)]
    ones = np.concatenate([y[in_win & (level > 0)], edge_y[edge_level > 0]])
    zeros = np.concatenate([y[in_win & (level < 0)], edge_y[edge_level < 0]])
    height = float(ones.min() - zeros.max()) if len(ones) and len(zeros) else float("-inf")
    return Eye(height, dj, dcd, float(centre), int(best), int(len(tc)), phase_all, y)
