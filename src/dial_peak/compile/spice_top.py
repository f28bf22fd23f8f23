"""The lane's SPICE top level, generated from the structure (structure.Lane): one flat `.subckt` with an X line per
leaf instance (the gain stages are groups of leaf instances, their internal nets named like x1_tail).

Each X line lists the nets in the order of the leaf cell's own xschem LVS subckt (netlist.netlist_cell(cell,
lvs=True)), so the top carries nothing of its own about pin order. The files written, all in one folder:

  <name>.spice             the top alone (`.subckt <name> <lane pins>`); it includes nothing, so it is the same on
                           every machine
  <name>_ref.spice         schematic view: the leaf cells' LVS subckts + the top, self-contained (netgen's input
                           against the xschem lane)
  <name>_layout_ref.spice  layout view: the same circuit with each leaf's non-port labels (the n-well ring
                           `vdd_ring` of in_pair and out_stage) as extra pins that hold no device, and the top's
                           X lines giving them their lane net (vdd). Magic makes such a label a port of the leaf as
                           soon as the top cell straps it, so this is what a hierarchical extraction of the lane is
                           compared with (verify_lvs.compare_layout_to_top): a missing or misplaced strap then fails.

A structure pin that is neither a port of the leaf's subckt nor a non-port label of its drawing, or a subckt pin
the structure leaves unconnected, is refused.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import netlist
from ..config import CELLS_DIR, DialPeakError
from . import geometry, structure

VIEW_SCHEMATIC = "schematic"
VIEW_LAYOUT = "layout"
VIEW_TAG = "* dial-peak reference netlist, view:"


@dataclass(frozen=True)
class LeafNetlist:
    cell: str
    pins: tuple[str, ...]     # the order of the xschem LVS subckt
    body: str                 # the `.subckt ... .ends` block, continuation lines joined


def join_continuations(text: str) -> str:
    return re.sub(r"\n\+", " ", text)


def subckt_block(text: str, cell: str) -> str | None:
    """The `.subckt cell ... .ends` block of a SPICE text (continuations joined), or None."""
    text = join_continuations(text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    return m.group(0) if m else None


def subckt_pins(block: str) -> tuple[str, ...]:
    first = block.splitlines()[0].split()
    return tuple(p for p in first[2:] if "=" not in p)


def leaf_netlist(cell: str) -> LeafNetlist:
    """The leaf cell's LVS subckt as xschem writes it (build/netlist/lvs/<cell>.spice)."""
    path = netlist.netlist_cell(cell, lvs=True)
    block = subckt_block(path.read_text(), cell)
    if block is None:
        raise DialPeakError(f"xschem's LVS netlist of {cell} has no '.subckt {cell}' ({path})")
    return LeafNetlist(cell, subckt_pins(block), block)


def _label_pins(inst: structure.Instance, leaf: LeafNetlist) -> list[str]:
    """inst's structure pins that are not ports of the leaf: each must be a non-port label of the leaf's drawing."""
    extra = [p for p in inst.nets if p not in leaf.pins]
    if not extra:
        return []
    mag = CELLS_DIR / leaf.cell / f"{leaf.cell}.mag"
    labels = {lb.name for lb in geometry.cell_geometry(leaf.cell).labels} if mag.is_file() else set()
    unknown = [p for p in extra if p not in labels]
    if unknown:
        raise DialPeakError(f"{inst.name} ({leaf.cell}): pin(s) {', '.join(unknown)} are neither ports of the "
                            f"{leaf.cell} subckt ({' '.join(leaf.pins)}) nor labels of its drawing")
    return extra


def _x_line(name: str, nets: list[str], cell: str) -> str:
    return " ".join([name if name[0] in "xX" else f"x{name}", *nets, cell])


