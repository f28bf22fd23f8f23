"""The brief's schematic-level planted faults, planted in a temporary copy of cells/ (src/dial_peak/faults.py) and
caught by the gates. The layout faults (a spacing cut, a short, a device at the wrong size) are in test_cells.py."""
import numpy as np
import pytest

from dial_peak import config, faults, trim
from dial_peak.benches import modulation

FAULT_CORNER = "tt"       # one corner, all 16 codes: enough to show that no code meets the Dj row


def test_fault_edit_resizes_only_the_named_devices():
    sch = (config.CELLS_DIR / "mod_dac" / "mod_dac.sch").read_text()
    out = faults.scale_widths(sch, faults.FAULTS["out_tail_half"][1], 0.5)
    # the five unit sinks (base and bits) and the quarter unit halve; the switches and dummies keep their width
    assert out.count("W=21.6\n") == 5 and out.count("W=5.4\n") == 1
    assert out.count("W=43.2\n") == sch.count("W=43.2\n") - 5 and out.count("W=10.8\n") == sch.count("W=10.8\n") - 1
    with pytest.raises(config.DialPeakError):
        faults.scale_widths(sch, r"NOSUCH", 0.5)


def test_triode_pfet_at_one_fifth_width_no_code_meets_dj(tmp_path):
    """R = 1/gds five times larger: every stage over-peaks. At all 16 codes the Dj row fails."""
    lane = faults.planted_lane("triode_fifth", tmp_path)
    assert " W=4 " in lane.read_text().split(".subckt triode_res", 1)[1].split(".ends")[0]
    corner = config.corners(FAULT_CORNER)
    pts = trim.sweep(corner, config.design()["mod_codes"]["imod_8ma"], range(16), lane=lane,
                     tag="-fault-triode-fifth")[FAULT_CORNER]
    dj_checks = [p.checks(f"triode at W/5, peaking code {p.pcode}")[1] for p in pts]
    assert len(dj_checks) == 16
    assert not any(c.ok for c in dj_checks), [(p.pcode, round(p.dj, 3)) for p in pts]


@pytest.fixture(scope="module")
def nominal_top(signoff):
    """Imod at code 15 of the lane as drawn, by corner."""
    meas, _ = modulation.run(signoff, codes=[15], tag="-nominal-top")
    return {m["corner"]: m["imod"][0] for m in meas}


# How far below the nominal lane's top code each fault must take it. stage_tail_half: 0.7 until issue 14, when the
# chain of 1.1 per stage left the output pair unswitched at half current (tt: 4.78 of 7.50 mA). Issue 14's chain
# (1.2 per stage, pre-driver +/-0.57 V static at ss/85 C, docs/gain-budget.md) nearly switches it still: 7.69 / 7.81 / 7.11 mA against 8.22 / 8.37 /
# 8.22 mA at tt / ss85 / ff-40 (2026-12-17), 0.87-0.94 of nominal and below the row's 8 mA at every corner; held
# at 0.95 (one change, x1.36, for that reason). The row's own verdict is asserted unchanged.
AT_MOST = {"stage_tail_half": 0.95, "out_tail_half": 0.55}


@pytest.mark.parametrize("fault", ["stage_tail_half", "out_tail_half"])
def test_tail_halved_fails_the_modulation_row(fault, tmp_path, signoff, nominal_top):
    """Either tail at half width (faults.py says why each one): the top code falls short of 8 mA at every corner,
    below the nominal lane's (AT_MOST), while the DAC stays monotonic: the fault is in the current, not in the
    order."""
    at_most = AT_MOST[fault]
    lane = faults.planted_lane(fault, tmp_path)
    meas, checks = modulation.run(signoff, lane=lane, tag=f"-fault-{fault}")
    for m in meas:
        top = next(c for c in checks if c.corner == m["corner"] and c.cond == "code 15")
        assert not top.ok, top.measured
        assert m["imod"][15] < at_most * nominal_top[m["corner"]], (m["corner"], m["imod"][15])
        assert np.all(np.diff(m["imod"]) > 0)
