"""The kit's KLayout DRC deck (sky130A_mr.drc), judged whole.

FEOL and BEOL are off by default in that deck (it would check nothing and report zero), so they are always
switched on, with off-grid; floating_met stays off. A run counts only if KLayout exited 0, printed no error, its
log holds every section the deck opens with those switches (DECK_SECTIONS) and the engine's closing "Total
elapsed" line, every rule group it STARTed it also ENDed, and the report database parses: a <report-database>
with <categories> and <items>, each item naming a category the report defines. A deck that stops early leaves
a partial report behind (docs/tools.md): that is a failure quoting KLayout's line, never a count."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..config import pdk_file
from . import runner

# What the deck logs with feol=1 beol=1 offgrid=1, in this order (sky130A_mr.drc's log() calls).
DECK_SECTIONS = ("DRC section", "FEOL section", "BEOL section", "OFFGRID-ANGLES section")
FINISHED = re.compile(r"^Total elapsed:", re.M)


@dataclass
class DrcResult:
    count: int = -1                           # -1: the deck did not run to a readable report
    categories: list[str] = field(default_factory=list)   # one per item
    problem: str = ""


def check_log(text: str) -> str:
    """'' for the log of a deck that ran every section to its end; else what is missing."""
    at = 0
    for s in DECK_SECTIONS:
        m = re.search(rf"^{re.escape(s)}\s*$", text[at:], re.M)
        if not m:
            return f"KLayout log has no '{s}': the deck did not run it"
        at += m.end()
    started = re.findall(r"^START: (.*)$", text, re.M)
    ended = re.findall(r"^END: (.*)$", text, re.M)
    if not started:
        return "KLayout log has no rule group (no 'START:' line)"
    if sorted(started) != sorted(ended):
        left = Counter(started) - Counter(ended)
        if left:
            return f"KLayout log: rule group '{next(iter(left)).strip()}' started and never ended"
        return f"KLayout log: rule group '{next(iter(Counter(ended) - Counter(started))).strip()}' ended, never started"
    if not FINISHED.search(text):
        return "KLayout log has no closing 'Total elapsed' line: the deck did not finish"
    return ""


def read_report(path: Path, top: str | None = None) -> DrcResult:
    """The .lyrdb report of cell `top`: item count and each item's category; a missing, empty, garbled or partial
    report, or one of another cell, is a problem, never a count."""
    if not path.is_file():
        return DrcResult(problem=f"KLayout wrote no report ({path.name})")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        return DrcResult(problem=f"KLayout report {path.name} does not parse: {e}")
    if root.tag != "report-database":
        return DrcResult(problem=f"KLayout report {path.name} is not a report database (<{root.tag}>)")
    if top is not None and (root.findtext("top-cell") or "").strip() != top:
        return DrcResult(problem=f"KLayout report {path.name} is of cell '{(root.findtext('top-cell') or '').strip()}', "
                                 f"not {top}")
    cats_el, items_el = root.find("categories"), root.find("items")
    if cats_el is None or items_el is None:
        return DrcResult(problem=f"KLayout report {path.name} has no <{'categories' if cats_el is None else 'items'}>")
    known = set()
    for c in cats_el.iter("category"):
        name = c.findtext("name")
        if name is not None:
            known.add(name.strip().strip("'"))
    cats = []
    for i, item in enumerate(items_el):
        if item.tag != "item":
            return DrcResult(problem=f"KLayout report {path.name}: unknown element <{item.tag}> in <items>")
        cat = (item.findtext("category") or "").strip().strip("'")
        if not cat or cat not in known:
            return DrcResult(problem=f"KLayout report {path.name}: item {i + 1} names no known category ('{cat}')")
        cats.append(cat)
    return DrcResult(len(cats), cats)


def drc(gds: Path, top: str, out: Path, threads: int = 1) -> DrcResult:
    """The deck on cell `top` of `gds`, run in `out`: writes <out>/<top>.lyrdb and <out>/klayout.log."""
    out = Path(out)
    report = out / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    if not Path(gds).is_file():
        return DrcResult(problem=f"no GDS to check ({Path(gds).name})")
    run = runner.run("klayout", ["-b", "-r", pdk_file("klayout_drc"), "-rd", f"input={Path(gds).resolve()}",
                                 "-rd", f"top_cell={top}", "-rd", f"report={report.resolve()}", "-rd", "feol=1",
                                 "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=0", "-rd", f"thr={threads}"],
                     out, log=out / "klayout.log")
    if p := run.problem() or check_log(run.output):
        return DrcResult(problem=p)
    return read_report(report, top)


def render_png(gds: Path, png: Path, cwd: Path) -> Path | None:
    """verification/klayout_png.py: `gds` drawn with the kit's layer colours into `png`, for a person to look at
    (not a check: a picture that failed is None)."""
    from .magic import VERIFY_DIR
    png.parent.mkdir(parents=True, exist_ok=True)
    runner.run("klayout", ["-z", "-r", VERIFY_DIR / "klayout_png.py", "-rd", f"gds={gds}",
                           "-rd", f"lyp={pdk_file('klayout_lyp')}", "-rd", f"png={png}"], cwd,
               {"QT_QPA_PLATFORM": "offscreen"})
    return png if png.is_file() else None
