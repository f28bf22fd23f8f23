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
                           compared with (verify.lvs.compare_layout_to_top): a missing or misplaced strap then fails.

A structure pin that is neither a port of the leaf's subckt nor a non-port label of its drawing, or a subckt pin
the structure leaves unconnected, is refused.

write_probed_top writes a simulation netlist of the same top (the schematic view) in which every instance pin on the
lane's vdd or vss has its own node and a 0 V source to the lane's net, so an `.op` reads the DC current each leaf
instance draws from vdd and returns to vss (benches/supply_op): what the layout's supply straps must carry.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import netlist
from ..config import CELLS_DIR, DialPeakError
from . import geometry, structure

VIEW_SCHEMATIC = "schematic"
VIEW_LAYOUT = "layout"
VIEW_TAG = "* dial-peak reference netlist, view:"


@dataclass(frozen=True)
class LeafNetlist:
    cell: str
    pins: tuple[str, ...]     # the order of the xschem subckt (LVS form unless read with lvs=False)
    body: str                 # the `.subckt ... .ends` block, continuation lines joined


@dataclass(frozen=True)
class SupplyProbe:
    """One instance pin on the lane's vdd or vss, put on its own node <pin>_<instance> by write_probed_top and joined
    to the lane's net by the 0 V source Vp_<instance>_<pin>, written so that its current i(...) is positive in normal
    operation: for a pin on vdd, `Vp vdd node 0` (the current the instance draws from vdd into that pin); for a pin on
    vss, `Vp node vss 0` (the current the instance returns to vss from that pin)."""
    instance: str
    pin: str
    net: str                  # "vdd" or "vss"

    @property
    def source(self) -> str:
        return f"Vp_{self.instance}_{self.pin}"

    @property
    def node(self) -> str:
        return f"{self.pin}_{self.instance}"

    def line(self) -> str:
        plus, minus = (self.net, self.node) if self.net == "vdd" else (self.node, self.net)
        return f"{self.source} {plus} {minus} 0"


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


def leaf_netlist(cell: str, lvs: bool = True) -> LeafNetlist:
    """The leaf cell's subckt as xschem writes it: the LVS form (build/netlist/lvs/<cell>.spice) or, lvs=False, the
    simulation form (build/netlist/sim/<cell>.spice, full device lines, what the benches simulate)."""
    path = netlist.netlist_cell(cell, lvs=lvs)
    block = subckt_block(path.read_text(), cell)
    if block is None:
        raise DialPeakError(f"xschem's {'LVS' if lvs else 'simulation'} netlist of {cell} has no "
                            f"'.subckt {cell}' ({path})")
    return LeafNetlist(cell, subckt_pins(block), block)


def _leaves(lane: structure.Lane, lvs: bool = True) -> dict[str, LeafNetlist]:
    """Each cell the lane uses, once, in order of first use."""
    return {c: leaf_netlist(c, lvs) for c in dict.fromkeys(i.cell for i in lane.instances)}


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


# (instance, leaf pin, lane net) -> the node written on the instance's X line (write_top: the lane net itself)
NodeOf = Callable[[structure.Instance, str, str], str]


def _instances(lane: structure.Lane, leaves: dict[str, LeafNetlist], view: str,
               node: NodeOf | None = None) -> list[str]:
    node = node or (lambda inst, pin, net: net)
    out = []
    for inst in lane.instances:
        leaf = leaves[inst.cell]
        missing = [p for p in leaf.pins if p not in inst.nets]
        if missing:
            raise DialPeakError(f"{inst.name} ({inst.cell}): the structure leaves pin(s) {', '.join(missing)} "
                                f"unconnected")
        nets = [node(inst, p, inst.nets[p]) for p in leaf.pins]
        if view == VIEW_LAYOUT:
            nets += [inst.nets[p] for p in _label_pins(inst, leaf)]
        out.append(_x_line(inst.name, nets, inst.cell))
    return out


