"""offset: what the offset-cancellation loop (cells/offset_loop) does to each Monte Carlo die's static offset
(deck: benches/offset). The same dies (seeds of the mc bench) are solved with the loop closed and opened; the
offset at the pre-driver output (bp - bn) is what the loop senses and what turns into duty-cycle distortion."""
from __future__ import annotations

import numpy as np

from .. import netlist, ngspice
from ..report import Check
from .lane import code_sources, common_params
from .mc import SEED, mc_corner

NODES = {"vos_a1": "v(xl.a1p)-v(xl.a1n)", "vos_a4": "v(xl.a4p)-v(xl.a4n)", "vos_b": "v(xl.bp)-v(xl.bn)"}


def dies_block(n_dies: int) -> str:
    lines = []
    for i in range(n_dies):
        lines += [f"setseed {SEED + i}", "mc_source", "op", f"echo point {i}"]
        lines += [f"let {k} = {v}" for k, v in NODES.items()] + [f"print {' '.join(NODES)}"]
    return "\n".join(lines)


def jobs(corners, n_dies: int, variants=("closed", "open")) -> list[ngspice.Job]:
    base = common_params()
    lanes = {"closed": base["LANE"], "open": netlist.with_offset_loop_open(base["LANE"]),
             "reversed": netlist.with_offset_loop_open(base["LANE"], reverse=True)}
    return [ngspice.Job("offset", f"{c.name}-{v}", dict(base, LANE=lanes[v], DIES=dies_block(n_dies),
                                                       CODE_SOURCES=code_sources(8, 15)), mc_corner(c))
            for c in corners for v in variants]


def measure(result: ngspice.Result) -> dict:
    blocks = result.blocks()
    return {"tag": result.job.tag, **{k: np.array([b[k] for b in blocks]) for k in NODES}}


def loop_check(closed: dict, opened: dict, corner: str) -> Check:
    """The loop must at least halve both the largest and the mean die offset at the pre-driver output (a DC loop
    gain of at least 1 over the dies; the closed-loop floor is the OTA's own mismatch)."""
    o, c = np.abs(opened["vos_b"]), np.abs(closed["vos_b"])
    ratio = min(o.max() / max(c.max(), 1e-6), o.mean() / max(c.mean(), 1e-6))
    return Check(f"offset loop, {corner}, {len(o)} dies: |bp - bn| at the pre-driver output",
                 "(design check: duty-cycle distortion comes from this offset)", "closed <= open / 2, max and mean",
                 f"open max {o.max()*1e3:.1f} mV (mean {o.mean()*1e3:.1f}); closed max {c.max()*1e3:.1f} mV "
                 f"(mean {c.mean()*1e3:.1f})", f"x{ratio:.1f}", bool(ratio >= 2))


def run(corners, n_dies: int = 30, variants=("closed", "open")) -> tuple[list[dict], list[Check]]:
    meas = [measure(r) for r in ngspice.run_all(jobs(corners, n_dies, variants))]
    by_tag = {m["tag"]: m for m in meas}
    checks = [loop_check(by_tag[f"{c.name}-closed"], by_tag[f"{c.name}-open"], c.name) for c in corners]
    return meas, checks
