"""Leaf-cell sign-off: each cell's Magic drawing (cells/<cell>/<cell>.mag, from <cell>.tcl) is checked with Magic's
full DRC, the kit's KLayout deck (FEOL, BEOL, off-grid), netgen LVS against the xschem LVS netlist, and Magic
R-C extraction. Scripts: verification/magic_check.tcl; outputs go to build/cells/<cell>/ (never into git)."""
from __future__ import annotations

import re
import shutil
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import gates, netlist, tools
from .config import BUILD_DIR, CELLS_DIR, ROOT, DialPeakError, pdk_file, usable_cores

VERIFY_DIR = ROOT / "verification"
# The leaf cells of the lane that are drawn in Magic, in the order the table lists them.
LEAF_CELLS = ("in_pair", "ai_load", "triode_res", "tail_src", "keepalive", "out_stage", "pre_driver",
              "bias_mirror", "peak_dac", "mod_dac", "offset_dac")


@dataclass
class CellResult:
    cell: str
    area_um2: float = float("nan")
    magic_drc: int = -1
    klayout_drc: int = -1
    lvs: str = "not run"          # "match", or what went wrong
    extracted: bool = False
    seconds: float = 0.0
    drc_rules: list[str] = field(default_factory=list)
    error: str = ""

    def checks(self) -> list[gates.Check]:
        """DRC on both decks and the LVS verdict, held by the gates."""
        return [gates.drc(self.magic_drc, "Magic", corner="", cond=self.cell),
                gates.drc(self.klayout_drc, "KLayout", corner="", cond=self.cell),
                gates.lvs(self.lvs, cond=self.cell)]

    @property
    def ok(self) -> bool:
        return all(c.ok for c in self.checks()) and self.extracted


def drawn_cells() -> list[str]:
    return [c for c in LEAF_CELLS if (CELLS_DIR / c / f"{c}.tcl").is_file()]


def _magic(script: Path, cwd: Path, env: dict | None = None) -> str:
    res = tools.run("magic", ["-dnull", "-noconsole", "-rcfile", pdk_file("magicrc"), script], cwd, env)
    return res.stdout + res.stderr


def draw(cell: str, src: Path | None = None) -> Path:
    """Run the cell's drawing script in its folder (src, default cells/<cell>); returns the .mag path."""
    src = src or CELLS_DIR / cell
    script = src / f"{cell}.tcl"
    if not script.is_file():
        raise DialPeakError(f"cell '{cell}' has no drawing script ({script})")
    wrapper = VERIFY_DIR / "magic_draw.tcl"
    log = _magic(wrapper, src, {"DP_SCRIPT": str(script)})
    if "DRAW_OK" not in log:
        raise DialPeakError(f"drawing {cell} failed: {_first_error(log)}")
    return src / f"{cell}.mag"


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if line.startswith(("MAGIC_ERROR", "DRAW_ERROR")):
            return line.split(" ", 1)[1]
    return "see the Magic log"


def magic_check(cell: str, src: Path, out: Path, r: CellResult) -> None:
    env = {"DP_CELL": cell, "DP_OUT": str(out)}
    log = _magic(VERIFY_DIR / "magic_check.tcl", src, dict(env, DP_STEP="signoff"))
    (out / "magic.log").write_text(log)
    rc_log = _magic(VERIFY_DIR / "magic_check.tcl", src, dict(env, DP_STEP="rc"))
    (out / "magic_rc.log").write_text(rc_log)
    log += rc_log
    if "MAGIC_ERROR" in log:
        r.error = _first_error(log)
    r.magic_drc, rules = magic_drc_counts(log)
    r.drc_rules += [f"magic: {x}" for x in rules]
    if m := re.search(r"^AREA ([\d.]+)", log, re.M):
        r.area_um2 = float(m.group(1))
    rc = out / f"{cell}_rc.spice"
    r.extracted = rc.is_file() and " sky130_fd_pr__" in rc.read_text()


def magic_drc_counts(log: str) -> tuple[int, list[str]]:
    """A Magic sign-off log's full-DRC count ("DRC_COUNT n", -1 if absent) and its "DRC_RULE n why" lines."""
    m = re.search(r"^DRC_COUNT (\d+)", log, re.M)
    return (int(m.group(1)) if m else -1), re.findall(r"^DRC_RULE (.*)$", log, re.M)


def klayout_drc(cell: str, out: Path, r: CellResult, threads: int = 1) -> None:
    """The kit's KLayout deck with FEOL and BEOL on (off by default: it would check nothing), `threads` threads."""
    gds = out / f"{cell}.gds"
    if not gds.is_file():
        return
    found = run_klayout_drc(gds, cell, out, threads)
    if found is None:
        r.error = r.error or "KLayout wrote no report"
        return
    r.klayout_drc, cats = found
    r.drc_rules += [f"klayout: {c}" for c in sorted(set(cats))]


