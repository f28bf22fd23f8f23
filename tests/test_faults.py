"""The requirement's schematic-level planted faults: deliberate test bugs, patches in tests/cases/faults/ (each opens with
what it breaks and why) applied to a temporary copy of cells/ by tests/planted.py, and
caught by the gates. The layout faults (a spacing cut, a short, a device at the wrong size) are in test_cells.py."""
from pathlib import Path

import numpy as np
import planted as bugs
import pytest
from dial_peak import config, ngspice, trim
from dial_peak.benches import budget, modulation
from open_rows import listed
from plans import PICKS

FAULT_CORNER = "tt"
FAULT_IMOD = "imod_2ma"
# The codes that decide the triode fault. On the 2-stage lane (2026-12-22, trim.sweep over codes 0-15 on the planted
# lane, offset code 0) its Dj falls with every code from code 6 to 15 and never reaches the row's 0.15 UI at 2 mA:
# tt 0.53 / 0.49 / 0.44 / 0.39 / 0.33 / 0.29 / 0.25 / 0.22 / 0.20 / 0.19 UI at codes 6-15 (ss85 least 0.195, ff-40
# least 0.155, both at code 15). At 8 mA the peaking DAC's least-peaking codes reach further: code 15 at tt gives
# 0.148 UI (under the row: the trim would find it), ss85 0.153, ff-40 0.121 UI; the fault is held where no code meets
# the row with margin, at 2 mA. The codes nearest to passing the Dj row are the top ones, so the short form runs 13,
# 14 and 15 (and 8, the nominal lane's trim pick at tt, 2 mA) and holds the falling trend that makes 15 the nearest:
# a design change that moved the least Dj away from the top code fails that assertion, and the sweep is measured
# again.
FAULT_CODES = [8, 13, 14, 15]


def test_fault_patch_resizes_only_the_named_devices(tmp_path):
    """out_tail_half on a copy of cells/: the five unit sinks (base and bits) and the quarter unit of mod_dac halve;
    the switches and dummies keep their width, and no other file changes."""
    cells = bugs.copy_cells(tmp_path)
    bugs.apply(bugs.CASES / "faults" / "out_tail_half.patch", cells)
    sch = (config.CELLS_DIR / "mod_dac" / "mod_dac.sch").read_text()
    out = (cells / "mod_dac" / "mod_dac.sch").read_text()
    assert out.count("W=22\n") == 5 and out.count("W=5.5\n") == 1
    assert out.count("W=44\n") == sch.count("W=44\n") - 5 and out.count("W=11\n") == sch.count("W=11\n") - 1
    assert out.count("W=21.6\n") == sch.count("W=21.6\n") == 5      # the switches keep theirs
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
    assert "{name=M5\nW=30\n" in text
    sch.write_text(text.replace("{name=M5\nW=30\n", "{name=M5\nW=31\n"))
    with pytest.raises(bugs.NotApplied, match="does not apply"):
        bugs.apply(bugs.CASES / "faults" / "triode_fifth.patch", cells)
    with pytest.raises(bugs.NotApplied, match="no patch"):
        bugs.planted_lane("nofault", tmp_path / "none")


TAIL_FAULTS = ["out_tail_half"]
SWITCH_CORNER = "ss85"     # where the stage tail fault leaves the output pair unswitched (below)


@pytest.fixture(scope="module")
def planted(signoff, tmp_path_factory):
    """Every planted fault's runs and the nominal lane's modulation sweep, asked for at once (ngspice.batch): the
    triode fault's eye sweep at tt over FAULT_CODES, each halved tail's modulation sweep at every corner. Each fault
    is netlisted from a copy of cells/ in a folder of its own. Read one by name; a failing one fails its own test."""
    scratch = {f: tmp_path_factory.mktemp(f) for f in ["triode_fifth", "stage_tail_half", *TAIL_FAULTS]}

    def triode():
        lane = bugs.planted_lane("triode_fifth", scratch["triode_fifth"])
        pts = trim.sweep(config.corners(FAULT_CORNER), config.design()["mod_codes"][FAULT_IMOD], FAULT_CODES,
                         lane=lane, tag="-fault-triode-fifth")[FAULT_CORNER]
        pts8 = trim.sweep(config.corners(FAULT_CORNER), config.design()["mod_codes"]["imod_8ma"], FAULT_CODES,
                          lane=lane, tag="-fault-triode-fifth")[FAULT_CORNER]
        return lane, pts, pts8

    def tail(fault):
        lane = bugs.planted_lane(fault, scratch[fault])
        return modulation.run(signoff, lane=lane, tag=f"-fault-{fault}")

    def stage_tail():
        lane = bugs.planted_lane("stage_tail_half", scratch["stage_tail_half"])
        c = config.corners(SWITCH_CORNER)
        return budget.run(c, {SWITCH_CORNER: PICKS[(SWITCH_CORNER, "8 mA")]}, lane=lane, tag="-fault-stage-tail-half")

    return ngspice.batch({"triode_fifth": triode, "nominal": lambda: modulation.run(signoff),
                          "stage_tail_half": stage_tail, "stage_tail_half_modulation": lambda: modulation.run(
                              signoff, lane=bugs.planted_lane("stage_tail_half", scratch["stage_tail_half"] / "mod"),
                              tag="-fault-stage_tail_half"),
                          **{f: (lambda f=f: tail(f)) for f in TAIL_FAULTS}})


