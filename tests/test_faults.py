"""The requirement's schematic-level planted faults: deliberate test bugs, patches in tests/cases/faults/ (each opens with
what it breaks and why) applied to a temporary copy of cells/ by tests/planted.py, and
caught by the gates. The layout faults (a spacing cut, a short, a device at the wrong size) are in test_cells.py."""
from pathlib import Path

import numpy as np
import planted as bugs
import pytest
from dial_peak import config, ngspice, trim
from dial_peak.benches import modulation

FAULT_CORNER = "tt"
# The codes that decide the triode fault. Its whole 16-code sweep at tt, 8 mA (2026-12-17, trim.sweep over codes 0-15
# on the planted lane, modulation code 15, offset code 0; tests/cases/trim_search/sweeps.yaml): Dj 0.95 / 0.99 / 0.92
# / 0.93 / 0.96 / 0.96 / 0.91 / 1.00 UI at codes 0-7 (no eye), then falling with every code: 0.68 / 0.55 / 0.45 /
# 0.39 / 0.35 / 0.31 / 0.27 / 0.24 UI at codes 8-15, against the row's 0.15 UI; only codes 13-15 open the eye enough
# to pass its row. The codes nearest to passing the Dj row are the top ones, so the short form runs 13, 14 and 15
# (and 7, the nominal lane's trim pick at tt) and holds the falling trend that makes 15 the nearest: a design change
# that moved the least Dj away from the top code fails that assertion, and the whole sweep is measured again.
# Measured again with the 3 ps transient step (2026-12-18, triode-fifth-3ps in sweeps.yaml): 0.68 / 0.56 / 0.45 /
# 0.39 / 0.35 / 0.31 / 0.27 / 0.24 UI at codes 8-15.
FAULT_CODES = [7, 13, 14, 15]


def test_fault_patch_resizes_only_the_named_devices(tmp_path):
    """out_tail_half on a copy of cells/: the five unit sinks (base and bits) and the quarter unit of mod_dac halve;
    the switches and dummies keep their width, and no other file changes."""
    cells = bugs.copy_cells(tmp_path)
    bugs.apply(bugs.CASES / "faults" / "out_tail_half.patch", cells)
    sch = (config.CELLS_DIR / "mod_dac" / "mod_dac.sch").read_text()
    out = (cells / "mod_dac" / "mod_dac.sch").read_text()
    assert out.count("W=21.6\n") == 5 and out.count("W=5.4\n") == 1
    assert out.count("W=43.2\n") == sch.count("W=43.2\n") - 5 and out.count("W=10.8\n") == sch.count("W=10.8\n") - 1
    changed = [p.relative_to(cells) for p in cells.rglob("*") if p.is_file()
               and p.read_bytes() != (config.CELLS_DIR / p.relative_to(cells)).read_bytes()]
    assert changed == [Path("mod_dac/mod_dac.sch")], changed


def test_every_planted_fault_is_a_patch_that_says_it_is_a_test_bug():
    """The schematic and layout faults are patches under tests/cases/, each opening with 'Deliberate test bug'."""
    patches = sorted((bugs.CASES / "faults").glob("*.patch")) + sorted((bugs.CASES / "layout_faults").glob("*.patch"))
    assert {p.stem for p in patches} == {"triode_fifth", "stage_tail_half", "out_tail_half", "triode_res_w_fifth_drawn",
                                         "out_stage_met1_sliver", "out_stage_drain_short", "keepalive_lone_met1",
                                         "vctrl_to_vdd",
                                         "strap_open", "out_stage_gap", "swapped_nets", "ring_moved", "gate_one_end"}
    assert [p.name for p in patches if not p.read_text().startswith("Deliberate test bug")] == []
    # and each names, ahead of its diff, the check that must catch it
    heads = {p.name: p.read_text().split("\n--- ", 1)[0] for p in patches}
    assert [n for n, h in heads.items() if "\nIt must be caught by " not in h] == []


def test_a_fault_patch_that_no_longer_applies_fails(tmp_path):
    """triode_res's M5 already at another width in the copy: the patch must fail, never plant nothing; and a fault
    with no patch is an error too."""
    cells = bugs.copy_cells(tmp_path)
    sch = cells / "triode_res" / "triode_res.sch"
    text = sch.read_text()
    assert "{name=M5\nW=20\n" in text
    sch.write_text(text.replace("{name=M5\nW=20\n", "{name=M5\nW=21\n"))
    with pytest.raises(bugs.NotApplied, match="does not apply"):
        bugs.apply(bugs.CASES / "faults" / "triode_fifth.patch", cells)
    with pytest.raises(bugs.NotApplied, match="no patch"):
        bugs.planted_lane("nofault", tmp_path / "none")


