"""Regenerate the deliberate layout and top-netlist bugs of tests/test_build.py and tests/test_spice_top.py
(<name>.patch in this folder). Each patch is a unified diff for `patch -p1` in a scratch folder that holds copies:

  lane.mag                    the build's lane (dial-peak build ... --out <build>), its subcells relocated to cells/
  cells/<cell>/...            a copy of cells/
  lane_ref.spice              the generated top, schematic view (<build>/spice/lane_ref.spice)
  lane_layout_ref.spice       the generated top, layout view (<build>/spice/lane_layout_ref.spice)

  vctrl_to_vdd        lane.mag: a met1 bar from stage 1's triode vctrl pin down to the triode cell's vdd rail
  strap_open          lane.mag: the lowest via of the a1p strap's stack on x2_xpair.inp erased
  out_stage_gap       cells/out_stage/out_stage.mag: a met2 bar 0.07 um from its s and outn straps (spacing 0.14 um)
  swapped_nets        lane_ref.spice: outp and outn of x2_xpair swapped
  ring_moved          lane_layout_ref.spice: xout's ring pin (vdd_ring) and outp swapped
  gate_one_end        cells/in_pair/in_pair.tcl: the second gate contact row of the signal pair taken out (every
                      finger fed from one end, the kit generator's alternating pads alone)

The lines ahead of the first '---' (patch skips them) say that the patch is a deliberate test bug, what it damages
and which check must catch it. A patch that no longer applies fails its test: when the compiler draws or writes
another lane, rerun this script and check every verdict again.

Usage:  .venv/bin/python tests/cases/layout_faults/make_patches.py <lane build folder>"""
from __future__ import annotations

import difflib
import re
import sys
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "src"))

from dial_peak.compile.geometry import UNIT_UM, cell_geometry  # noqa: E402
from dial_peak.compile.place import Placed  # noqa: E402
from dial_peak.config import CELLS_DIR  # noqa: E402

HEAD = "Deliberate test bug for {test}, not a design change: {what}\nIt must be caught by {check}.\n\n"


def units(v: float) -> int:
    return round(v / UNIT_UM)


def add_rect(text: str, section: str, rect: tuple[float, float, float, float]) -> str:
    head = f"<< {section} >>\n"
    if head not in text:
        raise SystemExit(f"no {section} section to draw in")
    return text.replace(head, head + "rect " + " ".join(str(units(v)) for v in rect) + "\n", 1)


def patch(name: str, rel: str, before: str, after: str, test: str, what: str, check: str) -> None:
    diff = difflib.unified_diff(before.splitlines(True), after.splitlines(True), f"a/{rel}", f"b/{rel}", n=3)
    body = "".join(diff)
    if not body:
        raise SystemExit(f"{name}: the edit changed nothing")
    (HERE / f"{name}.patch").write_text(HEAD.format(test=test, what=what, check=check) + body)
    print(f"wrote {name}.patch")


def swap(text: str, inst: str, pin_a: str, pin_b: str) -> str:
    """outp/outn-style swap on one X line, the pin order read from the cell's .subckt in the same file."""
    lines = text.splitlines(True)
    i = next(k for k, ln in enumerate(lines) if ln.split() and ln.split()[0] == inst)
    f = lines[i].split()
    fields = [x for x in f[1:] if "=" not in x]
    nets, cell = fields[:-1], fields[-1]
    pins = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    a, b = pins.index(pin_a), pins.index(pin_b)
    nets[a], nets[b] = nets[b], nets[a]
    lines[i] = " ".join([f[0], *nets, cell, *[x for x in f[1:] if "=" in x]]) + "\n"
    return "".join(lines)


