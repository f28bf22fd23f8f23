"""LVS fails what it must (issue 25, item 3): deliberate damages to netlists this project writes, each held to the
verdict verify.lvs gives on it.

Each damage is a unified diff in tests/cases/lvs_damage/ (its first lines say that it is a deliberate test bug,
what it damages and what LVS must answer; make_patches.py there writes them again). It is applied with GNU patch
(no fuzz, never reversed) to a copy in tmp_path of:
  triode_res / in_pair   Magic's LVS netlist of the leaf (<cell>.spice, written by the Magic step of the leaf's
                         sign-off, as `dial-peak cells --check` writes build/cells/<cell>/<cell>.spice), and xschem's
                         LVS netlist of triode_res
  the lane               the lane built by the README command (the session fixture `built`): Magic's hierarchical
                         layout netlist lane.spice, the generated top's layout view spice/lane_layout_ref.spice and
                         its schematic view spice/lane_ref.spice
A patch that no longer applies fails its test, and every compare must leave a netgen report with a final result.

Damages (netgen's tolerance in the kit setup is 1 % on W and on L, the delta taken against the mean):
  1. W of one device at +1.2 % (property errors) and at -0.8 % (match); W is the total over the fingers, so every
     finger of the device moves
  2. the same for L
  3. two ports exchanged on a .subckt line only: netgen matches pins by name and passes; our pin-order check fails
  4. a property error in a subcell of the lane while netgen's top still ends "Circuits match uniquely."
  5. a black box of one of our cells: a .subckt block removed (from one side, and from both, which netgen alone
     calls "Circuits match uniquely.")
The line netgen printed for each damage is quoted in a comment beside its case."""
import re
import shutil
from pathlib import Path

import planted
import pytest

from dial_peak import netlist
from dial_peak.config import CELLS_DIR, ROOT
from dial_peak.verify import layout as verify_layout
from dial_peak.verify import lvs

CASES = ROOT / "tests" / "cases" / "lvs_damage"
LEAVES = ("triode_res", "in_pair")
UNIQUE = "Circuits match uniquely."
PROPERTY_LINE = re.compile(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([0-9.]+)%, cutoff=1%\)", re.M)


# --- the netlists to damage --------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def leaf(tmp_path_factory):
    """{base: netlist} of the leaves: Magic's LVS netlist of triode_res and in_pair (the Magic step of the leaf's
    sign-off, the step of check_cell that writes it; the DRC decks and the R-C step are left out, they write nothing
    LVS reads) and xschem's LVS netlist of triode_res, copied (netlist_cell rewrites its file on every call). Each
    undamaged pair must match first, or a damage's verdict would say nothing."""
    root = tmp_path_factory.mktemp("leaves")
    found = {}
    for cell in LEAVES:
        r = verify_layout.signoff(cell, root / cell, src=CELLS_DIR / cell, steps=("magic",))
        assert r.layout_netlist is not None, r.error
        assert r.layout_netlist.read_text().startswith(f"* NGSPICE file created from {cell}.ext"), r.layout_netlist
        found[f"{cell}_layout"] = r.layout_netlist
        assert lvs.compare_cell(cell, r.layout_netlist, root / f"{cell}_undamaged") == lvs.MATCH
    xs = root / "xschem" / "triode_res.spice"
    xs.parent.mkdir()
    shutil.copyfile(netlist.netlist_cell("triode_res", lvs=True), xs)
    found["triode_res_xschem"] = xs
    return found


@pytest.fixture(scope="module")
def lane(built, tmp_path_factory):
    """{base: netlist} of the lane built by the README command, copied (other tests read the build); the undamaged
    lane must match its top and the top xschem's lane first."""
    root = tmp_path_factory.mktemp("lane")
    found = {}
    for base, rel in (("lane_layout", "lane.spice"), ("lane_top_layout", "spice/lane_layout_ref.spice"),
                      ("lane_top_schematic", "spice/lane_ref.spice")):
        found[base] = root / Path(rel).name
        shutil.copyfile(Path(built.out) / rel, found[base])
    assert lvs.compare_layout_to_top(found["lane_layout"], found["lane_top_layout"], root / "undamaged_layout") \
        == lvs.MATCH
    assert lvs.compare_top_to_schematic(found["lane_top_schematic"], root / "undamaged_top") == lvs.MATCH
    return found


