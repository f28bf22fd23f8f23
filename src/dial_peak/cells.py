"""Leaf-cell sign-off: each cell's Magic drawing (cells/<cell>/<cell>.mag, from <cell>.tcl) is checked by the verify
package as the whole lane is: Magic's full DRC, the kit's KLayout deck (FEOL, BEOL, off-grid), netgen LVS against
the xschem LVS netlist with the pin order held, and the Magic R-C extraction held to the LVS netlist. Outputs go to
build/cells/<cell>/ (never into git)."""
from __future__ import annotations

import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import config, gates, netlist
from .config import BUILD_DIR, CELLS_DIR, DialPeakError, usable_cores
from .verify import extraction
from .verify import layout as verify_layout
from .verify import lvs as verify_lvs
from .verify import runner
from .verify import magic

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
    extracted: bool = False       # the R-C netlist holds the LVS netlist's circuit (verify.extraction)
    seconds: float = 0.0
    drc_rules: list[str] = field(default_factory=list)
    error: str = ""
    gate_r: list[gates.Check] = field(default_factory=list)     # the signal devices' gate resistance (their cells)
    layout: verify_layout.LayoutResult | None = None

    def checks(self) -> list[gates.Check]:
        """DRC on both decks, the LVS verdict and the extraction, held by the gates."""
        if self.layout is None:
            return [gates.drc(-1, "Magic", cond=self.cell, problem=self.error or "not run"),
                    gates.drc(-1, "KLayout", cond=self.cell, problem=self.error or "not run"),
                    gates.lvs(self.lvs, cond=self.cell),
                    gates.extraction(None, bench="cells", cond=self.cell, problem=self.error or "not run")]
        return [*self.layout.checks(bench="cells", cond=self.cell), gates.lvs(self.lvs, cond=self.cell),
                self.layout.extraction_check(bench="cells", cond=self.cell), *self.gate_r]

    @property
    def ok(self) -> bool:
        return all(c.ok for c in self.checks())


def drawn_cells() -> list[str]:
    return [c for c in LEAF_CELLS if (CELLS_DIR / c / f"{c}.tcl").is_file()]


def draw(cell: str, src: Path | None = None) -> Path:
    """Run the cell's drawing script in its folder (src, default cells/<cell>); returns the .mag path."""
    src = Path(src or CELLS_DIR / cell)
    script = src / f"{cell}.tcl"
    if not script.is_file():
        raise DialPeakError(f"cell '{cell}' has no drawing script ({script})")
    run = magic.draw(script, src)
    if p := run.problem():
        raise DialPeakError(f"drawing {cell} failed: {p}")
    return src / f"{cell}.mag"


def render_png(cell: str, out: Path) -> Path | None:
    """A picture of the drawn cell (kit layer colours) in build/plots/cells/, for a person to look at."""
    return verify_layout.render_png(out / f"{cell}.gds", BUILD_DIR / "plots" / "cells" / f"{cell}.png")


def check_cell(cell: str, src: Path | None = None, out: Path | None = None, threads: int = 1) -> CellResult:
    src = Path(src or CELLS_DIR / cell)
    out = Path(out or BUILD_DIR / "cells" / cell)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    r = CellResult(cell)
    t0 = time.time()
    if not (src / f"{cell}.mag").is_file():
        r.error = "not drawn"
        return r
    schem = netlist.netlist_cell(cell, lvs=True)
    lay = verify_layout.signoff(cell, out, threads=threads, src=src, ref=(schem, cell))
    r.layout = lay
    r.magic_drc, r.klayout_drc = lay.magic_drc, lay.klayout_drc
    r.drc_rules = [f"magic: {x}" for x in lay.magic_rules] + [f"klayout: {c}" for c in lay.klayout_rules]
    r.area_um2 = lay.area_um2 if lay.area_um2 is not None else float("nan")
    r.extracted = lay.rc is not None and lay.rc.ok
    r.error = lay.error
    r.lvs = (verify_lvs.compare(lay.layout_netlist, cell, schem, cell, out / "lvs") if lay.layout_netlist
             else "no layout netlist")
    if cell in gates.gate_spec("gate_resistance")["devices"]:
        # A leaf cell is extracted at the nominal R-C corner alone (signoff without rc_styles): its gate checks
        # say so; the lane's build holds them at every sign-off corner's paired R-C corner (build.gate_netlists).
        nominal = config.rc_style(config.corners("tt")[0])
        r.gate_r = extraction.gate_checks(lay.rc_netlist, schem, cell, bench="cells",
                                          rc_style=f"{nominal} only (leaf cell)")
    if src == CELLS_DIR / cell:
        render_png(cell, out)
    r.seconds = time.time() - t0
    return r


def check_all(cells: list[str], jobs: int | None = None, progress=None) -> list[CellResult]:
    if not cells:
        raise DialPeakError("no cells to check: a check over nothing is not a pass")
    cores = usable_cores()
    jobs = jobs or max(1, min(len(cells), cores))
    threads = max(1, cores // jobs)          # KLayout's threads per cell, so the cells share the cores
    with ThreadPoolExecutor(jobs) as ex:
        futs = {c: ex.submit(check_cell, c, threads=threads) for c in cells}
        results = []
        try:
            for i, c in enumerate(cells):
                results.append(futs[c].result())
                if progress:
                    progress(i + 1, len(cells), results[-1])
        except KeyboardInterrupt:       # Ctrl-C: no queued cell starts, the running tools are killed
            for f in futs.values():
                f.cancel()
            runner.stop_all()
            raise
    return results
