"""What every lane bench shares: the lane netlist, code pins, the PRBS-7 input as PWL, the load choice."""
from __future__ import annotations

import numpy as np

from .. import config, netlist
from ..analysis.eye import prbs7

LOADS = {"osa": ("osa_load", "i(v.xload.vsn) - i(v.xload.vsp)"),
         # open drain: the laser current minus its mean (the mean is removed in the analysis)
         "vcsel": ("vcsel_load", "i(v.xload.vsl)")}
CODE_PINS = ("p0", "p1", "p2", "p3", "m0", "m1", "m2", "m3", "o0", "o1", "o2", "o3", "os")
OFFSET_MAX = 15     # the crossing-point trim: sign (os) and a 4-bit magnitude (o3..o0), codes -15..+15
PACKAGE = config.BENCH_DIR / "common" / "package.inc"   # the stated bond-wire, pad and load models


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


def offset_bits(ocode: int) -> list[int]:
    """A signed offset code -> [o0, o1, o2, o3, os]: magnitude bits, then the sign (1: positive). A positive code
    sinks the trim current from sn, which lowers the first stage's outn follower gate, so inp - inn effectively
    rises: the idle output current I(outn load) - I(outp load) moves up."""
    if not -OFFSET_MAX <= ocode <= OFFSET_MAX:
        raise config.DialPeakError(f"offset code {ocode} is outside -{OFFSET_MAX}..{OFFSET_MAX}")
    return code_bits(abs(ocode)) + [1 if ocode > 0 else 0]


def code_sources(pcode: int = 0, mcode: int = 0, ocode: int = 0) -> str:
    """Ideal sources driving the 13 digital code pins at 0 / VDD (bench only): peaking, modulation, offset."""
    vdd = config.supply()
    levels = [b * vdd for b in code_bits(pcode) + code_bits(mcode) + offset_bits(ocode)]
    return "\n".join(f"V{p} {p} 0 {v:g}" for p, v in zip(CODE_PINS, levels))


def input_vppd() -> float:
    """The input row's differential peak-to-peak amplitude, in V (200 mVppd: +/-50 mV on each side)."""
    return float(config.spec_row("input")["limit"]["vppd"]) * 1e-3


def input_level(sign: int, bit: int) -> float:
    """One input side's level for a data bit: the common mode +/- a quarter of the differential peak-to-peak
    (each side swings half of it, in antiphase), so inp - inn steps between -vppd/2 and +vppd/2."""
    cm = config.design()["input_cm"]
    return cm + sign * input_vppd() / 4 * (1 if bit else -1)


def common_params() -> dict:
    d = config.design()
    return {"LANE": netlist.netlist_cell("lane"), "PACKAGE": PACKAGE, "VDD": config.supply(),
            "REXT": d["rext"], "VINCM": d["input_cm"],
            # static input of the DC benches: each side's level with a '1' and with a '0' held at the input
            **{f"VIN{side}_{bit}": f"{input_level(sign, bit):.6g}" for side, sign in (("P", +1), ("N", -1))
               for bit in (0, 1)}}


def bits(n_bits: int) -> np.ndarray:
    return prbs7(n_bits)


def prbs_pwl(n_bits: int, rate: float, sign: int, start: int = 0) -> str:
    """PWL points (continuation lines) of one input side: input_level() around the common mode, linear edges
    whose 20-80 % time is the input row's 30 ps (a linear ramp spends 60 % of its time between 20 and 80 %).
    start: the pattern's bit this run begins with (a run that continues a settling run of `start` bits): the input
    holds the bit before it at t = 0 and its edge into bit `start`, if any, begins at t = 0."""
    ui, ramp = 1 / rate, float(config.spec_row("input")["limit"]["edge_2080_s"]) / 0.6
    level = lambda b: input_level(sign, b)
    b = bits(start + n_bits)[start:]
    before = int(bits(start)[-1]) if start else None
    prev = b[0] if before is None else before
    pts = [(0.0, level(prev))]
    for i, x in enumerate(b):
        if x != prev:
            if i * ui > pts[-1][0]:
                pts.append((i * ui, level(prev)))
            pts.append((i * ui + ramp, level(x)))
        prev = x
    pts.append((len(b) * ui, level(b[-1])))
    return "\n".join("+ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts[i:i + 4]) for i in range(0, len(pts), 4))
