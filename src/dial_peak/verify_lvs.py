"""LVS of the generated lane top level (compile/spice_top.py), with netgen:

  compare_top_to_schematic   the generated top against the independent xschem drawing cells/lane/lane.sch
                             (netlisted hierarchically; netgen flattens gain_stage, which the flat top has not)
  compare_layout_to_top      a Magic-extracted (hierarchical) layout netlist of the lane against the generated top
  swap_nets                  a copy of a netlist with two nets swapped on one instance (the planted fault)

Verdict: cells.lvs_verdict, which reads the top cell's part of the report, and then every matched subcell's part
(the leaf cells, compared before the top): in a hierarchical compare a leaf with an unmatched pin, a property
error or a mismatch still lets the top end "Circuits match uniquely", so those are named as well. In particular
an unstrapped n-well ring shows only there (the leaf's ring pin has no device; see spice_top's layout view).
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from . import cells, netlist, tools
from .compile import spice_top
from .config import DialPeakError, pdk_file

# A matched subcell's part of the report that is not an exact match (netgen 1.5 wording).
SUBCELL_TROUBLE = (
    ("Netlists do not match.", "netlists do not match"),
    ("with port errors.", "pins do not match"),
    ("with port and property errors.", "pins do not match"),
    ("(no matching pin)", "pins do not match"),
    ("altered to match.", "pins do not match"),
    ("with property errors.", "property errors"),
)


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


def verdict(text: str) -> str:
    """cells.lvs_verdict on the top, then the subcells: "match" only if both are clean."""
    v = cells.lvs_verdict(text)
    if v != "match":
        return v
    probs = subcell_problems(text)
    if probs:
        return "; ".join(f"{kind} (subcell {cell})" for cell, kind in probs)
    return "match"


def run_netgen(a: Path, a_cell: str, b: Path, b_cell: str, out: Path) -> str:
    """netgen -batch lvs "a a_cell" "b b_cell" <kit setup> <out>/lvs.out; returns the report's text ("" if none).
    The netlists are copied into out first, so the report names short paths and out holds the whole case."""
    out.mkdir(parents=True, exist_ok=True)
    na, nb = out / f"A_{Path(a).name}", out / f"B_{Path(b).name}"
    shutil.copyfile(a, na)
    shutil.copyfile(b, nb)
    report = out / "lvs.out"
    report.unlink(missing_ok=True)
    res = tools.run("netgen", ["-batch", "lvs", f"{na.name} {a_cell}", f"{nb.name} {b_cell}",
                               pdk_file("netgen_setup"), report.name], out)
    (out / "netgen.log").write_text(res.stdout + res.stderr)
    return report.read_text() if report.is_file() else ""


def lane_schematic(cell: str = "lane") -> Path:
    """xschem's hierarchical LVS netlist of cells/<cell>/<cell>.sch (every subckt down to the leaves)."""
    path = netlist.netlist_cell(cell, lvs=True)
    text = path.read_text()
    if spice_top.subckt_block(text, cell) is None:
        raise DialPeakError(f"xschem's netlist of {cell} has no '.subckt {cell}' ({path})")
    return path


def compare_top_to_schematic(top_ref: Path, out: Path, cell: str = "lane") -> str:
    """The generated top (spice_top's schematic-view reference <name>_ref.spice, self-contained) against the
    xschem lane; the verdict ("match" on success). Report in <out>/lvs.out."""
    if spice_top.view_of(top_ref) == spice_top.VIEW_LAYOUT:
        raise DialPeakError(f"{top_ref} is the layout view: compare the schematic view (<name>_ref.spice)")
    schem = lane_schematic(cell)
    return verdict(run_netgen(top_ref, cell, schem, cell, Path(out)))


def compare_layout_to_top(layout_spice: Path, top_ref: Path, out: Path, cell: str = "lane") -> str:
    """netgen hierarchical LVS of a Magic-extracted layout netlist (cell `cell`) against the generated top.

    top_ref must be spice_top's layout view (<name>_layout_ref.spice): the leaves whose drawing has a non-port
    label that the top straps (the n-well ring vdd_ring of in_pair, out_stage) carry it as a pin there, as they do
    in Magic's hierarchical extraction. The schematic view is refused: against it netgen drops the ring pin as a
    disconnected node and the compare could not tell a strapped ring from a floating one or one on the wrong net.
    Report in <out>/lvs.out."""
    view = spice_top.view_of(top_ref)
    if view != spice_top.VIEW_LAYOUT:
        raise DialPeakError(f"{top_ref} is not a layout-view reference ({view or 'no view tag'}): pass the "
                            f"<name>_layout_ref.spice that spice_top.write_top writes")
    return verdict(run_netgen(layout_spice, cell, top_ref, cell, Path(out)))


def swap_nets(top: Path, inst: str, pin_a: str, pin_b: str, dst: Path) -> Path:
    """A copy of the netlist `top` with the nets on pins pin_a and pin_b of instance `inst` exchanged.

    The pin order is read from the instance's cell: its `.subckt` in the same file (a reference netlist), else
    xschem's LVS netlist of the leaf. The rest of the file is copied unchanged."""
    text = spice_top.join_continuations(Path(top).read_text())
    lines = text.splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0].lower() == inst.lower()]
    if len(hits) != 1:
        raise DialPeakError(f"{top}: {len(hits)} lines for instance {inst} (want exactly one)")
    f = lines[hits[0]].split()
    params = [x for x in f[1:] if "=" in x]
    fields = [x for x in f[1:] if "=" not in x]
    nets, cell = fields[:-1], fields[-1]
    block = spice_top.subckt_block(text, cell)
    pins = spice_top.subckt_pins(block) if block else spice_top.leaf_netlist(cell).pins
    if len(pins) != len(nets):
        raise DialPeakError(f"{inst}: {len(nets)} nets on the X line, {cell} has {len(pins)} pins ({' '.join(pins)})")
    for p in (pin_a, pin_b):
        if p not in pins:
            raise DialPeakError(f"{inst} ({cell}) has no pin {p} (pins: {' '.join(pins)})")
    ia, ib = pins.index(pin_a), pins.index(pin_b)
    if nets[ia] == nets[ib]:
        raise DialPeakError(f"{inst}: {pin_a} and {pin_b} are both on {nets[ia]}: swapping them changes nothing")
    nets[ia], nets[ib] = nets[ib], nets[ia]
    lines[hits[0]] = " ".join([f[0], *nets, cell, *params])
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    return dst
