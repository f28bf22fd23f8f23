"""Deliberate test bugs, applied to copies: each is a patch in tests/cases/faults/ (schematics under cells/) or
tests/cases/layout_faults/ (the built lane, a leaf's drawing, the generated top), whose opening lines say what it
breaks and which check must catch it. The sources under cells/ and the build are never changed."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from dial_peak import netlist
from dial_peak.config import CELLS_DIR

CASES = Path(__file__).resolve().parent / "cases"


class NotApplied(Exception):
    """A patch that no longer applies exactly: the source it was made against has changed."""


def apply(patch: Path, root: Path, target: Path | None = None) -> None:
    """`patch -p1` in root (or onto the one file target), every hunk where it was made (no fuzz; -f: never taken as
    reversed); anything else is an error, with patch's own last line."""
    if not patch.is_file():
        raise NotApplied(f"no patch {patch}")
    where = [str(target)] if target else ["-p1", "-d", str(root)]
    r = subprocess.run(["patch", "-f", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch), *where],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        last = (r.stdout + r.stderr).strip().splitlines()
        raise NotApplied(f"{patch.name} does not apply in {target or root}: "
                         f"{last[-1] if last else 'patch exited ' + str(r.returncode)} (remake it; see its folder)")


def copy_cells(dst: Path, with_layout: bool = False) -> Path:
    cells = dst / "cells"
    if cells.exists():
        shutil.rmtree(cells)
    shutil.copytree(CELLS_DIR, cells, ignore=None if with_layout else shutil.ignore_patterns("*.mag"))
    return cells


def planted_lane(fault: str, scratch: Path) -> Path:
    """The lane's simulation netlist with tests/cases/faults/<fault>.patch applied to a copy of cells/ under scratch."""
    cells = copy_cells(scratch)
    apply(CASES / "faults" / f"{fault}.patch", cells)
    return netlist.netlist_cell("lane", cells_dir=cells, out_dir=scratch / "netlist")


def layout_copy(build: Path, dst: Path) -> list[Path]:
    """dst/lane.mag (the build's, its subcells pointed at dst/cells/), dst/cells/ (a copy of cells/ with drawings),
    and the build's generated tops: the folder the layout patches apply in. Returns the leaf folders, in the
    order Magic searches them."""
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    cells = copy_cells(dst, with_layout=True)
    text = (build / "lane.mag").read_text()
    used = {ln.split()[1] for ln in text.splitlines() if ln.startswith("use ")}
    for c in used:
        text = text.replace(f" {CELLS_DIR / c}\n", f" {cells / c}\n")
    if f" {CELLS_DIR}/" in text:
        raise NotApplied(f"{build / 'lane.mag'} names a subcell folder under {CELLS_DIR} that was not relocated")
    (dst / "lane.mag").write_text(text)
    for name in ("lane_ref.spice", "lane_layout_ref.spice"):
        shutil.copy(build / "spice" / name, dst / name)
    return [cells / c for c in sorted(used)]
