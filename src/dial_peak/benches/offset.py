"""offset: the crossing-point (offset) trim (deck: benches/offset). With the input idle, the static differential
load current of every offset code; the trim picks the code nearest zero, as a tester would null the idle output
with the input pair shorted. One run per corner, or per Monte Carlo die (its seed)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import config, gates, ngspice
from ..gates import Check
from .lane import OFFSET_MAX, code_sources, common_params

CODES = range(-OFFSET_MAX, OFFSET_MAX + 1)


@dataclass
class OffsetTrim:
    corner: str
    tag: str
    codes: np.ndarray
    idle_a: np.ndarray         # idle differential load current per code, A

    @property
    def code(self) -> int:
        """The code whose idle current is nearest zero (ties: the smaller magnitude)."""
        order = sorted(range(len(self.codes)), key=lambda i: (abs(self.idle_a[i]), abs(self.codes[i])))
        return int(self.codes[order[0]])

    @property
    def residual_a(self) -> float:
        return float(self.idle_a[list(self.codes).index(self.code)])

    @property
    def untrimmed_a(self) -> float:
        return float(self.idle_a[list(self.codes).index(0)])


def job(corner, tag: str, pcode: int = 8, mcode: int | None = None, mc_prefix: str = "", lane=None) -> ngspice.Job:
    mcode = config.design()["mod_codes"]["imod_8ma"] if mcode is None else mcode
    p = dict(common_params(), CODES=" ".join(str(c) for c in CODES), CODE_SOURCES=code_sources(pcode, mcode),
             PCODE=pcode, MCODE=mcode, MC_PREFIX=mc_prefix)
    if lane is not None:
        p["LANE"] = lane
    return ngspice.Job("offset", tag, p, corner)


def measure(result: ngspice.Result) -> OffsetTrim:
    blocks = result.blocks()
    if len(blocks) != len(CODES):
        raise config.DialPeakError(f"offset/{result.job.tag}: {len(blocks)} of {len(CODES)} codes ran "
                                   f"(see {result.job.run_dir / 'ngspice.log'})")
    return OffsetTrim(result.job.corner.name, result.job.tag, np.array([int(b["_label"]) for b in blocks]),
                      np.array([b["idiff"] for b in blocks]))


def checks_for(trims: list[OffsetTrim], bench: str = "offset") -> list[Check]:
    return [gates.offset_trim(t.code, t.residual_a, t.untrimmed_a, bench, t.corner,
                              "idle input" if t.tag == t.corner else t.tag) for t in trims]


def run(corners) -> tuple[list[OffsetTrim], list[Check]]:
    trims = [measure(r) for r in ngspice.run_all([job(c, c.name) for c in corners])]
    return trims, checks_for(trims)
