"""What every lane bench shares: the lane netlist, code pins, the PRBS-7 input as PWL, the load choice."""
from __future__ import annotations

import numpy as np

from .. import config, netlist
from ..analysis.eye import prbs7

LOADS = {"osa": ("osa_load", "i(v.xload.vsn) - i(v.xload.vsp)"),
         # open drain: the laser current minus its mean (the mean is removed in the analysis)
         "vcsel": ("vcsel_load", "i(v.xload.vsl)")}
CODE_PINS = ("p0", "p1", "p2", "p3", "m0", "m1", "m2", "m3")


def parse_rate(text: str) -> float:
    """'5g', '5G', '5e9' or '2.5g' -> bit/s; one clear error otherwise."""
    t = text.strip().lower()
    try:
        value = float(t[:-1]) * 1e9 if t.endswith("g") else float(t)
    except ValueError:
        raise config.DialPeakError(f"unknown rate '{text}' (give it as 5g or 5e9)")
    if not 1e8 <= value <= 2e10:
        raise config.DialPeakError(f"rate '{text}' is outside 0.1-20 Gbps")
    return value


def code_bits(code: int) -> list[int]:
    if not 0 <= code <= 15:
        raise config.DialPeakError(f"code {code} is outside the 4-bit range 0-15")
    return [(code >> k) & 1 for k in range(4)]


def code_sources(pcode: int = 0, mcode: int = 0) -> str:
    """Ideal sources driving the 8 digital code pins at 0 / VDD (bench only)."""
    vdd = config.supply()
    levels = [b * vdd for b in code_bits(pcode) + code_bits(mcode)]
    return "\n".join(f"V{p} {p} 0 {v:g}" for p, v in zip(CODE_PINS, levels))


def common_params() -> dict:
    d = config.design()
    return {"LANE": netlist.netlist_cell("lane"), "BENCH_DIR": config.BENCH_DIR, "VDD": config.supply(),
            "REXT": d["rext"], "VINCM": d["input_cm"], "VID": d["input_vid"]}


def bits(n_bits: int) -> np.ndarray:
    return prbs7(n_bits)


def prbs_pwl(n_bits: int, rate: float, sign: int) -> str:
    """PWL points (continuation lines) of one input side: +/- vid/2 around the common mode, linear edges
    whose 20-80 % time is the input row's 30 ps."""
    d = config.design()
    ui, ramp = 1 / rate, d["edge_2080"] / 0.6
    level = lambda b: d["input_cm"] + sign * d["input_vid"] / 2 * (1 if b else -1)
    b = bits(n_bits)
    pts = [(0.0, level(b[0]))]
    for i in range(1, len(b)):
        if b[i] != b[i - 1]:
            pts += [(i * ui, level(b[i - 1])), (i * ui + ramp, level(b[i]))]
    pts.append((len(b) * ui, level(b[-1])))
    return "\n".join("+ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts[i:i + 4]) for i in range(0, len(pts), 4))
