"""Regenerate the deliberate LVS damages of tests/test_lvs_damage.py (<name>.patch in this folder).

Each patch is a unified diff against a netlist this project writes deterministically:
  triode_res_layout, in_pair_layout   Magic's LVS netlist of the leaf (build/cells/<cell>/<cell>.spice, check_cell)
  triode_res_xschem                   xschem's LVS netlist of the leaf (netlist.netlist_cell(cell, lvs=True))
  lane_layout                         Magic's hierarchical LVS netlist of the lane (<build>/lane.spice)
  lane_top_layout                     the generated top, layout view (<build>/spice/lane_layout_ref.spice)
  lane_top_schematic                  the generated top, schematic view (<build>/spice/lane_ref.spice)
The lines ahead of the first '---' (patch skips them) say that the patch is a deliberate test bug, what it damages
and what LVS must answer. A patch that no longer applies fails its test: when Magic, xschem or the top generator
writes another netlist, rerun this script and check every verdict again.

Usage (never into the repository's build/):
  DIAL_PEAK_BUILD=<a scratch folder> .venv/bin/python tests/cases/lvs_damage/make_patches.py <lane build folder>
The leaves are checked (cells.check_cell) into $DIAL_PEAK_BUILD/lvs_damage/cells, xschem's netlists go to
$DIAL_PEAK_BUILD/netlist/lvs."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEAD = "Deliberate test bug for tests/test_lvs_damage.py, not a design change."

# --- edits on SPICE text ---------------------------------------------------------------------------------------


def _block(lines: list[str], cell: str) -> tuple[int, int]:
    """(first, last) line index of `.subckt cell ... .ends`."""
    first = next(i for i, ln in enumerate(lines) if re.match(rf"\.subckt {re.escape(cell)}(\s|$)", ln))
    last = next(i for i in range(first, len(lines)) if lines[i].startswith(".ends"))
    return first, last


def _scale(line: str, key: str, factor: float) -> str:
    """A device line with its `key=` (w or l, Magic's lower case or xschem's upper case) times factor."""
    def repl(m):
        return f"{m.group(1)}={float(m.group(2)) * factor:.6g}"
    new, n = re.subn(rf"\b({key}|{key.upper()})=([0-9.eE+-]+)", repl, line)
    assert n == 1, line
    return new


def scale_device_cell_copy(text: str, dev: str, copy: str, key: str, factor: float, parent: str,
                           insts: tuple[str, ...]) -> str:
    """Magic's generated device cell `dev` copied as `copy` with every finger's key scaled, placed after `dev`;
    instances insts of `parent` (one multi-finger device of the schematic) moved onto the copy."""
    lines = text.splitlines()
    a, b = _block(lines, dev)
    block = [re.sub(rf"^\.subckt {re.escape(dev)}\b", f".subckt {copy}", lines[a]), *lines[a + 1:b + 1]]
    block = [_scale(ln, key, factor) if ln.startswith("X") else ln for ln in block]
    lines[b + 1:b + 1] = ["", *block]
    pa, pb = _block(lines, parent)
    moved = 0
    for i in range(pa, pb):
        if lines[i].split() and lines[i].split()[0] in insts:
            j = i
            while lines[j + 1].startswith("+"):
                j += 1
            assert lines[j].endswith(f" {dev}"), lines[j]
            lines[j] = lines[j][:-len(dev)] + copy
            moved += 1
    assert moved == len(insts), (parent, insts)
    return "\n".join(lines) + "\n"


def scale_in_cell(text: str, cell: str, key: str, factor: float, insts: tuple[str, ...] = ()) -> str:
    """Every device line of .subckt cell (or only insts) with key scaled."""
    lines = text.splitlines()
    a, b = _block(lines, cell)
    n = 0
    for i in range(a + 1, b):
        f = lines[i].split()
        if f and f[0][0] == "X" and (not insts or f[0] in insts):
            lines[i] = _scale(lines[i], key, factor)
            n += 1
    assert n and (not insts or n == len(insts)), (cell, insts)
    return "\n".join(lines) + "\n"


def swap_ports(text: str, cell: str, p: str, q: str) -> str:
    """Two ports exchanged on the .subckt line of cell only (the body and every instance line unchanged)."""
    lines = text.splitlines()
    a, _ = _block(lines, cell)
    f = lines[a].split()
    i, j = f.index(p), f.index(q)
    f[i], f[j] = f[j], f[i]
    lines[a] = " ".join(f)
    return "\n".join(lines) + "\n"


def remove_cell(text: str, cell: str) -> str:
    """The .subckt cell ... .ends block (and the blank line after it) taken out; its instances stay."""
    lines = text.splitlines()
    a, b = _block(lines, cell)
    if b + 1 < len(lines) and not lines[b + 1].strip():
        b += 1
    del lines[a:b + 1]
    return "\n".join(lines) + "\n"


# --- the damages -----------------------------------------------------------------------------------------------

UP, DOWN = 1.012, 0.992

MUST_PROP = 'LVS must answer: not "match"; netgen\'s property errors ({w} off by ~1.19 %, beyond the kit\'s 1 %).'
MUST_MATCH = 'LVS must answer: "match" (W or L off by 0.8 %, inside the kit\'s 1 % tolerance).'


def _wl(key, factor):
    """The size step as written in a header, and what LVS must answer to it."""
    pct = "+1.2 %" if factor == UP else "-0.8 %"
    return pct, (MUST_PROP.format(w=key.upper()) if factor == UP else MUST_MATCH)


def damages() -> list[tuple[str, str, list[str], object]]:
    """(name, base, header lines, edit(text) -> text)."""
    out = []
    nk, rn = "sky130_fd_pr__pfet_01v8_NBQLGG", "sky130_fd_pr__nfet_01v8_lvt_RN5EMY"
    for key, fx in (("w", UP), ("w", DOWN), ("l", UP), ("l", DOWN)):
        pct, must = _wl(key, fx)
        tag = f"{key}_{'plus_1p2' if fx == UP else 'minus_0p8'}"
        k = key.upper()
        # leaf triode_res, layout side: M6 (XM6, 4 fingers of NKABZL; XM5 shares the cell) onto a copy
        out.append((f"triode_res_layout_{tag}", "triode_res_layout", [
            f"Damages: triode_res, Magic's layout netlist: device M6 (XM6, 4 fingers) moved onto a copy of its",
            f"  generated device cell {nk} with every finger's {key} times {fx}: {k} of M6 {pct};",
            "  M5 keeps the original cell.", must],
            lambda t, key=key, fx=fx: scale_device_cell_copy(t, nk, nk + "_DMG", key, fx, "triode_res", ("XM6",))))
        # leaf triode_res, schematic side: XM6's W or L in xschem's LVS netlist
        out.append((f"triode_res_xschem_{tag}", "triode_res_xschem", [
            f"Damages: triode_res, xschem's LVS netlist (the reference): {k} of device XM6 {pct}.", must],
            lambda t, key=key, fx=fx: scale_in_cell(t, "triode_res", key, fx, ("XM6",))))
        # leaf in_pair, layout side: M1 = XMA1 + XMA2 (2 x 8 fingers of RN5EMY, shared with XMB1, XMB2)
        out.append((f"in_pair_layout_{tag}", "in_pair_layout", [
            f"Damages: in_pair, Magic's layout netlist: device M1 (XMA1 + XMA2, 16 fingers; netgen merges them)",
            f"  moved onto a copy of the generated cell {rn} with every finger's {key}",
            f"  times {fx}: {k} of M1 {pct}; M2 (XMB1 + XMB2) keeps the original cell.", must],
            lambda t, key=key, fx=fx: scale_device_cell_copy(t, rn, rn + "_DMG", key, fx, "in_pair",
                                                             ("XMA1", "XMA2"))))
        must_lane = must.replace('not "match";', 'not "match"; the subcell in_pair has')
        out.append((f"lane_layout_{tag}", "lane_layout", [
            f"Damages: the lane's layout netlist (Magic, hierarchical): inside .subckt in_pair (every stage),",
            f"  device M1 (XMA1 + XMA2) moved onto a copy of {rn} with every finger's {key} times {fx}:",
            f"  {k} of M1 {pct}.", must_lane],
            lambda t, key=key, fx=fx: scale_device_cell_copy(t, rn, rn + "_DMG", key, fx, "in_pair",
                                                             ("XMA1", "XMA2"))))
        out.append((f"lane_top_layout_{tag}", "lane_top_layout", [
            f"Damages: the generated lane top, layout view (the reference of the lane's layout): {k} of XM1 in",
            f"  .subckt in_pair {pct}.", must_lane],
            lambda t, key=key, fx=fx: scale_in_cell(t, "in_pair", key, fx, ("XM1",))))
        out.append((f"lane_top_schematic_{tag}", "lane_top_schematic", [
            f"Damages: the generated lane top, schematic view (held to xschem's lane): {k} of XM1 in",
            f"  .subckt in_pair {pct}.", must_lane],
            lambda t, key=key, fx=fx: scale_in_cell(t, "in_pair", key, fx, ("XM1",))))

    pin_must = 'LVS must answer: not "match"; netgen matches pins by name and passes, the pin-order check fails ' \
               '("pin order: ...").'
    out += [
        ("triode_res_layout_pins_swapped", "triode_res_layout", [
            "Damages: triode_res, Magic's layout netlist: ports sp and sn exchanged on the .subckt line only.",
            pin_must], lambda t: swap_ports(t, "triode_res", "sp", "sn")),
        ("triode_res_xschem_pins_swapped", "triode_res_xschem", [
            "Damages: triode_res, xschem's LVS netlist (the reference): ports sp and sn exchanged on the .subckt line",
            "  only.", pin_must], lambda t: swap_ports(t, "triode_res", "sp", "sn")),
        ("lane_layout_pins_swapped", "lane_layout", [
            "Damages: the lane's layout netlist (Magic): ports outp and outn exchanged on the .subckt lane line only.",
            pin_must], lambda t: swap_ports(t, "lane", "outp", "outn")),
        ("lane_top_layout_pins_swapped", "lane_top_layout", [
            "Damages: the generated lane top, layout view: ports outp and outn exchanged on the .subckt lane line",
            "  only.", pin_must], lambda t: swap_ports(t, "lane", "outp", "outn")),
        ("lane_top_schematic_pins_swapped", "lane_top_schematic", [
            "Damages: the generated lane top, schematic view: ports outp and outn exchanged on the .subckt lane",
            "  line only.", pin_must], lambda t: swap_ports(t, "lane", "outp", "outn")),
        ("lane_layout_tail_src_w_plus_5", "lane_layout", [
            "Damages: the lane's layout netlist (Magic): inside .subckt tail_src, every finger of device M7",
            "  (XM7, 110 fingers of sky130_fd_pr__nfet_01v8_lvt_DXHL4H, used by tail_src only) at w times 1.05:",
            "  W of M7 +5 %. The top cell's compare still ends \"Circuits match uniquely.\"",
            'LVS must answer: not "match"; property errors in the subcell tail_src.'],
         lambda t: scale_in_cell(t, "sky130_fd_pr__nfet_01v8_lvt_DXHL4H", "w", 1.05)),
        ("triode_res_layout_device_cell_removed", "triode_res_layout", [
            f"Damages: triode_res, Magic's layout netlist: the generated device cell {nk} (.subckt ... .ends)",
            "  removed; XM5 and XM6 still call it.",
            f'LVS must answer: not "match"; "black box: {nk} ..." (a cell called and defined nowhere).'],
         lambda t: remove_cell(t, nk)),
        ("lane_layout_in_pair_removed", "lane_layout", [
            "Damages: the lane's layout netlist (Magic): the .subckt in_pair ... .ends block removed; the",
            "  in_pair instances of the lane still call it. Applied alone, and together with",
            "  lane_top_layout_in_pair_removed.patch (then netgen alone says \"Circuits match uniquely.\").",
            'LVS must answer: not "match"; "black box: in_pair ..." either way.'],
         lambda t: remove_cell(t, "in_pair")),
        ("lane_top_layout_in_pair_removed", "lane_top_layout", [
            "Damages: the generated lane top, layout view: the .subckt in_pair ... .ends block removed; the",
            "  in_pair instances still call it. Applied alone, and together with lane_layout_in_pair_removed.patch.",
            'LVS must answer: not "match"; "black box: in_pair ...".'],
         lambda t: remove_cell(t, "in_pair")),
        ("lane_top_schematic_in_pair_removed", "lane_top_schematic", [
            "Damages: the generated lane top, schematic view (held to xschem's lane): the .subckt in_pair ... .ends",
            "  block removed; every in_pair instance still calls it.",
            'LVS must answer: not "match"; "black box: in_pair ...".'],
         lambda t: remove_cell(t, "in_pair")),
    ]
    return out


# --- writing the patches -----------------------------------------------------------------------------------------

def unified(orig: Path, new_text: str, name: str, scratch: Path) -> str:
    """diff -u of orig against new_text, labelled a/<name> b/<name>; the context shrinks until no context line
    names a local path (xschem's '** sch_path: /...' line), so the patch applies wherever the repository is."""
    new = scratch / f"{name}.new"
    new.write_text(new_text)
    for n in (3, 2, 1, 0):
        r = subprocess.run(["diff", f"-U{n}", "--label", f"a/{name}", "--label", f"b/{name}", str(orig), str(new)],
                           capture_output=True, text=True)
        assert r.returncode == 1, r.stderr or "no difference"
        if not any(ln.startswith(" ") and "sch_path" in ln for ln in r.stdout.splitlines()):
            return r.stdout
    raise AssertionError(f"{name}: no context without a local path")


def bases(lane_build: Path, work: Path) -> dict[str, Path]:
    from dial_peak import cells, netlist
    found = {}
    for cell in ("triode_res", "in_pair"):
        r = cells.check_cell(cell, out=work / "cells" / cell)
        assert r.lvs == "match" and r.layout and r.layout.layout_netlist, (cell, r.lvs, r.error)
        found[f"{cell}_layout"] = r.layout.layout_netlist
    found["triode_res_xschem"] = netlist.netlist_cell("triode_res", lvs=True)
    found["lane_layout"] = lane_build / "lane.spice"
    found["lane_top_layout"] = lane_build / "spice" / "lane_layout_ref.spice"
    found["lane_top_schematic"] = lane_build / "spice" / "lane_ref.spice"
    return found


def main(lane_build: Path) -> None:
    from dial_peak.config import BUILD_DIR, ROOT
    if BUILD_DIR.resolve() == (ROOT / "build").resolve() or "DIAL_PEAK_BUILD" not in os.environ:
        sys.exit("set DIAL_PEAK_BUILD to a scratch folder (never the repository's build/)")
    work = BUILD_DIR / "lvs_damage"
    work.mkdir(parents=True, exist_ok=True)
    found = bases(lane_build.resolve(), work)
    for name, base, head, edit in damages():
        orig = found[base]
        diff = unified(orig, edit(orig.read_text()), orig.name, work)
        (HERE / f"{name}.patch").write_text("\n".join([HEAD, *head, f"Made against: {base} ({orig.name}).", ""])
                                            + diff)
        print(name)


if __name__ == "__main__":
    main(Path(sys.argv[1]))
