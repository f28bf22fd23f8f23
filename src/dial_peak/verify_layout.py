"""Layout sign-off of a generated top cell (dial-peak build's <top>.mag, issue 15): Magic full DRC over the whole
hierarchy, the kit's KLayout deck on Magic's GDS, a hierarchical LVS netlist (each leaf cell a .subckt) and a
flattened R-C extraction. Script: verification/magic_check.tcl (as for the leaf cells), run in the out folder that holds <top>.mag, with the
leaf cells' folders (cells/<cell>/) on Magic's search path; every output is written into that out folder.

Magic's count is the top's `drc listall why` after a full check of the expanded hierarchy: it holds the top's own
errors, top paint against subcell geometry, subcell against subcell, and errors inside any subcell (planted faults
of each kind, tests/test_verify_layout.py; see magic_check.tcl)."""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, gates
from .config import DialPeakError

SCRIPT = cells.VERIFY_DIR / "magic_check.tcl"
# What a step writes into the out folder; removed before a run so a failed step never leaves an old result behind.
OUTPUTS = ("{top}.spice", "{top}_rc.spice", "{top}.gds", "{top}.lyrdb")


@dataclass
class LayoutResult:
    top: str
    magic_drc: int = -1                                   # -1: Magic's DRC did not run to its count
    magic_rules: list[str] = field(default_factory=list)  # "n why" per Magic rule that fired
    klayout_drc: int = -1                                 # -1: the KLayout deck did not run
    klayout_rules: list[str] = field(default_factory=list)
    bbox: tuple[float, float, float, float] | None = None  # drawn extent (x1, y1, x2, y2), microns
    layout_netlist: Path | None = None                    # <out>/<top>.spice, hierarchical
    rc_netlist: Path | None = None                        # <out>/<top>_rc.spice, flattened R-C
    rc_counts: dict[str, int] = field(default_factory=dict)  # devices, resistors, capacitors
    seconds: dict[str, float] = field(default_factory=dict)  # magic, klayout, rc
    error: str = ""

    def checks(self) -> list[gates.Check]:
        """DRC on both decks, held by the gates (as the leaf cells' are)."""
        return [gates.drc(self.magic_drc, "Magic", bench="layout", cond=self.top),
                gates.drc(self.klayout_drc, "KLayout", bench="layout", cond=self.top)]

    @property
    def ok(self) -> bool:
        return (all(c.ok for c in self.checks()) and not self.error and self.layout_netlist is not None
                and self.rc_netlist is not None and self.rc_counts.get("devices", 0) > 0)


def rc_counts(netlist: Path) -> dict[str, int]:
    """Element lines of an ext2spice netlist by kind: devices (X/M lines), resistors (R), capacitors (C)."""
    n = {"devices": 0, "resistors": 0, "capacitors": 0}
    kinds = {"X": "devices", "M": "devices", "R": "resistors", "C": "capacitors"}
    for line in netlist.read_text().splitlines():
        if line[:1].upper() in kinds:
            n[kinds[line[:1].upper()]] += 1
    return n


def _magic_step(step: str, env: dict, out: Path, log_name: str) -> str:
    log = cells._magic(SCRIPT, out, dict(env, DP_STEP=step))
    (out / log_name).write_text(log)
    return log


STEPS = ("magic", "klayout", "rc")


def signoff(top: str, out: Path, paths: list[Path], threads: int = 1, steps: tuple[str, ...] = STEPS) -> LayoutResult:
    """Sign off <out>/<top>.mag, whose subcells are found in `paths` (Magic `addpath`, in this order). `steps`:
    all three for a build; a planted fault runs only the step that must catch it (Magic's step always runs: it
    writes the LVS netlist and the GDS)."""
    out = Path(out).resolve()
    paths = [Path(p).resolve() for p in paths]
    r = LayoutResult(top)
    if not (out / f"{top}.mag").is_file():
        r.error = f"no {top}.mag in {out}"
        return r
    for p in paths:
        if not p.is_dir():
            r.error = f"leaf cell folder {p} is missing"
            return r
        if re.search(r"\s", str(p)):
            raise DialPeakError(f"leaf cell folder '{p}' has white space in its path (Magic's DP_PATHS is a list)")
    for pattern in OUTPUTS:
        (out / pattern.format(top=top)).unlink(missing_ok=True)
    env = {"DP_CELL": top, "DP_OUT": str(out), "DP_PATHS": " ".join(map(str, paths))}

    t0 = time.time()
    log = _magic_step("signoff", env, out, "signoff_magic.log")
    r.seconds["magic"] = time.time() - t0
    if "MAGIC_ERROR" in log:
        r.error = cells._first_error(log)
    r.magic_drc, r.magic_rules = cells.magic_drc_counts(log)
    if m := re.search(r"^BBOX (\S+) (\S+) (\S+) (\S+)", log, re.M):
        r.bbox = tuple(float(v) for v in m.groups())
    spice = out / f"{top}.spice"
    if spice.is_file() and re.search(rf"^\.subckt {re.escape(top)}\b", spice.read_text(), re.M):
        r.layout_netlist = spice

    if "klayout" in steps:
        _klayout(r, top, out, threads)
    if "rc" in steps:
        _rc(r, top, out, env)
    return r


def _klayout(r: LayoutResult, top: str, out: Path, threads: int) -> None:
    t0 = time.time()
    gds = out / f"{top}.gds"
    if gds.is_file():
        found = cells.run_klayout_drc(gds, top, out, threads)
        if found is None:
            r.error = r.error or "KLayout wrote no report"
        else:
            r.klayout_drc, cats = found
            r.klayout_rules = sorted(set(cats))
    else:
        r.error = r.error or "Magic wrote no GDS"
    r.seconds["klayout"] = time.time() - t0


def _rc(r: LayoutResult, top: str, out: Path, env: dict) -> None:
    t0 = time.time()
    rc_log = _magic_step("rc", env, out, "signoff_rc.log")
    r.seconds["rc"] = time.time() - t0
    if "MAGIC_ERROR" in rc_log:
        r.error = r.error or cells._first_error(rc_log)
    rc = out / f"{top}_rc.spice"
    if rc.is_file():
        r.rc_netlist = rc
        r.rc_counts = rc_counts(rc)
    elif "RC_NETLIST" not in rc_log and "MAGIC_ERROR" not in rc_log:
        # Seen on a shorted top: extresist ends Magic (segmentation fault) with nothing on its log.
        r.error = r.error or "Magic ended during the R-C extraction (see signoff_rc.log)"
    else:
        r.error = r.error or "Magic wrote no R-C netlist"


def render_png(gds: Path, png: Path) -> Path | None:
    """A picture of the layout (kit layer colours, every level of the hierarchy) for a person to look at."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        return None
    return cells.render_gds(gds, Path(png).resolve(), gds.parent)
