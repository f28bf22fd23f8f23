"""LVS with netgen, read whole, and the pin order netgen does not hold.

  compare                     netgen of netlist a (cell a_cell) against netlist b (cell b_cell), then the pin
                              order of the two .subckt lines: the verdict ("match" only when both are clean)
  compare_cell                a leaf's Magic layout netlist against its xschem LVS netlist
  compare_top_to_schematic    the generated lane top against the xschem drawing cells/lane/lane.sch
  compare_layout_to_top       the Magic-extracted (hierarchical) lane against the generated top (layout view)

The report (netgen always exits 0) is read in parts split at "Subcircuit summary:": the last part is the top
cell's, each earlier one a matched subcell's (the leaf cells of the lane; the generator's device cells of a leaf).
Exact match: the top's final result "Circuits match uniquely.", no "Property errors were found.", no pin trouble,
every subcell part clean, and no cell named after the final result as having property errors. In a hierarchical
compare a subcell with a property error, an unmatched pin or a mismatch still lets the top end "Circuits match
uniquely", so every part is read. A cell netgen had to make a placeholder for (a black box: a .subckt that one
netlist calls and none defines) fails unless it is one of the kit's primitive devices. A report without a
summary or a final result, or with a final result netgen 1.5 does not write, is a failure, never a match.

netgen matches pins by name: two ports swapped only in a .subckt line pass it (docs/tools.md), while a bench or a
parent connects by position. pin_order() holds each compared .subckt line against its reference, name by name and
position by position."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import netlist
from ..config import DialPeakError, pdk_file
from . import runner

MATCH = "match"
PRIMITIVE = "sky130_fd_pr__"        # the kit's devices: netgen reads them as placeholders on both sides
FINAL_RESULTS = ("Circuits match uniquely.", "Netlists do not match.", "Top level cell failed pin matching.",
                 "Circuits match correctly.")

# What netgen 1.5 writes for a pin problem in the top cell (tests/cases/lvs/: an extra unconnected layout pin
# still ends "Circuits match uniquely", a missing one "failed pin matching" without "Property errors were found").
PIN_TROUBLE = ("Final result: Top level cell failed pin matching.", "with port errors.",
               "with port and property errors.", "(no matching pin)", "(no pin, node is", "altered to match.")

# netgen's line for one property out of tolerance: " w circuit1: 20.24   circuit2: 20   (delta=1.19%, cutoff=1%)"
PROPERTY_LINE = re.compile(r"^\s*\S+ circuit1: \S+\s+circuit2: \S+\s+\(delta=", re.M)

# A matched subcell's part of the report that is not an exact match (netgen 1.5 wording).
SUBCELL_TROUBLE = (
    ("Netlists do not match.", "netlists do not match"),
    ("with port errors.", "pins do not match"),
    ("with port and property errors.", "pins do not match"),
    ("(no matching pin)", "pins do not match"),
    ("altered to match.", "pins do not match"),
    ("with property errors.", "property errors"),
)


# --- the report ----------------------------------------------------------------------------------------------

def top_verdict(text: str) -> str:
    """The top cell's part of the report: "match", or what went wrong."""
    if not text.strip():
        return "no netgen report"
    if "Subcircuit summary:" not in text:
        return "netgen report has no subcircuit summary"
    if "Final result:" not in text:
        return "netgen report has no final result"
    top = text[text.rfind("Subcircuit summary:"):]
    final = top[top.rfind("Final result:"):]
    lines = [ln.strip() for ln in final.splitlines() if ln.strip()]
    first = lines[0][len("Final result:"):].strip()
    if first not in FINAL_RESULTS:
        return f"netgen report: unknown final result '{first}'"
    if first == "Circuits match uniquely." and lines[1:2] not in (["."], ["Property errors were found."]):
        # netgen 1.5 closes a match with a line "." (or names the property errors): a report cut after the
        # final result could be hiding them
        return "netgen report ends after its final result line (cut short)"
    if "Netlists do not match." in top:        # a miswire also leaves pins unmatched: name it first
        return "netlists do not match"
    # A size error in a symmetric pair makes netgen swap the pair's pins to match ("altered to match", "failed pin
    # matching") without "Property errors were found.": its property lines name the cause, so they come first.
    if "Property errors were found." in final or PROPERTY_LINE.search(top):
        return "property errors"
    if any(s in top for s in PIN_TROUBLE):
        return "pins do not match"
    if first.startswith("Circuits match uniquely."):
        return MATCH
    return "netlists do not match"