# --- applying a damage and reading netgen's report ----------------------------------------------------------------

def damaged(patch: str, base: Path, tmp: Path) -> Path:
    """A copy of base in tmp/<patch>/ with tests/cases/lvs_damage/<patch>.patch applied: every hunk exactly where it
    was made (no fuzz; -f: never taken as reversed), or the test fails."""
    src = CASES / f"{patch}.patch"
    head = src.read_text().split("\n--- ", 1)[0]
    assert head.startswith("Deliberate test bug") and "LVS must answer:" in head, src
    dst = tmp / patch / base.name
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(base, dst)
    planted.apply(src, dst.parent, target=dst)
    text = dst.read_text()
    assert text != base.read_text(), f"{src.name} changed nothing"
    diff = src.read_text().split("\n--- ", 1)[1].splitlines()
    added = [ln[1:] for ln in diff if ln.startswith("+") and not ln.startswith("+++ ")]
    assert all(ln in text.splitlines() for ln in added), f"{src.name}: not every added line is in {dst}"
    return dst


def report(out: Path) -> str:
    """netgen's report of a compare: it must exist and hold a final result."""
    path = out / "lvs.out"
    text = path.read_text() if path.is_file() else ""
    assert "Final result:" in text, f"netgen left no report with a final result in {out}"
    return text


def netgen_final(text: str) -> str:
    """netgen's own final result line (the top cell's)."""
    return text[text.rfind("Final result:"):].splitlines()[0][len("Final result:"):].strip()


def property_errors(text: str) -> list[tuple[str, float, float, float]]:
    """(property, circuit 1, circuit 2, delta %) of every property error line of the report."""
    return [(k.lower(), float(a), float(b), float(d)) for k, a, b, d in PROPERTY_LINE.findall(text)]


def held(text: str, key: str, c1: float | None, c2: float | None) -> None:
    """The report's property errors: exactly one, on key, c1 against c2, ~1.19 % apart (None: none at all)."""
    found = property_errors(text)
    if c1 is None:
        assert found == [], found
        return
    assert len(found) == 1, found
    k, a, b, delta = found[0]
    assert (k, a, b) == (key, pytest.approx(c1), pytest.approx(c2)), found
    assert delta == pytest.approx(abs(a - b) / ((a + b) / 2) * 100, abs=0.01) and delta > 1.0, found


# --- 1, 2. W and L of one device, on a leaf -------------------------------------------------------------------------
# (patch, base, cell, key, circuit 1, circuit 2); circuit 1 None: within tolerance, "match" and no property error.
# The layout side of triode_res moves M6 (XM6, 4 fingers of w=7.5) onto a copy of its generated device cell (XM5
# shares the cell); in_pair moves M1 (XMA1 + XMA2, 2 x 8 fingers of w=7, merged by netgen) onto a copy.
LEAF_SIZES = [
    # "sky130_fd_pr__pfet_01v8_NBQLGG_DMG:M6/sky130_fd_pr__pfet_01v8:0 vs. sky130_fd_pr__pfet_01v8:M5:"
    # " w circuit1: 30.36   circuit2: 30   (delta=1.19%, cutoff=1%)"; the symmetric pair M5/M6 was resolved the
    # other way round, so netgen also ends "Top level cell failed pin matching." (pins "altered to match")
    ("triode_res_layout_w_plus_1p2", "triode_res_layout", "triode_res", "w", 30.36, 30),
    ("triode_res_layout_w_minus_0p8", "triode_res_layout", "triode_res", "w", None, None),
    # " l circuit1: 0.1518   circuit2: 0.15   (delta=1.19%, cutoff=1%)" (M6 against M5; pins "altered to match")
    ("triode_res_layout_l_plus_1p2", "triode_res_layout", "triode_res", "l", 0.1518, 0.15),
    ("triode_res_layout_l_minus_0p8", "triode_res_layout", "triode_res", "l", None, None),
    # "sky130_fd_pr__pfet_01v8_NBQLGG:M5/sky130_fd_pr__pfet_01v8:0 vs. sky130_fd_pr__pfet_01v8:M6:"
    # " w circuit1: 30   circuit2: 30.36   (delta=1.19%, cutoff=1%)" (again "Top level cell failed pin matching.")
    ("triode_res_xschem_w_plus_1p2", "triode_res_xschem", "triode_res", "w", 30, 30.36),
    ("triode_res_xschem_w_minus_0p8", "triode_res_xschem", "triode_res", "w", None, None),
    # " l circuit1: 0.15   circuit2: 0.1518   (delta=1.19%, cutoff=1%)"
    ("triode_res_xschem_l_plus_1p2", "triode_res_xschem", "triode_res", "l", 0.15, 0.1518),
    ("triode_res_xschem_l_minus_0p8", "triode_res_xschem", "triode_res", "l", None, None),
    # "sky130_fd_pr__nfet_01v8_lvt_RN5EMY_DMG:MA1/sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:M1:"
    # " w circuit1: 113.344   circuit2: 112   (delta=1.19%, cutoff=1%)", "Netlists match uniquely with property errors."
    ("in_pair_layout_w_plus_1p2", "in_pair_layout", "in_pair", "w", 113.344, 112),
    ("in_pair_layout_w_minus_0p8", "in_pair_layout", "in_pair", "w", None, None),
    # " l circuit1: 0.1518   circuit2: 0.15   (delta=1.19%, cutoff=1%)"
    ("in_pair_layout_l_plus_1p2", "in_pair_layout", "in_pair", "l", 0.1518, 0.15),
    ("in_pair_layout_l_minus_0p8", "in_pair_layout", "in_pair", "l", None, None),
]