def main(build: Path) -> None:
    mag = (build / "lane.mag").read_text()
    inst = {r["instance"]: r for r in yaml.safe_load((build / "placement.yaml").read_text())["instances"]}

    r = inst["x1_xres"]
    p = Placed("x1_xres", r["cell"], r["x"], r["y"], r["w"], r["h"], r["orientation"])
    geo = cell_geometry(p.cell)
    v, d = p.map(geo.pin_shapes("vctrl")[0].rect), p.map(geo.pin_shapes("vdd")[0].rect)
    patch("vctrl_to_vdd", "lane.mag", mag, add_rect(mag, "metal1", (v.x1, v.y2 - 0.1, v.x2, d.y1 + 0.1)),
          "tests/test_build.py", "Vctrl shorted to VDD inside stage 1's triode resistor (a met1 bar, pin to rail)",
          'LVS of the layout against the generated top: "netlists do not match"; and by the chain bandwidth with and '
          "without peaking (gate chain_bw, bench chain-bw-pex) on the copy's own R-C extraction at tt")

    vias = yaml.safe_load((build / "routes.yaml").read_text())["a1p"]["pins"]["x2_xpair.inp"]
    layer, box = min(vias.items())
    line = "rect " + " ".join(str(units(x)) for x in box) + "\n"
    sec = mag.index(f"<< {layer} >>\n")
    end = mag.index("<< ", sec + 4)
    at = mag.find(line, sec, end)
    if at < 0:
        raise SystemExit(f"no {layer} rect {line.strip()} in lane.mag")
    patch("strap_open", "lane.mag", mag, mag[:at] + mag[at + len(line):],
          "tests/test_build.py", f"the a1p strap opened at x2_xpair.inp (its {layer} erased there)",
          'LVS of the layout against the generated top: "netlists do not match"')

    out = (CELLS_DIR / "out_stage" / "out_stage.mag").read_text()
    g = cell_geometry("out_stage")
    outn, s = g.pin_shapes("outn")[0].rect, g.pin_shapes("s")[0].rect
    y1, y2 = s.y2 + 0.07, outn.y1 - 0.07
    if y2 - y1 < 0.14:
        raise SystemExit("out_stage: no gap between its s and outn straps to plant the fault in")
    x1 = max(s.x1, outn.x1) + 1.0
    patch("out_stage_gap", "cells/out_stage/out_stage.mag", out, add_rect(out, "metal2", (x1, y1, x1 + 1.0, y2)),
          "tests/test_build.py", "a met2 bar 0.07 um from the output stage's s and outn straps (met2 spacing 0.14 um)",
          "DRC of the lane on both decks: Magic met2.2, KLayout m2.2, and no other rule")

    ref = (build / "spice" / "lane_ref.spice").read_text()
    patch("swapped_nets", "lane_ref.spice", ref, swap(ref, "x2_xpair", "outp", "outn"),
          "tests/test_build.py and tests/test_spice_top.py", "outp and outn of stage 2's pair swapped in the top",
          'LVS of the generated top against cells/lane/lane.sch: "netlists do not match"')
    lay = (build / "spice" / "lane_layout_ref.spice").read_text()
    patch("ring_moved", "lane_layout_ref.spice", lay, swap(lay, "xout", "vdd_ring", "outp"),
          "tests/test_spice_top.py", "the output stage's n-well ring pin moved to outp in the layout-view top",
          'LVS of the layout against the generated top: "netlists do not match"')

    tcl = (CELLS_DIR / "in_pair" / "in_pair.tcl").read_text()
    rows = '    if {$kind ne "D"} { set d [dp::gate_rows $d] }\n'
    if tcl.count(rows) != 1:
        raise SystemExit("in_pair.tcl: no single dp::gate_rows line to take out")
    patch("gate_one_end", "cells/in_pair/in_pair.tcl", tcl, tcl.replace(rows, "", 1),
          "tests/test_build.py", "the input pair's second gate contact row taken out, so each finger is fed from one "
          "end again (the kit generator's alternating pads alone)",
          "the gate resistance of each signal device (gate gate_resistance) on the copy's own R-C extraction "
          "(cells --check): both devices over the limit, while DRC and LVS stay clean")


if __name__ == "__main__":
    if len(sys.argv) != 2 or not (Path(sys.argv[1]) / "lane.mag").is_file():
        sys.exit("usage: make_patches.py <lane build folder holding lane.mag>")
    main(Path(sys.argv[1]).resolve())
