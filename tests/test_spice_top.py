"""The generated SPICE top level (compile/spice_top.py) and its LVS (verify_lvs.py): every instance and pin of the
structure is in the top; the top matches the independent xschem lane; a copy with two nets swapped on one
instance does not; the layout view carries the strapped n-well ring, and the verdict reads the subcells too."""
import re
import shutil

import pytest

from dial_peak.verify import lvs as verify_lvs
from dial_peak.compile import spice_top, structure
import planted
from spice_text import subckt_heads
from dial_peak.config import DialPeakError


def _x_lines(text: str) -> dict[str, list[str]]:
    return {f[0]: f[1:] for f in (ln.split() for ln in text.splitlines()) if f and f[0][0] in "xX"}


@pytest.fixture(scope="module")
def top(lane, tmp_path_factory):
    return spice_top.write_top(lane, tmp_path_factory.mktemp("top"))


def test_top_has_every_instance_and_pin(lane, top):
    text = top.read_text()
    assert not re.search(r"^\s*\.(include|lib)\b", text, flags=re.M | re.I)     # nothing machine-specific
    subs = subckt_heads(text)
    assert list(subs) == ["lane"] and tuple(subs["lane"]) == lane.pins
    xs = _x_lines(text)
    assert list(xs) == [i.name for i in lane.instances]
    for inst in lane.instances:
        pins = spice_top.leaf_netlist(inst.cell).pins
        assert xs[inst.name] == [inst.nets[p] for p in pins] + [inst.cell], inst.name
        # every structure pin is on the line, except the leaf's non-port labels (the n-well ring)
        assert set(inst.nets) - set(pins) <= {"vdd_ring"}
    assert {i.cell for i in lane.instances if "vdd_ring" in i.nets} == {"in_pair", "out_stage"}
    # the gain stages are flat: their internal nets are prefixed with the stage's name
    for k in range(1, lane.stages + 1):
        assert xs[f"x{k}_xpair"][4] == xs[f"x{k}_xtail"][0] == f"x{k}_tail"


def test_reference_netlists_are_self_contained(lane, top):
    refs = spice_top.ref_paths(top)
    assert spice_top.view_of(refs["schematic"]) == "schematic" and spice_top.view_of(refs["layout"]) == "layout"
    cells_used = {i.cell for i in lane.instances}
    for view, path in refs.items():
        text = path.read_text()
        assert not re.search(r"^\s*\.(include|lib)\b", text, flags=re.M | re.I)
        subs = subckt_heads(text)
        assert set(subs) == cells_used | {"lane"}, view
        xs = _x_lines(text.split(".subckt lane", 1)[1])
        for inst in lane.instances:            # each X line has as many nets as its cell has pins in this file
            assert len(xs[inst.name]) - 1 == len(subs[inst.cell]), (view, inst.name)
    sch, lay = subckt_heads(refs["schematic"].read_text()), subckt_heads(refs["layout"].read_text())
    assert lay["in_pair"] == sch["in_pair"] + ["vdd_ring"] and lay["out_stage"] == sch["out_stage"] + ["vdd_ring"]
    assert all(lay[c] == sch[c] for c in cells_used - {"in_pair", "out_stage"})
    xs = _x_lines(refs["layout"].read_text().split(".subckt lane", 1)[1])
    assert xs[f"x{lane.stages}_xpair"][-2] == xs["xout"][-2] == "vdd"


def test_top_matches_xschem_lane(top, tmp_path):
    ref = spice_top.ref_paths(top)["schematic"]
    assert verify_lvs.compare_top_to_schematic(ref, tmp_path / "lvs") == "match"
    report = (tmp_path / "lvs" / "lvs.out").read_text()
    assert "Flattening unmatched subcell gain_stage" in report
    top_part = report[report.rfind("Subcircuit summary:"):]
    pins = re.findall(r"^(\w+)\s+\|(\w+)\s*$", top_part.split("Subcircuit pins:", 1)[1], flags=re.M)
    assert sorted(a for a, b in pins if a == b) == sorted(structure.lane().pins)


def _patched(ref, patch: str, tmp_path):
    """A copy of the generated top with tests/cases/layout_faults/<patch>.patch (a deliberate test bug) applied."""
    work = tmp_path / patch
    work.mkdir()
    shutil.copy(ref, work / ref.name)
    planted.apply(planted.CASES / "layout_faults" / f"{patch}.patch", work)
    return work / ref.name


def test_swapped_nets_do_not_match(top, tmp_path):
    ref = spice_top.ref_paths(top)["schematic"]
    bad = _patched(ref, "swapped_nets", tmp_path)
    diff = [(a, b) for a, b in zip(ref.read_text().splitlines(), bad.read_text().splitlines()) if a != b]
    assert diff == [("x2_xpair a1p a1n a2p a2n x2_tail in_pair", "x2_xpair a1p a1n a2n a2p x2_tail in_pair")]
    assert verify_lvs.compare_top_to_schematic(bad, tmp_path / "lvs") == "netlists do not match"


def test_layout_view_holds_the_ring_strap(top, tmp_path):
    """Without Magic: the layout view stands in for an extraction whose rings are all strapped (match); one ring
    moved to another net fails at the top; the schematic view is refused as a layout reference. The layout view
    against the schematic view shows what the top-only verdict would miss: in_pair's and out_stage's ring pin
    (no device) unmatched in the subcells, while the top still ends 'Circuits match uniquely'."""
    refs = spice_top.ref_paths(top)
    assert verify_lvs.compare_layout_to_top(refs["layout"], refs["layout"], tmp_path / "ok") == "match"
    moved = _patched(refs["layout"], "ring_moved", tmp_path)
    assert verify_lvs.compare_layout_to_top(moved, refs["layout"], tmp_path / "moved") == "netlists do not match"
    with pytest.raises(DialPeakError, match="layout-view"):
        verify_lvs.compare_layout_to_top(refs["layout"], refs["schematic"], tmp_path / "refused")
    text, problem = verify_lvs.run_netgen(refs["layout"], "lane", refs["schematic"], "lane", tmp_path / "views")
    assert not problem and verify_lvs.top_verdict(text) == "match"
    assert {c for c, _ in verify_lvs.subcell_problems(text)} == {"in_pair", "out_stage"}
    assert verify_lvs.verdict(text).startswith("pins do not match (subcell ")


def test_write_top_refuses_a_bad_structure(lane, tmp_path):
    def with_nets(name, nets):
        return structure.Lane(lane.stages, lane.imod_bits, lane.pins, tuple(
            structure.Instance(i.name, i.cell, nets if i.name == name else i.nets, i.group)
            for i in lane.instances))
    pair = dict(lane.instance("x1_xpair").nets)
    del pair["tail"]
    with pytest.raises(DialPeakError, match="tail unconnected"):
        spice_top.write_top(with_nets("x1_xpair", pair), tmp_path)
    with pytest.raises(DialPeakError, match="neither ports"):
        spice_top.write_top(with_nets("xpre", {**lane.instance("xpre").nets, "vdd_ring": "vdd"}), tmp_path)
