"""Planted schematic faults (the brief's list): a copy of cells/ in a scratch folder with one kind of device
resized, and the lane netlisted from that copy. The sources under cells/ are never touched.

- triode_fifth: the triode pfets of the active-inductor loads (cells/triode_res, M5 and M6) at one fifth of
  their width: R = 1/gds five times larger, so Lequ = Cgs R / gm too, and every stage over-peaks.
- "tail device halved", planted both ways the lane has a tail:
  - stage_tail_half: the brief's tail-source leaf cell (cells/tail_src, M7, lvt 224/0.25), the gain stages' tail,
    at half its width. The bias replica still sets vtb for the full device, so each stage carries half its
    current and swing; the chain and pre-driver no longer switch the output pair fully at the input row's
    +/-100 mV, and the modulation current falls at every code (issue 14's chain: by 6-13 %, below the row).
  - out_tail_half: the output stage's tail, which in this lane is the modulation DAC's current sinks
    (cells/mod_dac, MCb, MCq and MC0..MC3, lvt 43.2/0.5 and the quarter unit 10.8/0.5), at half their width: Imod,
    the tail current the output pair steers, halves at every code.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from . import netlist
from .config import CELLS_DIR, DialPeakError

FAULTS = {  # name -> (cell, device names (regex), width factor)
    "triode_fifth": ("triode_res", r"M[56]", 1 / 5),
    "stage_tail_half": ("tail_src", r"M7", 1 / 2),
    "out_tail_half": ("mod_dac", r"MC(b|q|\d)", 1 / 2),
}


def scale_widths(sch: str, names: str, factor: float) -> str:
    """The xschem schematic text with W of every device whose name matches `names` scaled by factor."""
    def block(m):
        if not re.fullmatch(names, m.group(1)):
            return m.group(0)
        return re.sub(r"^W=([0-9.]+)$", lambda w: f"W={float(w.group(1)) * factor:g}", m.group(0), flags=re.M)
    out = re.sub(r"\{name=(\S+)\n[^}]*\}", block, sch)
    if out == sch:
        raise DialPeakError(f"no device matching {names} to resize")
    return out


def planted_lane(fault: str, scratch: Path) -> Path:
    """The lane's simulation netlist with the fault planted, netlisted from a copy of cells/ under scratch."""
    if fault not in FAULTS:
        raise DialPeakError(f"unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    cell, names, factor = FAULTS[fault]
    cells = scratch / "cells"
    if cells.exists():
        shutil.rmtree(cells)
    shutil.copytree(CELLS_DIR, cells, ignore=shutil.ignore_patterns("*.mag"))
    sch = cells / cell / f"{cell}.sch"
    sch.write_text(scale_widths(sch.read_text(), names, factor))
    return netlist.netlist_cell("lane", cells_dir=cells, out_dir=scratch / "netlist")
