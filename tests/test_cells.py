"""Leaf cells drawn in Magic: DRC on both decks, exact LVS, R-C extraction; planted faults must be caught.

Faults are deliberate test bugs: patches in tests/cases/faults/ applied to copies of a cell's drawing script in a temporary folder (tests/planted.py) and redrawn there; the sources
under cells/ are never touched."""
import re
import shutil

import pytest
import planted
from open_rows import hold

from dial_peak import cells, config
from dial_peak.config import CELLS_DIR


@pytest.fixture(scope="module")
def results():
    return {r.cell: r for r in cells.check_all(cells.drawn_cells())}


def test_every_leaf_cell_is_drawn_or_reported():
    drawn = cells.drawn_cells()
    assert {"in_pair", "ai_load", "triode_res", "tail_src", "out_stage"} <= set(drawn)
    missing = set(cells.LEAF_CELLS) - set(drawn)
    for c in missing:   # an undrawn cell is a FAIL row, never silently skipped
        r = cells.check_cell(c)
        assert not r.ok and r.error == "not drawn"


@pytest.mark.parametrize("cell", cells.drawn_cells())
def test_cell_is_clean_and_matches(results, cell):
    r = results[cell]
    assert r.magic_drc == 0, r.drc_rules
    assert r.klayout_drc == 0, r.drc_rules
    assert r.lvs == "match", f"{cell}: {r.lvs} (see build/cells/{cell}/lvs/lvs.out)"
    assert r.extracted, r.error
    assert all(c.ok for c in r.checks()), [(c.figure, c.measured) for c in r.checks() if not c.ok]
    assert r.area_um2 > 10


def _planted(tmp_path, cell: str, patch: str):
    """Copy cells/common and cells/<cell> into tmp_path, apply tests/cases/faults/<patch>.patch (a deliberate test
    bug in the drawing script), redraw there and sign the copy off."""
    shutil.copytree(CELLS_DIR / "common", tmp_path / "common")
    src = tmp_path / cell
    shutil.copytree(CELLS_DIR / cell, src)
    planted.apply(planted.CASES / "faults" / f"{patch}.patch", tmp_path)
    assert (src / f"{cell}.tcl").read_text() != (CELLS_DIR / cell / f"{cell}.tcl").read_text()
    cells.draw(cell, src)
    return cells.check_cell(cell, src, tmp_path / "out")


def test_planted_triode_pfet_at_one_fifth_width_fails_lvs_on_property(tmp_path):
    r = _planted(tmp_path, "triode_res", "triode_res_w_fifth_drawn")
    assert r.magic_drc == 0 and r.klayout_drc == 0     # the drawing is still legal ...
    assert r.lvs == "property errors"                  # ... but it is not the schematic's device


def test_planted_spacing_cut_in_output_stage_fails_both_drc_decks(tmp_path):
    # A met1 sliver 0.10 um beside M1's gate riser (met1.2 wants 0.14).
    r = _planted(tmp_path, "out_stage", "out_stage_met1_sliver")
    assert r.magic_drc > 0 and any("met1.2" in x for x in r.drc_rules if x.startswith("magic"))
    assert r.klayout_drc > 0 and any("m1.2" in x for x in r.drc_rules if x.startswith("klayout"))


def test_planted_short_between_drains_fails_lvs(tmp_path):
    # A met2 bridge from outn's drain strap (M1) to outp's (M2).
    r = _planted(tmp_path, "out_stage", "out_stage_drain_short")
    assert r.magic_drc == 0
    assert r.lvs == "netlists do not match"


# --- after extraction (issue 4, item 3): the extracted cells in the benches ---------------------------------

@pytest.fixture(scope="module")
def extracted(results, signoff):
    """The three extracted benches asked for at once (ngspice.batch), after the cells' sign-off has extracted them."""
    from dial_peak import ngspice
    from dial_peak.benches import load_z, modulation, peak_dac
    return ngspice.batch({"load_z": lambda: load_z.run(signoff, pex=True),
                          "peak_dac": lambda: peak_dac.run(signoff, pex=True),
                          "modulation": lambda: modulation.run(signoff, pex=True)})


def test_extracted_load_impedance_within_limit_of_eq3(signoff, extracted):
    meas, checks = extracted["load_z"]
    assert len(checks) == len(signoff)
    assert all(m["r_series"] > 0 and m["c_par"]["cout"] > 0 for m in meas), "the extracted R and C must be read"
    hold(checks)


def test_extracted_peaking_dac_is_monotonic(signoff, extracted):
    meas, checks = extracted["peak_dac"]
    assert [m["label"] for m in meas] == [f"{c.name}-pex" for c in signoff]
    assert len(checks) == 2 * len(signoff) and {c.bench for c in checks} == {"peak-dac-pex"}
    hold(checks)


def test_extracted_modulation_dac_is_monotonic_and_in_range(signoff, extracted):
    meas, checks = extracted["modulation"]
    assert len(checks) == 4 * len(signoff) and {c.bench for c in checks} == {"modulation-pex"}
    hold(checks)


def test_extracted_out_stage_ring_is_strapped_as_in_the_lane(signoff, extracted):
    """The extracted out_stage's n-well ring (label vdd_ring, no port of the schematic) is tied to vdd as the
    compiler straps it; left floating it was held only by capacitance and every operating point of the extracted
    modulation bench logged 'singular matrix' at it (12 times at tt, b638753)."""
    extracted["modulation"]
    text = (config.BUILD_DIR / "netlist" / "pex" / "lane_bias_mirror_mod_dac_out_stage.spice").read_text()
    assert re.search(r"^\.subckt out_stage_pex inp inn outp outn s vdd_ring$", text, re.M)
    assert re.search(r"^xout bp bn outp outn s vdd out_stage_pex$", text, re.M)
    logs = [config.BUILD_DIR / "bench" / "modulation" / f"{c.name}-pex" / "ngspice.log" for c in signoff]
    assert all(p.is_file() for p in logs), logs
    assert not [p for p in logs if "singular matrix" in p.read_text()]