@pytest.mark.parametrize("patch,base,cell,key,c1,c2", LEAF_SIZES, ids=[c[0] for c in LEAF_SIZES])
def test_leaf_size_beyond_tolerance_fails_within_matches(leaf, tmp_path, patch, base, cell, key, c1, c2):
    net = damaged(patch, leaf[base], tmp_path)
    out = tmp_path / "lvs"
    if base.endswith("_layout"):
        v = lvs.compare_cell(cell, net, out)
    else:                               # the reference damaged, the undamaged layout held to it
        v = lvs.compare(leaf[f"{cell}_layout"], cell, net, cell, out)
    text = report(out)
    held(text, key, c1, c2)
    if c1 is None:
        assert v == lvs.MATCH, v
        assert netgen_final(text) == UNIQUE
    else:
        assert v == "property errors", v


# --- 1, 2. W and L of one device, on the lane -------------------------------------------------------------------
# M1 of .subckt in_pair (every stage): in the layout netlist XMA1 + XMA2 onto a copy of the generated cell, in
# either view of the top XM1's W or L. The top cell's compare ends "Circuits match uniquely." every time.
LANE_SIZES = [
    # in_pair: "sky130_fd_pr__nfet_01v8_lvt_RN5EMY_DMG:MA1/sky130_fd_pr__nfet_01v8_lvt:0 vs.
    # sky130_fd_pr__nfet_01v8_lvt:M1:" " w circuit1: 113.344   circuit2: 112   (delta=1.19%, cutoff=1%)"
    ("lane_layout_w_plus_1p2", "lane_layout", "w", 113.344, 112),
    ("lane_layout_w_minus_0p8", "lane_layout", "w", None, None),
    # " l circuit1: 0.1518   circuit2: 0.15   (delta=1.19%, cutoff=1%)"
    ("lane_layout_l_plus_1p2", "lane_layout", "l", 0.1518, 0.15),
    ("lane_layout_l_minus_0p8", "lane_layout", "l", None, None),
    # "sky130_fd_pr__nfet_01v8_lvt_RN5EMY:MA1/sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:M1:"
    # " w circuit1: 112   circuit2: 113.344   (delta=1.19%, cutoff=1%)"
    ("lane_top_layout_w_plus_1p2", "lane_top_layout", "w", 112, 113.344),
    ("lane_top_layout_w_minus_0p8", "lane_top_layout", "w", None, None),
    # " l circuit1: 0.15   circuit2: 0.1518   (delta=1.19%, cutoff=1%)"
    ("lane_top_layout_l_plus_1p2", "lane_top_layout", "l", 0.15, 0.1518),
    ("lane_top_layout_l_minus_0p8", "lane_top_layout", "l", None, None),
    # "sky130_fd_pr__nfet_01v8_lvt:M1 vs. sky130_fd_pr__nfet_01v8_lvt:M1:"
    # " W circuit1: 113.344   circuit2: 112   (delta=1.19%, cutoff=1%)"
    ("lane_top_schematic_w_plus_1p2", "lane_top_schematic", "w", 113.344, 112),
    ("lane_top_schematic_w_minus_0p8", "lane_top_schematic", "w", None, None),
    # " L circuit1: 0.1518   circuit2: 0.15   (delta=1.19%, cutoff=1%)"
    ("lane_top_schematic_l_plus_1p2", "lane_top_schematic", "l", 0.1518, 0.15),
    ("lane_top_schematic_l_minus_0p8", "lane_top_schematic", "l", None, None),
]


