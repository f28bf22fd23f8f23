"""startup: the bias, Vctrl and the output current reach their final values after fast and slow VDD ramps
(deck: benches/startup). No loop in the bias (one resistor into a diode), so no stuck state is expected;
the bench checks it at every corner."""
from __future__ import annotations

import numpy as np

from .. import gates, ngspice
from ..gates import Check
from .lane import code_sources, common_params

RAMPS = {"fast": 10e-9, "slow": 10e-6}     # s, VDD 0 -> 1.5 V
SETTLE_AFTER = {"fast": 200e-9, "slow": 500e-9}   # s simulated after the ramp ends
NAMES = ("vtb", "rref", "vctrl", "i_outn")


def jobs(corners, pcode: int = 8, mcode: int = 15) -> list[ngspice.Job]:
    out = []
    for c in corners:
        for ramp, tr in RAMPS.items():
            tstop = tr + SETTLE_AFTER[ramp]
            p = dict(common_params(), CODE_SOURCES=code_sources(pcode, mcode), TRISE=f"{tr:g}",
                     TSTOP=f"{tstop:g}", TSTEP=f"{tstop/2000:g}")
            out.append(ngspice.Job("startup", f"{c.name}-{ramp}", p, c))
    return out


def measure(result: ngspice.Result) -> dict:
    s = result.scalars()
    ref = np.array([s["v(xl.vtb)"], s["v(rref)"], s["v(xl.vctrl)"], s["i(v.xload.vsn)"]])
    d = np.loadtxt(result.out_dir / "startup.txt", ndmin=2)
    t, vdd, sig = d[:, 0], d[:, 1], d[:, 2:6]
    final = sig[-1]
    err = np.abs(final - ref) / np.abs(ref)
    # settle time: after VDD reaches 99 %, the last time any signal is outside 1 % of its reference
    t_up = t[np.argmax(vdd >= 0.99 * vdd[-1])]
    outside = (np.abs(sig - ref) > gates.gate_spec("startup")["limit"]["tolerance"] * np.abs(ref)).any(axis=1)
    t_settle = (t[outside][-1] - t_up) if outside.any() else 0.0
    corner, ramp = result.job.tag.rsplit("-", 1)
    return {"corner": corner, "ramp": ramp, "ref": ref, "final": final, "err": err,
            "t_settle": max(t_settle, 0.0), "t_end": t[-1] - t_up}


def checks_for(meas: list[dict]) -> list[Check]:
    """Settled: the last excursion outside the tolerance lies before the end of the simulated time."""
    return [gates.startup(m["err"], m["t_settle"] < m["t_end"], NAMES, "startup", m["corner"],
                          f"{m['ramp']} ramp ({RAMPS[m['ramp']]*1e9:g} ns), settled {m['t_settle']*1e9:.0f} ns after VDD")
            for m in meas]


def run(corners) -> tuple[list[dict], list[Check]]:
    meas = [measure(r) for r in ngspice.run_all(jobs(corners))]
    return meas, checks_for(meas)