def _top_text(lane: structure.Lane, name: str, leaves: dict[str, LeafNetlist], view: str, node: NodeOf | None = None,
              extra: list[str] = (), order: str = "LVS") -> str:
    """The `.subckt <name> <lane pins>` block: one X line per instance (nets from node(), default the lane's), then
    the extra lines (write_probed_top's 0 V probes)."""
    head = [f"* {name}: generated by dial-peak from the lane structure ({lane.stages} gain stages, "
            f"{lane.imod_bits}-bit modulation DAC); one X line per leaf instance, pins in each leaf's {order} order",
            f".subckt {name} {' '.join(lane.pins)}"]
    return "\n".join(head + _instances(lane, leaves, view, node) + list(extra) + [".ends", ""])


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
    leaves = _leaves(lane)
    cells = list(leaves)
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


def supply_probes(lane: structure.Lane, leaves: dict[str, LeafNetlist] | None = None) -> list[SupplyProbe]:
    """Every instance pin on the lane's vdd or vss, in instance order and each leaf's pin order. Only ports of the
    leaf's subckt count: a non-port label such as the n-well ring vdd_ring holds no device (and no current)."""
    leaves = leaves or _leaves(lane, lvs=False)
    return [SupplyProbe(inst.name, pin, inst.nets[pin]) for inst in lane.instances
            for pin in leaves[inst.cell].pins if inst.nets.get(pin) in structure.POWER_NETS]


def write_probed_top(lane: structure.Lane, out: Path, name: str = "lane_probed") -> Path:
    """Write <out>/<name>.spice, a self-contained simulation netlist: the leaf cells' xschem simulation subckts
    (netlist.netlist_cell(cell), as the benches' LANE netlist holds them), then the top write_top writes in its
    schematic view, with the same pins, except that every instance pin on the lane's vdd or vss sits on its own node
    <pin>_<instance> (vdd_<inst>, vss_<inst>; stages 2-4's triode sources sp_<inst>, sn_<inst>) joined to the lane's
    net by a 0 V source Vp_<instance>_<pin> inside the subckt (see SupplyProbe). Sign convention, both positive in
    normal operation: `Vp_<inst>_vdd vdd vdd_<inst> 0`, so i(Vp_<inst>_vdd) is the current flowing from the lane's
    vdd into the instance's pin; `Vp_<inst>_vss vss_<inst> vss 0`, so i(Vp_<inst>_vss) is the current flowing out of
    the instance's pin into the lane's vss. From a deck that instantiates the top as XL: i(v.xl.vp_<inst>_<pin>).
    Returns the file's path."""
    _check_pins(lane)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    leaves = _leaves(lane, lvs=False)
    probes = supply_probes(lane, leaves)
    node_of = {(p.instance, p.pin): p.node for p in probes}
    top = _top_text(lane, name, leaves, VIEW_SCHEMATIC,
                    node=lambda inst, pin, net: node_of.get((inst.name, pin), net),
                    extra=["* supply probes: i(Vp_<inst>_<pin>) > 0 = drawn from vdd / returned to vss"]
                    + [p.line() for p in probes], order="simulation")
    path = out / f"{name}.spice"
    path.write_text("\n".join([f"* {name}: the lane's top with a 0 V probe on every instance pin on vdd / vss "
                                f"(dial-peak, compile/spice_top.write_probed_top)",
                                f"* leaf cells: xschem simulation subckts of {', '.join(leaves)}", "",
                                *(lf.body + "\n" for lf in leaves.values()), top]))
    return path


def ref_paths(top: Path) -> dict[str, Path]:
    """The two reference netlists write_top leaves beside the top <name>.spice."""
    return {VIEW_SCHEMATIC: top.with_name(f"{top.stem}_ref.spice"),
            VIEW_LAYOUT: top.with_name(f"{top.stem}_layout_ref.spice")}


def view_of(ref: Path) -> str:
    """'schematic' or 'layout' for a reference netlist written by write_top, '' for any other file."""
    first = Path(ref).read_text().split("\n", 1)[0]
    return first[len(VIEW_TAG):].strip() if first.startswith(VIEW_TAG) else ""