def compare_lane(lane: dict, base: str, net: Path, out: Path) -> str:
    """The compare a damaged lane netlist belongs to: Magic's lane against the top's layout view (either damaged),
    or the top's schematic view against xschem's lane."""
    if base == "lane_layout":
        return lvs.compare_layout_to_top(net, lane["lane_top_layout"], out)
    if base == "lane_top_layout":
        return lvs.compare_layout_to_top(lane["lane_layout"], net, out)
    assert base == "lane_top_schematic", base
    return lvs.compare_top_to_schematic(net, out)


@pytest.mark.parametrize("patch,base,key,c1,c2", LANE_SIZES, ids=[c[0] for c in LANE_SIZES])
def test_lane_size_beyond_tolerance_fails_within_matches(lane, tmp_path, patch, base, key, c1, c2):
    net = damaged(patch, lane[base], tmp_path)
    out = tmp_path / "lvs"
    v = compare_lane(lane, base, net, out)
    text = report(out)
    held(text, key, c1, c2)
    assert netgen_final(text) == UNIQUE          # the top alone says nothing of it
    assert v == (lvs.MATCH if c1 is None else "property errors (subcell in_pair)"), v


# --- 3. two ports exchanged on a .subckt line only ----------------------------------------------------------------
PINS = [
    # netgen: "Cell pin lists are equivalent." ... "Final result: Circuits match uniquely."
    ("triode_res_layout_pins_swapped", "triode_res_layout", "triode_res",
     "pin order: position 5 of triode_res is sn, the reference has sp"),
    ("triode_res_xschem_pins_swapped", "triode_res_xschem", "triode_res",
     "pin order: position 5 of triode_res is sp, the reference has sn"),
    # netgen (lane): "Final result: Circuits match uniquely." for each of the three
    ("lane_layout_pins_swapped", "lane_layout", "lane",
     "pin order: position 16 of lane is outn, the reference has outp"),
    ("lane_top_layout_pins_swapped", "lane_top_layout", "lane",
     "pin order: position 16 of lane is outp, the reference has outn"),
    ("lane_top_schematic_pins_swapped", "lane_top_schematic", "lane",
     "pin order: position 16 of lane is outn, the reference has outp"),
]


@pytest.mark.parametrize("patch,base,cell,want", PINS, ids=[c[0] for c in PINS])
def test_ports_swapped_on_the_subckt_line_fail_the_pin_order(request, tmp_path, patch, base, cell, want):
    nets = request.getfixturevalue("lane" if cell == "lane" else "leaf")
    net = damaged(patch, nets[base], tmp_path)
    out = tmp_path / "lvs"
    if base == "triode_res_layout":
        v = lvs.compare_cell(cell, net, out)
    elif base == "triode_res_xschem":
        v = lvs.compare(nets["triode_res_layout"], cell, net, cell, out)
    else:
        v = compare_lane(nets, base, net, out)
    text = report(out)
    assert netgen_final(text) == UNIQUE and property_errors(text) == []    # netgen alone passes it
    assert v.startswith("pin order") and v == want, v


# --- 4. a subcell's property error under a top that netgen passes ---------------------------------------------------

