"""Faults planted in temporary copies of a finished build (issue 15), each of which a sign-off step must catch:

  vctrl_to_vdd   a met1 bar from stage 1's triode vctrl riser to the cell's vdd rail: LVS (layout vs top) fails
  out_stage_gap  a met2 bar 0.07 um from two met2 straps inside a copy of the output stage: DRC fails on both decks
  strap_open     a stage-to-stage strap (a2p) opened at the next stage's input: LVS (layout vs top) fails
  swapped_nets   outp and outn of stage 2's pair swapped in the generated SPICE top: top vs lane.sch fails

Each works in its own folder (a copy of the build's lane.mag, generated top, or leaf cell); the build and
cells/ are never changed."""
from __future__ import annotations

import shutil
from pathlib import Path

import yaml

from .verify import layout as verify_layout
from .verify import lvs as verify_lvs
from .verify import magic
from .compile.geometry import UNIT_UM, cell_geometry
from .compile.place import Placed
from .config import CELLS_DIR, DialPeakError

TOP = "lane"


def _copy_build(build: Path, dst: Path) -> Path:
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    shutil.copy(build / f"{TOP}.mag", dst)
    return dst


def _instances(build: Path) -> dict:
    return {r["instance"]: r for r in yaml.safe_load((build / "placement.yaml").read_text())["instances"]}


def _edit(dst: Path, paths: list[Path], tcl: list[str]) -> None:
    """Load the copied lane in Magic, run the edit, save it in place."""
    script = dst / "plant.tcl"
    script.write_text("\n".join(["drc off", "snap internal", *(f"addpath {p}" for p in paths), f"load {TOP}",
                                 *tcl, f"save {TOP}", 'puts "PLANT_OK"', "quit -noprompt"]) + "\n")
    run = magic.run(script, dst, log=dst / "plant.log", done="PLANT_OK")
    if p := run.problem():
        raise DialPeakError(f"planting the fault failed: {p}")


def _box(x1, y1, x2, y2) -> str:
    return " ".join(f"{round(v / UNIT_UM) * UNIT_UM:.3f}um" for v in (x1, y1, x2, y2))


def leaf_paths(build: Path) -> list[Path]:
    return [CELLS_DIR / c for c in sorted({r["cell"] for r in _instances(build).values()})]


def vctrl_to_vdd(build: Path, dst: Path, inst: str = "x1_xres") -> str:
    """Short Vctrl to VDD inside stage 1's triode resistor: LVS of the layout against the generated top."""
    dst = _copy_build(build, dst)
    r = _instances(build)[inst]
    p = Placed(inst, r["cell"], r["x"], r["y"], r["w"], r["h"], r["orientation"])
    geo = cell_geometry(p.cell)
    v = p.map(geo.pin_shapes("vctrl")[0].rect)
    d = p.map(geo.pin_shapes("vdd")[0].rect)
    _edit(dst, leaf_paths(build), [f"box {_box(v.x1, v.y2 - 0.1, v.x2, d.y1 + 0.1)}", "paint metal1"])
    so = verify_layout.signoff(TOP, dst, leaf_paths(build), steps=("magic",))
    if so.layout_netlist is None:
        return "no layout netlist"
    return verify_lvs.compare_layout_to_top(so.layout_netlist, build / "spice" / f"{TOP}_layout_ref.spice",
                                            dst / "lvs", TOP)


def strap_open(build: Path, dst: Path, net: str = "a2p", pin: str = "x3_xpair.inp") -> str:
    """Open a stage-to-stage strap where it reaches the next stage's input: the via of its stack on the pin
    erased (a wire cut elsewhere can leave a path through a pin reached twice, such as a pair's output strap)."""
    dst = _copy_build(build, dst)
    vias = yaml.safe_load((build / "routes.yaml").read_text())[net]["pins"][pin]
    layer, (x1, y1, x2, y2) = min(vias.items())          # the lowest via of the stack (via1 or via2)
    _edit(dst, leaf_paths(build), [f"box {_box(x1, y1, x2, y2)}", f"erase {layer}"])
    so = verify_layout.signoff(TOP, dst, leaf_paths(build), steps=("magic",))
    if so.layout_netlist is None:
        return "no layout netlist"
    return verify_lvs.compare_layout_to_top(so.layout_netlist, build / "spice" / f"{TOP}_layout_ref.spice",
                                            dst / "lvs", TOP)


def out_stage_gap(build: Path, dst: Path) -> tuple[int, int]:
    """A copy of the output stage with a met2 bar 0.07 um below its outn strap and above its s strap (met2
    spacing is 0.14 um), placed in the lane in its stead: (Magic DRC count, KLayout DRC count)."""
    dst = _copy_build(build, dst)
    cell_dir = dst / "cells" / "out_stage"
    shutil.copytree(CELLS_DIR / "out_stage", cell_dir)
    geo = cell_geometry("out_stage")
    outn, s = geo.pin_shapes("outn")[0].rect, geo.pin_shapes("s")[0].rect
    y1, y2 = s.y2 + 0.07, outn.y1 - 0.07
    if y2 - y1 < 0.14:
        raise DialPeakError("out_stage: no gap between its s and outn straps to plant the fault in")
    x1 = max(s.x1, outn.x1) + 1.0
    mag = cell_dir / "out_stage.mag"
    text = mag.read_text()
    rect = "rect " + " ".join(str(round(v / UNIT_UM)) for v in (x1, y1, x1 + 1.0, y2))
    if "<< metal2 >>\n" not in text:
        raise DialPeakError("out_stage.mag has no metal2 section")
    mag.write_text(text.replace("<< metal2 >>\n", f"<< metal2 >>\n{rect}\n", 1))
    paths = [cell_dir] + [p for p in leaf_paths(build) if p.name != "out_stage"]
    # the lane names each subcell's folder: point the output stage's at the copy
    lane_mag = dst / f"{TOP}.mag"
    text = lane_mag.read_text()
    orig = f" {CELLS_DIR / 'out_stage'}\n"
    if orig not in text:
        raise DialPeakError(f"{lane_mag} does not name {CELLS_DIR / 'out_stage'}")
    lane_mag.write_text(text.replace(orig, f" {cell_dir}\n"))
    so = verify_layout.signoff(TOP, dst, paths, steps=("magic", "klayout"))
    return so.magic_drc, so.klayout_drc


def swapped_nets(build: Path, dst: Path, inst: str = "x2_xpair") -> str:
    """Swap outp and outn of one instance in a copy of the generated top: the compare with lane.sch."""
    dst.mkdir(parents=True, exist_ok=True)
    bad = verify_lvs.swap_nets(build / "spice" / f"{TOP}_ref.spice", inst, "outp", "outn", dst / f"{TOP}_ref.spice")
    return verify_lvs.compare_top_to_schematic(bad, dst / "lvs", TOP)