def run_klayout_drc(gds: Path, top: str, out: Path, threads: int = 1) -> tuple[int, list[str]] | None:
    """The kit's deck (FEOL, BEOL, off-grid on; floating_met off) on cell `top` of `gds`, run in `out`: writes
    <out>/<top>.lyrdb and <out>/klayout.log. Returns (item count, each item's category), None without a report."""
    report = out / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    res = tools.run("klayout", ["-b", "-r", pdk_file("klayout_drc"), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                                "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                                "-rd", "floating_met=0", "-rd", f"thr={threads}"], out)
    (out / "klayout.log").write_text(res.stdout + res.stderr)
    if not report.is_file():
        return None
    items = ET.parse(report).getroot().find("items")
    cats = [i.findtext("category").strip("'") for i in (items if items is not None else [])]
    return len(cats), cats


def render_png(cell: str, out: Path) -> Path | None:
    """A picture of the drawn cell (kit layer colours) in build/plots/cells/, for a person to look at."""
    gds = out / f"{cell}.gds"
    png = BUILD_DIR / "plots" / "cells" / f"{cell}.png"
    if not gds.is_file():
        return None
    return render_gds(gds, png, out)


def render_gds(gds: Path, png: Path, cwd: Path) -> Path | None:
    """verification/klayout_png.py: `gds` drawn with the kit's layer colours into `png` (KLayout run in `cwd`)."""
    png.parent.mkdir(parents=True, exist_ok=True)
    tools.run("klayout", ["-z", "-r", VERIFY_DIR / "klayout_png.py", "-rd", f"gds={gds}",
                          "-rd", f"lyp={pdk_file('klayout_lyp')}", "-rd", f"png={png}"], cwd,
              {"QT_QPA_PLATFORM": "offscreen"})
    return png if png.is_file() else None


def lvs(cell: str, out: Path, r: CellResult) -> None:
    layout = out / f"{cell}.spice"
    if not layout.is_file():
        r.lvs = "no layout netlist"
        return
    schem = netlist.netlist_cell(cell, lvs=True)
    report = out / "lvs.out"
    res = tools.run("netgen", ["-batch", "lvs", f"{layout} {cell}", f"{schem} {cell}", pdk_file("netgen_setup"),
                               report], out)
    (out / "netgen.log").write_text(res.stdout + res.stderr)
    r.lvs = lvs_verdict(report.read_text() if report.is_file() else "")


# What netgen 1.5 writes for a pin problem in the top cell (tests/cases/lvs/: an extra unconnected layout pin
# still ends "Circuits match uniquely", a missing one "failed pin matching" without "Property errors were found").
PIN_TROUBLE = ("Final result: Top level cell failed pin matching.", "with port errors.",
               "with port and property errors.", "(no matching pin)", "(no pin, node is", "altered to match.")


def lvs_verdict(text: str) -> str:
    """netgen always exits 0: read its report (out.txt). Exact match = unique match, equal pins, no property
    errors. Only the top cell's part counts: the device cells' pin tables always read "equivalent"."""
    if not text or "Final result:" not in text:
        return "no netgen report"
    top = text[text.rfind("Subcircuit summary:"):]
    final = top[top.rfind("Final result:"):]
    if "Netlists do not match." in top:        # a miswire also leaves pins unmatched: name it first
        return "netlists do not match"
    if any(s in top for s in PIN_TROUBLE):
        return "pins do not match"
    if "Property errors were found." in final:
        return "property errors"
    if "Final result: Circuits match uniquely." in final:
        return "match"
    return "netlists do not match"


def check_cell(cell: str, src: Path | None = None, out: Path | None = None, threads: int = 1) -> CellResult:
    src = src or CELLS_DIR / cell
    out = out or BUILD_DIR / "cells" / cell
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    r = CellResult(cell)
    t0 = time.time()
    if not (src / f"{cell}.mag").is_file():
        r.error = "not drawn"
        return r
    magic_check(cell, src, out, r)
    klayout_drc(cell, out, r, threads)
    lvs(cell, out, r)
    if src == CELLS_DIR / cell:
        render_png(cell, out)
    r.seconds = time.time() - t0
    return r


def check_all(cells: list[str], jobs: int | None = None, progress=None) -> list[CellResult]:
    cores = usable_cores()
    jobs = jobs or max(1, min(len(cells), cores))
    threads = max(1, cores // jobs)          # KLayout's threads per cell, so the cells share the cores
    with ThreadPoolExecutor(jobs) as ex:
        futs = {c: ex.submit(check_cell, c, threads=threads) for c in cells}
        results = []
        for i, c in enumerate(cells):
            results.append(futs[c].result())
            if progress:
                progress(i + 1, len(cells), results[-1])
    return results