def test_triode_pfet_at_one_fifth_width_no_code_meets_dj(planted):
    """R = 1/gds five times larger: no code meets the Dj row (at 2 mA: FAULT_IMOD). Held on the deciding codes
    (FAULT_CODES)."""
    lane, pts, _ = planted["triode_fifth"]
    assert " W=6 " in lane.read_text().split(".subckt triode_res", 1)[1].split(".ends")[0]
    dj = {p.pcode: p.dj for p in pts}
    # every code's transient ran and was measured: a run that crashed or left no eye is no caught fault
    assert all(np.isfinite(p.dj) and np.isfinite(p.height_pct) for p in pts), [(p.pcode, p.dj, p.height_pct) for p in pts]
    dj_checks = [p.checks(f"triode at W/5, peaking code {p.pcode}")[1] for p in pts]
    assert sorted(dj) == FAULT_CODES and len(dj_checks) == len(FAULT_CODES)
    assert not any(c.ok for c in dj_checks), dj
    assert dj[13] > dj[14] > dj[15], f"the least Dj is no longer at the top code: {dj}"


def test_triode_pfet_at_one_fifth_width_no_code_meets_dj_at_8_mA(planted):
    """The same fault at 8 mA, tt, the same codes (the case as it stood on the four-stage lane): on the two-stage
    lane code 15 meets the Dj row (0.148 UI, 2026-12-22), so the fault is not caught at 8 mA: a listed miss
    (spec/open.yaml fault-triode-fifth-8ma); the lane's Dj row (both Imods) still catches it at 2 mA (above)."""
    _, _, pts = planted["triode_fifth"]
    assert sorted(p.pcode for p in pts) == FAULT_CODES
    assert all(np.isfinite(p.dj) and np.isfinite(p.height_pct) for p in pts), [(p.pcode, p.dj) for p in pts]
    dj_checks = [p.checks(f"triode at W/5, 8 mA, peaking code {p.pcode}")[1] for p in pts]
    listed("fault-triode-fifth-8ma", any(c.ok for c in dj_checks),
            "a code meets the Dj row at 8 mA: " + ", ".join(f"{p.pcode}: {p.dj:.3f} UI" for p in pts))


def test_stage_tail_halved_fails_the_modulation_row(planted, signoff, nominal_top):
    """The gain stages' tails at half width against the modulation row (the case as it stood on the four-stage lane):
    the two-stage chain still switches the output pair nearly fully, so code 15 stays above 8 mA at every corner
    (8.09 / 8.07 / 8.14 mA, 2026-12-22): a listed miss (spec/open.yaml fault-stage-tail-modulation); the output
    pair's switching catches it (test_stage_tail_halved_leaves_the_output_pair_unswitched)."""
    meas, checks = planted["stage_tail_half_modulation"]
    assert {m["corner"] for m in meas} == {c.name for c in signoff}
    tops = [next(c for c in checks if c.corner == m["corner"] and c.cond == "code 15") for m in meas]
    for m in meas:
        assert np.all(np.diff(m["imod"]) > 0) and m["imod"][15] < nominal_top[m["corner"]], m["corner"]
    listed("fault-stage-tail-modulation", any(c.ok for c in tops),
            "code 15 meets the row: " + ", ".join(f"{m['corner']} {m['imod'][15] * 1e3:.2f} mA" for m in meas))


@pytest.fixture(scope="module")
def nominal_top(planted):
    """Imod at code 15 of the lane as drawn, by corner (the modulation row's own sweep, reused by test_lane)."""
    meas, _ = planted["nominal"]
    return {m["corner"]: m["imod"][15] for m in meas}


# How far below the nominal lane's top code the output stage's tail fault must take it (the modulation DAC's sinks at
# half width: about half of nominal).
AT_MOST = {"out_tail_half": 0.55}


@pytest.mark.parametrize("fault", TAIL_FAULTS)
def test_tail_halved_fails_the_modulation_row(fault, planted, signoff, nominal_top):
    """The output stage's tail at half width (its patch says why): the top code falls short of 8 mA at every corner,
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


def test_stage_tail_halved_leaves_the_output_pair_unswitched(planted):
    """The gain stages' tails at half width (stage_tail_half.patch): each stage carries half its current and swing.
    The 2-stage chain's gain still holds the top code above the modulation row (8.09 / 8.07 / 8.14 mA at tt / ss85 /
    ff-40, 2026-12-22, against 8.20 / 8.21 / 8.27 mA as drawn), so the row no longer catches it; the output pair's
    switching does: at ss/85 C, at the 8 mA pick, it leaves more than the out_switching gate allows on its off
    side at VDD and at VDD - 5 % (98.9 % against 99 %; the lane as drawn 99.4 / 99.2 %, test_lane holds it)."""
    budgets, checks = planted["stage_tail_half"]
    assert len(checks) == 2 and {c.row for c in checks} == {"out_switching"}
    assert not any(c.ok for c in checks), [(c.cond, c.measured) for c in checks]