def _layout_block(leaf: LeafNetlist, extra: list[str]) -> str:
    """The leaf's subckt with its strapped non-port labels appended as pins: nothing inside connects to them, as in
    the extracted layout, where the n-well ring carries no device."""
    lines = leaf.body.splitlines()
    note = (f"* layout view: {', '.join(extra)} = non-port label(s) of the drawing (no device on them), a pin of the "
            f"extracted leaf once the top cell straps them")
    return "\n".join([lines[0] + " " + " ".join(extra), note, *lines[1:]])


def _instances(lane: structure.Lane, leaves: dict[str, LeafNetlist], view: str) -> list[str]:
    out = []
    for inst in lane.instances:
        leaf = leaves[inst.cell]
        missing = [p for p in leaf.pins if p not in inst.nets]
        if missing:
            raise DialPeakError(f"{inst.name} ({inst.cell}): the structure leaves pin(s) {', '.join(missing)} "
                                f"unconnected")
        nets = [inst.nets[p] for p in leaf.pins]
        if view == VIEW_LAYOUT:
            nets += [inst.nets[p] for p in _label_pins(inst, leaf)]
        out.append(_x_line(inst.name, nets, inst.cell))
    return out


def _top_text(lane: structure.Lane, name: str, leaves: dict[str, LeafNetlist], view: str) -> str:
    head = [f"* {name}: generated by dial-peak from the lane structure ({lane.stages} gain stages, "
            f"{lane.imod_bits}-bit modulation DAC); one X line per leaf instance, pins in each leaf's LVS order",
            f".subckt {name} {' '.join(lane.pins)}"]
    return "\n".join(head + _instances(lane, leaves, view) + [".ends", ""])


def _check_pins(lane: structure.Lane) -> None:
    used = set(lane.nets())
    unused = [p for p in lane.pins if p not in used]
    if unused:
        raise DialPeakError(f"lane pin(s) {', '.join(unused)} reach no instance")


def write_top(lane: structure.Lane, out: Path, name: str = "lane") -> Path:
    """Write <out>/<name>.spice (the top), <name>_ref.spice and <name>_layout_ref.spice (see the module doc);
    returns the top's path."""
    _check_pins(lane)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cells = list(dict.fromkeys(i.cell for i in lane.instances))
    leaves = {c: leaf_netlist(c) for c in cells}
    top = out / f"{name}.spice"
    top.write_text(_top_text(lane, name, leaves, VIEW_SCHEMATIC))

    extras: dict[str, list[str]] = {}
    for inst in lane.instances:
        ex = _label_pins(inst, leaves[inst.cell])
        if extras.setdefault(inst.cell, ex) != ex:
            raise DialPeakError(f"instances of {inst.cell} strap different labels ({extras[inst.cell]} / {ex})")

    def ref(view: str, blocks: list[str]) -> str:
        return "\n".join([f"{VIEW_TAG} {view}", f"* leaf cells: xschem LVS subckts of {', '.join(cells)}", "",
                          *(b + "\n" for b in blocks), _top_text(lane, name, leaves, view)])

    (out / f"{name}_ref.spice").write_text(ref(VIEW_SCHEMATIC, [leaves[c].body for c in cells]))
    (out / f"{name}_layout_ref.spice").write_text(
        ref(VIEW_LAYOUT, [_layout_block(leaves[c], extras[c]) if extras[c] else leaves[c].body for c in cells]))
    return top


def ref_paths(top: Path) -> dict[str, Path]:
    """The two reference netlists write_top leaves beside the top <name>.spice."""
    return {VIEW_SCHEMATIC: top.with_name(f"{top.stem}_ref.spice"),
            VIEW_LAYOUT: top.with_name(f"{top.stem}_layout_ref.spice")}


def view_of(ref: Path) -> str:
    """'schematic' or 'layout' for a reference netlist written by write_top, '' for any other file."""
    first = Path(ref).read_text().split("\n", 1)[0]
    return first[len(VIEW_TAG):].strip() if first.startswith(VIEW_TAG) else ""