def _exported_internal_nodes_only(part: str) -> bool:
    """A leaf whose only pin difference is layout pins on internal nodes Magic exported, named by Magic (the
    generated name ends in '#', e.g. an isolated p-well w_1752_5272#), each facing "(no pin, node is X)": the
    same node on both sides, made a pin because the lane's extraction touched the cell there. The top cell's
    compare then holds what that pin connects to (one device-free net on each side). Anything else: no."""
    if "Netlists match uniquely with port errors." not in part or "Property errors" in part:
        return False
    rows = re.findall(r"^(\S+)\s+\|(.*)$", part.split("Subcircuit pins:")[-1], flags=re.M)
    odd = [(a, b.strip()) for a, b in rows if a.strip() != b.strip() and not a.startswith("Circuit")]
    return bool(odd) and all(a.endswith("#") and b.startswith("(no pin, node is") for a, b in odd)


def subcell_problems(text: str) -> list[tuple[str, str]]:
    """[(cell, problem)] for every subcell compared before the top whose part of the report is not clean, and
    every cell netgen lists after the final result as having property errors."""
    parts = text.split("Subcircuit summary:")
    found = []
    for part in parts[1:-1]:           # parts[0]: the preamble; parts[-1]: the top cell
        m = re.search(r"Circuit 1:\s*(\S+)", part)
        name = m.group(1) if m else "?"
        if _exported_internal_nodes_only(part):
            continue
        for marker, kind in SUBCELL_TROUBLE:
            if marker in part:
                found.append((name, kind))
                break
    tail = text[text.rfind("Final result:"):] if "Final result:" in text else ""
    if m := re.search(r"The following cells had property errors:\s*\n((?:[ \t]+\S+[^\n]*\n?)+)", tail):
        found += [(c.strip(), "property errors") for c in m.group(1).splitlines() if c.strip()]
    return list(dict.fromkeys(found))


def is_primitive(cell: str) -> bool:
    """A kit device (sky130_fd_pr__nfet_01v8_lvt ...), which netgen reads as a black box on both sides by design;
    not a generated device cell (Magic names those <device>_<6 capitals>, e.g. ..._lvt_LEREMG) nor our own cell."""
    return cell.startswith(PRIMITIVE) and cell == cell.lower()