def test_subcell_property_error_under_a_matching_top_fails(lane, tmp_path):
    # tail_src, in the lane's layout netlist: every finger of M7 (110 x w=14) at w=14.7. netgen:
    # "sky130_fd_pr__nfet_01v8_lvt_DXHL4H:M7/sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:M7:"
    # " w circuit1: 1617   circuit2: 1540   (delta=4.88%, cutoff=1%)", "Netlists match uniquely with property
    # errors." in tail_src's part, then at the top "Final result: Circuits match uniquely."
    net = damaged("lane_layout_tail_src_w_plus_5", lane["lane_layout"], tmp_path)
    out = tmp_path / "lvs"
    v = lvs.compare_layout_to_top(net, lane["lane_top_layout"], out)
    text = report(out)
    assert netgen_final(text) == UNIQUE
    assert "Property errors were found." not in text[text.rfind("Final result:"):]
    part = next(p for p in text.split("Subcircuit summary:")[1:-1] if re.search(r"Circuit 1:\s*tail_src\b", p))
    assert "Netlists match uniquely with property errors." in part
    assert property_errors(text) == [("w", pytest.approx(1617), pytest.approx(1540), pytest.approx(4.88, abs=0.01))]
    assert v == "property errors (subcell tail_src)", v


# --- 5. a black box: a .subckt block removed ---------------------------------------------------------------------
BOXES = [
    # triode_res's generated device cell, layout side. netgen's log: "Call to undefined subcircuit
    # sky130_fd_pr__pfet_01v8_NBQLGG" / "Creating placeholder cell definition."; its report:
    # "sky130_fd_pr__pfet_01v8_NBQLGG (2) |(no matching element)", "Netlists do not match.",
    # "Final result: Top level cell failed pin matching."
    (("triode_res_layout_device_cell_removed",), "black box: sky130_fd_pr__pfet_01v8_NBQLGG (called, defined nowhere)"),
    # "Circuit 1 cell in_pair is a black box; will not flatten Circuit 2",
    # "Final result: Top level cell failed pin matching."
    (("lane_layout_in_pair_removed",), "black box: in_pair (called, defined nowhere)"),
    # "Circuit 2 cell in_pair is a black box; will not flatten Circuit 1", "Final result: Netlists do not match."
    (("lane_top_layout_in_pair_removed",), "black box: in_pair (called, defined nowhere)"),
    # both sides: "Circuit 1 cell in_pair and Circuit 2 cell in_pair are black boxes.",
    # "Final result: Circuits match uniquely."
    (("lane_layout_in_pair_removed", "lane_top_layout_in_pair_removed"),
     "black box: in_pair (called, defined nowhere)"),
    # the top's schematic view against xschem's lane: "Circuit 1 cell in_pair is a black box; will not flatten
    # Circuit 2", "Final result: Netlists do not match."
    (("lane_top_schematic_in_pair_removed",), "black box: in_pair (called, defined nowhere)"),
]


@pytest.mark.parametrize("patches,want", BOXES, ids=["+".join(c[0]) for c in BOXES])
def test_a_cell_defined_nowhere_is_a_black_box(request, tmp_path, patches, want):
    out = tmp_path / "lvs"
    if patches[0].startswith("triode_res"):
        leaf = request.getfixturevalue("leaf")
        v = lvs.compare_cell("triode_res", damaged(patches[0], leaf["triode_res_layout"], tmp_path), out)
        text = report(out)
    else:
        lane = request.getfixturevalue("lane")
        nets = dict(lane)
        for p in patches:
            base = next(b for b in ("lane_top_schematic", "lane_top_layout", "lane_layout") if p.startswith(b))
            nets[base] = damaged(p, lane[base], tmp_path)
        if patches[0].startswith("lane_top_schematic"):
            v = lvs.compare_top_to_schematic(nets["lane_top_schematic"], out)
        else:
            v = lvs.compare_layout_to_top(nets["lane_layout"], nets["lane_top_layout"], out)
        text = report(out)
        if len(patches) == 2:               # removed from both sides: netgen alone calls it a match
            assert netgen_final(text) == UNIQUE
            assert "Circuit 1 cell in_pair and Circuit 2 cell in_pair are black boxes." in text
    assert v.startswith("black box") and v == want, v
