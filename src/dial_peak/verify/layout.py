"""The sign-off of one layout cell: a leaf cell (cells/<cell>/<cell>.mag, `dial-peak cells --check`) or a generated
top cell (dial-peak build's <top>.mag, whose leaf cells are found in their own folders).

Steps, each a judged tool run (runner.py):
  magic    verification/magic_check.tcl DP_STEP=signoff: hierarchical LVS netlist, Magic full DRC, GDS
  klayout  the kit's KLayout deck on Magic's GDS (klayout.py)
  rc       magic_check.tcl DP_STEP=rc: the flattened R-C extraction, then held to the LVS netlist and to the
           reference's port order (extraction.py)

Magic's count is the top's `drc listall why` after a full check of the expanded hierarchy: it holds the top's own
errors, top paint against subcell geometry, subcell against subcell, and errors inside any subcell (planted faults
of each kind, tests/test_verify_layout.py; see magic_check.tcl). Every output is written into the out folder; what
a step writes is removed first, so a failed step never leaves an old result behind."""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import gates
from ..config import DialPeakError
from . import extraction, klayout, magic

OUTPUTS = ("{top}.spice", "{top}_rc.spice", "{top}.gds", "{top}.lyrdb")
STEPS = ("magic", "klayout", "rc")


@dataclass
class LayoutResult:
    top: str
    magic_drc: int = -1                                   # -1: Magic's DRC did not run to its count
    magic_rules: list[str] = field(default_factory=list)  # "n why" per Magic rule that fired
    klayout_drc: int = -1                                 # -1: the KLayout deck did not run whole
    klayout_rules: list[str] = field(default_factory=list)
    area_um2: float | None = None
    bbox: tuple[float, float, float, float] | None = None  # drawn extent (x1, y1, x2, y2), microns
    layout_netlist: Path | None = None                    # <out>/<top>.spice, hierarchical
    rc_netlist: Path | None = None                        # <out>/<top>_rc.spice, flattened R-C
    rc: extraction.Held | None = None                     # the R-C netlist held to the LVS netlist
    seconds: dict[str, float] = field(default_factory=dict)  # magic, klayout, rc
    problems: dict[str, str] = field(default_factory=dict)   # step -> what went wrong, the tool's line quoted

    @property
    def rc_counts(self) -> dict[str, int]:
        return self.rc.counts if self.rc else {}

    @property
    def error(self) -> str:
        return "; ".join(f"{k}: {v}" for k, v in self.problems.items())

    def checks(self, bench: str = "layout", cond: str | None = None) -> list[gates.Check]:
        """DRC on both decks (a deck that did not run whole fails, quoting why), held by the gates."""
        cond = self.top if cond is None else cond
        return [gates.drc(self.magic_drc, "Magic", bench=bench, cond=cond, problem=self.problems.get("magic", "")),
                gates.drc(self.klayout_drc, "KLayout", bench=bench, cond=cond, problem=self.problems.get("klayout", ""))]

    def extraction_check(self, bench: str = "layout", cond: str | None = None) -> gates.Check:
        return gates.extraction(self.rc, bench=bench, cond=f"{self.top}_rc.spice" if cond is None else cond,
                                problem=self.problems.get("rc", ""))

    @property
    def ok(self) -> bool:
        return (all(c.ok for c in self.checks()) and not self.problems and self.layout_netlist is not None
                and self.rc is not None and self.rc.ok)


def signoff(top: str, out: Path, paths: list[Path] = (), threads: int = 1, steps: tuple[str, ...] = STEPS,
            src: Path | None = None, ref: tuple[Path, str] | None = None) -> LayoutResult:
    """Sign off <src>/<top>.mag (src: default out), whose subcells are found in `paths` (Magic `addpath`, in this
    order); outputs into out. `steps`: all three for a sign-off; a planted fault runs only the step that must catch
    it (Magic's step always runs: it writes the LVS netlist and the GDS). `ref`: (netlist, cell) whose .subckt line
    the R-C netlist's ports must follow (default: the layout's own LVS netlist)."""
    out = Path(out).resolve()
    src = Path(src).resolve() if src else out
    paths = [Path(p).resolve() for p in paths]
    r = LayoutResult(top)
    if not (src / f"{top}.mag").is_file():
        r.problems["magic"] = f"no {top}.mag in {src}"
        return r
    for p in paths:
        if not p.is_dir():
            r.problems["magic"] = f"leaf cell folder {p} is missing"
            return r
        if re.search(r"\s", str(p)):
            raise DialPeakError(f"leaf cell folder '{p}' has white space in its path (Magic's DP_PATHS is a list)")
    out.mkdir(parents=True, exist_ok=True)
    for pattern in OUTPUTS:
        (out / pattern.format(top=top)).unlink(missing_ok=True)

    t0 = time.time()
    run = magic.check_step("signoff", top, out, src, out / "signoff_magic.log", paths)
    r.seconds["magic"] = time.time() - t0
    drc = magic.drc_count(run.output)
    r.magic_rules = drc.rules
    if p := run.problem() or drc.problem:
        r.problems["magic"] = p
    else:
        r.magic_drc = drc.count
    r.area_um2, r.bbox = magic.area_bbox(run.output)
    spice = out / f"{top}.spice"
    if run.ok and spice.is_file() and re.search(rf"^\.subckt {re.escape(top)}\b", spice.read_text(), re.M):
        r.layout_netlist = spice
    elif "magic" not in r.problems:
        r.problems["magic"] = f"Magic wrote no LVS netlist of {top}"

    if "klayout" in steps:
        t0 = time.time()
        k = klayout.drc(out / f"{top}.gds", top, out, threads)
        r.seconds["klayout"] = time.time() - t0
        r.klayout_rules = sorted(set(k.categories))
        if k.problem:
            r.problems["klayout"] = k.problem
        else:
            r.klayout_drc = k.count
    if "rc" in steps:
        t0 = time.time()
        _rc(r, top, out, src, paths, ref)
        r.seconds["rc"] = time.time() - t0
    return r


def _rc(r: LayoutResult, top: str, out: Path, src: Path, paths: list[Path], ref) -> None:
    rc_dir = out / "rc"
    if rc_dir.exists():
        shutil.rmtree(rc_dir)
    run = magic.check_step("rc", top, out, src, out / "signoff_rc.log", paths)
    rc = out / f"{top}_rc.spice"
    if p := run.problem():
        # Seen on a shorted top: extresist ends Magic (segmentation fault) with nothing more on its log.
        r.problems["rc"] = p
        return
    if not rc.is_file():
        r.problems["rc"] = f"Magic wrote no R-C netlist (see {out / 'signoff_rc.log'})"
        return
    r.rc_netlist = rc
    if r.layout_netlist is None:
        r.problems["rc"] = "no LVS netlist to hold the R-C netlist to"
        return
    ref_path, ref_cell = ref or (r.layout_netlist, top)
    r.rc = extraction.hold(rc, r.layout_netlist, top, ref_path, ref_cell, out / "rc_held")
    if not r.rc.ok:
        r.problems["rc"] = "; ".join(r.rc.problems)


def render_png(gds: Path, png: Path) -> Path | None:
    """A picture of the layout (kit layer colours, every level of the hierarchy) for a person to look at."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        return None
    return klayout.render_png(gds, Path(png).resolve(), gds.parent)