def black_boxes(text: str) -> list[str]:
    """Cells the report says netgen treated as black boxes (placeholders: called, defined nowhere), kit devices
    left out. One of our own cells black-boxed on both sides "matches uniquely" (tests/test_lvs_damage.py)."""
    named = re.findall(r"cell (\S+) is a placeholder, treated as a black box", text)
    named += [c for pair in re.findall(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes", text)
              for c in pair]
    named += re.findall(r"^Circuit (\S+) contains no devices", text, re.M)
    return sorted({c for c in named if not is_primitive(c)})


def undefined_calls(log: str, netlists: list[str]) -> list[str]:
    """Cells netgen's log says were called before any definition ("Call to undefined subcircuit X": xschem's
    netlists call a cell before defining it, so the line alone means nothing) that neither netlist defines."""
    called = set(re.findall(r"^Call to undefined subcircuit (\S+)", log, re.M))
    defined = {m.lower() for text in netlists for m in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    return sorted(c for c in called if c.lower() not in defined and not is_primitive(c))


def verdict(text: str, log: str = "", netlists: list[str] | None = None) -> str:
    """The whole report (and netgen's log with the two netlists' texts, for black boxes): "match" only if the top
    and every subcell are clean and every cell called is defined."""
    boxes = black_boxes(text + "\n" + log) + (undefined_calls(log, netlists) if netlists is not None else [])
    if boxes := sorted(set(boxes)):
        return f"black box: {', '.join(boxes)} (called, defined nowhere)"
    v = top_verdict(text)
    if v != MATCH:
        return v
    probs = subcell_problems(text)
    if probs:
        return "; ".join(f"{kind} (subcell {cell})" for cell, kind in probs)
    return MATCH


# --- pin order -------------------------------------------------------------------------------------------------

def join_continuations(text: str) -> str:
    return re.sub(r"\n\+", " ", text)


def subckt_pins(text: str, cell: str) -> tuple[str, ...] | None:
    """The pins of `.subckt cell ...` in a SPICE text, in order (parameters left out); None if there is none.
    A netlist defining the cell twice is refused."""
    lines = re.findall(rf"^\.subckt\s+{re.escape(cell)}(?:\s+(.*))?$", join_continuations(text), re.M | re.I)
    if len(lines) > 1:
        raise DialPeakError(f".subckt {cell} is defined {len(lines)} times")
    if not lines:
        return None
    return tuple(p for p in (lines[0] or "").split() if "=" not in p)


def pin_order(a: Path, a_cell: str, ref: Path, ref_cell: str) -> str:
    """'' when `.subckt a_cell` of a lists the pins of `.subckt ref_cell` of ref, by name and position; else the
    first difference."""
    pa, pr = subckt_pins(Path(a).read_text(), a_cell), subckt_pins(Path(ref).read_text(), ref_cell)
    if pa is None or pr is None:
        return f"pin order: no .subckt {a_cell if pa is None else ref_cell} in {Path(a if pa is None else ref).name}"
    if pa == pr:
        return ""
    if sorted(pa) != sorted(pr):
        extra, missing = sorted(set(pa) - set(pr)), sorted(set(pr) - set(pa))
        return (f"pin order: {a_cell} pins differ from the reference's" + (f", extra {' '.join(extra)}" if extra else "")
                + (f", missing {' '.join(missing)}" if missing else "") +
                ("" if extra or missing else f" ({len(pa)} against {len(pr)})"))
    k = next(i for i, (x, y) in enumerate(zip(pa, pr)) if x != y)
    return f"pin order: position {k + 1} of {a_cell} is {pa[k]}, the reference has {pr[k]}"


# --- running netgen ------------------------------------------------------------------------------------------

def run_netgen(a: Path, a_cell: str, b: Path, b_cell: str, out: Path) -> tuple[str, str]:
    """netgen -batch lvs "a a_cell" "b b_cell" <kit setup> <out>/lvs.out; returns (report text, problem). The
    netlists are copied into out first, so the report names short paths and out holds the whole case."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    na, nb = out / f"A_{Path(a).name}", out / f"B_{Path(b).name}"
    for src, dst in ((a, na), (b, nb)):
        if not Path(src).is_file():
            return "", f"no netlist {src}"
        shutil.copyfile(src, dst)
    report = out / "lvs.out"
    report.unlink(missing_ok=True)
    run = runner.run("netgen", ["-batch", "lvs", f"{na.name} {a_cell}", f"{nb.name} {b_cell}",
                                pdk_file("netgen_setup"), report.name], out, log=out / "netgen.log", outputs=[report])
    text = report.read_text() if report.is_file() else ""
    return text, run.problem()


def compare(a: Path, a_cell: str, ref: Path, ref_cell: str, out: Path) -> str:
    """netgen's verdict on a against ref, then the pin order of a's .subckt line against ref's."""
    text, problem = run_netgen(a, a_cell, ref, ref_cell, out)
    if problem:
        return problem
    v = verdict(text, (Path(out) / "netgen.log").read_text(), [Path(a).read_text(), Path(ref).read_text()])
    if v != MATCH:
        return v
    return pin_order(a, a_cell, ref, ref_cell) or MATCH


def compare_cell(cell: str, layout: Path, out: Path) -> str:
    """A leaf cell's Magic LVS netlist against xschem's LVS netlist of cells/<cell>/<cell>.sch."""
    if not Path(layout).is_file():
        return "no layout netlist"
    return compare(layout, cell, netlist.netlist_cell(cell, lvs=True), cell, out)


def lane_schematic(cell: str = "lane") -> Path:
    """xschem's hierarchical LVS netlist of cells/<cell>/<cell>.sch (every subckt down to the leaves)."""
    path = netlist.netlist_cell(cell, lvs=True)
    if subckt_pins(path.read_text(), cell) is None:
        raise DialPeakError(f"xschem's netlist of {cell} has no '.subckt {cell}' ({path})")
    return path


def compare_top_to_schematic(top_ref: Path, out: Path, cell: str = "lane", drawn: str = "lane") -> str:
    """The generated top `cell` (spice_top's schematic-view reference <name>_ref.spice, self-contained) against the
    xschem lane drawn for its stage count, cells/<drawn>/<drawn>.sch (compile/structure.py DRAWN_LANES); the
    verdict ("match" on success). Report in <out>/lvs.out."""
    from ..compile import spice_top
    if spice_top.view_of(top_ref) == spice_top.VIEW_LAYOUT:
        raise DialPeakError(f"{top_ref} is the layout view: compare the schematic view (<name>_ref.spice)")
    return compare(top_ref, cell, lane_schematic(drawn), drawn, Path(out))


def compare_layout_to_top(layout_spice: Path, top_ref: Path, out: Path, cell: str = "lane") -> str:
    """netgen hierarchical LVS of a Magic-extracted layout netlist (cell `cell`) against the generated top.

    top_ref must be spice_top's layout view (<name>_layout_ref.spice): the leaves whose drawing has a non-port
    label that the top straps (the n-well ring vdd_ring of in_pair, out_stage) carry it as a pin there, as they do
    in Magic's hierarchical extraction. The schematic view is refused: against it netgen drops the ring pin as a
    disconnected node and the compare could not tell a strapped ring from a floating one or one on the wrong net.
    Report in <out>/lvs.out."""
    from ..compile import spice_top
    view = spice_top.view_of(top_ref)
    if view != spice_top.VIEW_LAYOUT:
        raise DialPeakError(f"{top_ref} is not a layout-view reference ({view or 'no view tag'}): pass the "
                            f"<name>_layout_ref.spice that spice_top.write_top writes")
    return compare(layout_spice, cell, top_ref, cell, Path(out))