TAIL_FAULTS = ["stage_tail_half", "out_tail_half"]


@pytest.fixture(scope="module")
def planted(signoff, tmp_path_factory):
    """Every planted fault's runs and the nominal lane's modulation sweep, asked for at once (ngspice.batch): the
    triode fault's eye sweep at tt over FAULT_CODES, each halved tail's modulation sweep at every corner. Each fault
    is netlisted from a copy of cells/ in a folder of its own. Read one by name; a failing one fails its own test."""
    scratch = {f: tmp_path_factory.mktemp(f) for f in ["triode_fifth", *TAIL_FAULTS]}

    def triode():
        lane = bugs.planted_lane("triode_fifth", scratch["triode_fifth"])
        pts = trim.sweep(config.corners(FAULT_CORNER), config.design()["mod_codes"]["imod_8ma"], FAULT_CODES,
                         lane=lane, tag="-fault-triode-fifth")[FAULT_CORNER]
        return lane, pts

    def tail(fault):
        lane = bugs.planted_lane(fault, scratch[fault])
        return modulation.run(signoff, lane=lane, tag=f"-fault-{fault}")

    return ngspice.batch({"triode_fifth": triode, "nominal": lambda: modulation.run(signoff),
                          **{f: (lambda f=f: tail(f)) for f in TAIL_FAULTS}})


def test_triode_pfet_at_one_fifth_width_no_code_meets_dj(planted):
    """R = 1/gds five times larger: no code meets the Dj row. Held on the deciding codes (FAULT_CODES)."""
    lane, pts = planted["triode_fifth"]
    assert " W=4 " in lane.read_text().split(".subckt triode_res", 1)[1].split(".ends")[0]
    dj = {p.pcode: p.dj for p in pts}
    # every code's transient ran and was measured: a run that crashed or left no eye is no caught fault
    assert all(np.isfinite(p.dj) and np.isfinite(p.height_pct) for p in pts), [(p.pcode, p.dj, p.height_pct) for p in pts]
    dj_checks = [p.checks(f"triode at W/5, peaking code {p.pcode}")[1] for p in pts]
    assert sorted(dj) == FAULT_CODES and len(dj_checks) == len(FAULT_CODES)
    assert not any(c.ok for c in dj_checks), dj
    assert dj[13] > dj[14] > dj[15], f"the least Dj is no longer at the top code: {dj}"


@pytest.fixture(scope="module")
def nominal_top(planted):
    """Imod at code 15 of the lane as drawn, by corner (the modulation row's own sweep, reused by test_lane)."""
    meas, _ = planted["nominal"]
    return {m["corner"]: m["imod"][15] for m in meas}


# How far below the nominal lane's top code each fault must take it. stage_tail_half: 0.7 until issue 14, when the
# chain of 1.1 per stage left the output pair unswitched at half current (tt: 4.78 of 7.50 mA). Issue 14's chain
# (1.2 per stage, pre-driver +/-0.57 V static at ss/85 C, docs/gain-budget.md) nearly switches it still: 7.69 / 7.81 / 7.11 mA against 8.22 / 8.37 /
# 8.22 mA at tt / ss85 / ff-40 (2026-12-17), 0.87-0.94 of nominal and below the row's 8 mA at every corner; held
# at 0.95 (one change, x1.36, for that reason). The row's own verdict is asserted unchanged.
AT_MOST = {"stage_tail_half": 0.95, "out_tail_half": 0.55}


@pytest.mark.parametrize("fault", TAIL_FAULTS)
def test_tail_halved_fails_the_modulation_row(fault, planted, signoff, nominal_top):
    """Either tail at half width (its patch says why): the top code falls short of 8 mA at every corner,
    below the nominal lane's (AT_MOST), while the DAC stays monotonic: the fault is in the current, not in the
    order."""
    at_most = AT_MOST[fault]
    meas, checks = planted[fault]
    assert {m["corner"] for m in meas} == {c.name for c in signoff}
    for m in meas:
        top = next(c for c in checks if c.corner == m["corner"] and c.cond == "code 15")
        assert not top.ok, top.measured
        assert m["imod"][15] < at_most * nominal_top[m["corner"]], (m["corner"], m["imod"][15])
        assert np.all(np.diff(m["imod"]) > 0)
