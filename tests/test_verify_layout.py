"""Layout sign-off of a top cell whose leaf cells live in their own folders (verify_layout.signoff,
verification/magic_check.tcl), on tests/cases/layout/pair_top.tcl: tail_src and keepalive side by side, vss rails
strapped and vtb routed in the top, pins labelled on top metal. The clean top must pass both DRC decks and give a
hierarchical netlist and an R-C netlist; planted faults (top metal against a leaf's metal, a leaf against a leaf,
a fault inside a leaf) must reach Magic's count once each and KLayout's count.

Each case draws the top in its own tmp folder (the test writes the `addpath` lines ahead of the fixture, as
dial-peak build's script carries them); the leaf cells under cells/ are only read."""
import re
import shutil

import planted
import pytest

from dial_peak.verify import layout as verify_layout
from dial_peak.verify import magic
from dial_peak.config import CELLS_DIR, ROOT

FIXTURE = ROOT / "tests" / "cases" / "layout" / "pair_top.tcl"
LEAVES = ("tail_src", "keepalive")


def _draw(out, paths, plant=""):
    """Write <out>/pair_top.tcl (addpath lines + the fixture) and run it there; returns the folders it used."""
    out.mkdir(parents=True, exist_ok=True)
    script = out / "pair_top.tcl"
    script.write_text("".join(f"addpath {p}\n" for p in paths) + FIXTURE.read_text())
    run = magic.draw(script, out, extra_env={"DP_PLANT": plant})
    assert run.ok and (out / "pair_top.mag").is_file(), run.problem() or run.output[-2000:]
    return paths


def _signoff(tmp_path, plant="", paths=None):
    paths = paths or [CELLS_DIR / c for c in LEAVES]
    out = tmp_path / "out"
    _draw(out, paths, plant)
    return verify_layout.signoff("pair_top", out, paths)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return _signoff(tmp_path_factory.mktemp("pair_top"))


def test_clean_top_passes_both_drc_decks(clean):
    assert not clean.error, clean.error
    assert clean.magic_drc == 0, clean.magic_rules
    assert clean.klayout_drc == 0, clean.klayout_rules
    assert all(c.ok for c in clean.checks())
    # tail_src at the origin (its drawn top is the device ring, 16.70 um), keepalive 6.90 um wide at x 63.48
    assert clean.bbox == pytest.approx((0.0, 0.0, 70.38, 16.70), abs=0.006)


def test_layout_netlist_keeps_both_leaf_cells_as_subcircuits(clean):
    text = clean.layout_netlist.read_text()
    for cell in LEAVES:
        assert re.search(rf"^\.subckt {cell}\b", text, re.M), cell
    top = text[text.index(".subckt pair_top"):]
    top = top[:top.index(".ends")]
    assert re.search(r"^\S+ .* tail_src$", top, re.M) and re.search(r"^\S+ .* keepalive$", top, re.M), top
    assert top.splitlines()[0].split()[2:] == ["vtb", "tail", "outp", "outn", "vss"]   # port order of the top


def test_rc_netlist_has_devices_resistors_capacitors(clean):
    n = clean.rc_counts
    assert n["devices"] == 112       # tail_src's 110 fingers + keepalive's two devices, flattened
    assert n["resistors"] > 0 and n["capacitors"] > 0, n
    assert clean.ok
    assert set(clean.seconds) == {"magic", "klayout", "rc"}


def test_every_output_stays_in_the_out_folder(clean):
    out = clean.layout_netlist.parent
    for name in ("pair_top.gds", "pair_top.lyrdb", "pair_top_rc.spice", "ext/tail_src.ext", "ext/keepalive.ext"):
        assert (out / name).is_file(), name
    for cell in LEAVES:                       # Magic wrote nothing beside the committed leaf cells
        assert not list((CELLS_DIR / cell).glob("*.ext")), cell


def test_planted_top_metal_too_close_to_leaf_metal_fails_both_decks(tmp_path):
    # A top met1 bar 0.10 um right of tail_src's vtb riser (met1, x 60.82..61.05): met1.2 wants 0.14.
    r = _signoff(tmp_path, plant="rect metal1 61.15 3.0 61.45 4.0")
    assert r.magic_drc > 0 and any("met1.2" in x for x in r.magic_rules), r.magic_rules
    assert r.klayout_drc > 0 and any("m1.2" in x for x in r.klayout_rules), r.klayout_rules
    assert not r.ok


def test_planted_leaf_too_close_to_leaf_fails_both_decks(tmp_path):
    # A second keepalive 0.10 um left of tail_src: their vss rails (met1) face each other across 0.10 um.
    r = _signoff(tmp_path, plant="box -7.0um 0 -7.0um 0; getcell keepalive child 0 0; identify xkeep2")
    assert r.magic_drc > 0 and any("met1.2" in x for x in r.magic_rules), r.magic_rules
    assert r.klayout_drc > 0 and any("m1.2" in x for x in r.klayout_rules), r.klayout_rules


def test_planted_fault_inside_a_leaf_is_counted_once(tmp_path):
    # A copy of keepalive with a lone 0.2 x 0.2 um met1 square (met1.6, minimum area 0.083 um2) far from the top's
    # paint: Magic's list in the top reports it once (the leaf's own error plane is not added again).
    leaf = tmp_path / "leaves" / "keepalive"
    shutil.copytree(CELLS_DIR / "keepalive", leaf)
    planted.apply(planted.CASES / "faults" / "keepalive_lone_met1.patch", leaf.parent)
    r = _signoff(tmp_path, paths=[CELLS_DIR / "tail_src", leaf])
    assert r.magic_drc == 1 and "met1.6" in r.magic_rules[0], r.magic_rules
    assert r.klayout_drc > 0 and any("m1.6" in x for x in r.klayout_rules), r.klayout_rules


def test_missing_top_is_an_error_not_a_count(tmp_path):
    r = verify_layout.signoff("pair_top", tmp_path, [CELLS_DIR / c for c in LEAVES])
    assert r.error and r.magic_drc == -1 and r.klayout_drc == -1 and not r.ok
    assert all(not c.ok and "did not run" in c.measured for c in r.checks())


def test_render_png(clean, tmp_path):
    png = verify_layout.render_png(clean.layout_netlist.parent / "pair_top.gds", tmp_path / "pair_top.png")
    assert png is not None and png.stat().st_size > 1000
