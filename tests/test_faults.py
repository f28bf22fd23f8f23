"""The brief's schematic-level planted faults, planted in a temporary copy of cells/ (src/dial_peak/faults.py) and
caught by the gates. The layout faults (a spacing cut, a short, a device at the wrong size) are in test_cells.py."""
import numpy as np
import pytest

from dial_peak import config, faults, trim
from dial_peak.benches import modulation

FAULT_CORNER = "tt"       # one corner, all 16 codes: enough to show that no code meets the Dj row


def test_fault_edit_resizes_only_the_named_devices():
    sch = (config.CELLS_DIR / "mod_dac" / "mod_dac.sch").read_text()
    out = faults.scale_widths(sch, r"MC(b|\d)", 0.5)
    assert out.count("W=20\n") == 5 and out.count("W=40\n") == sch.count("W=40\n") - 5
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


def test_tail_halved_fails_the_modulation_row(tmp_path, signoff):
    """The output stage's tail (the modulation DAC's sinks) at half width: Imod halves at every code, and the
    top code falls short of 8 mA at every corner, far below the nominal lane's."""
    lane = faults.planted_lane("tail_half", tmp_path)
    meas, checks = modulation.run(signoff, lane=lane, tag="-fault-tail-half")
    nominal, _ = modulation.run(signoff, codes=[15])
    for m, n in zip(meas, nominal):
        top = next(c for c in checks if c.corner == m["corner"] and c.cond == "code 15")
        assert not top.ok, top.measured
        assert m["imod"][15] < 0.6 * n["imod"][0], (m["corner"], m["imod"][15], n["imod"][0])
        assert np.all(np.diff(m["imod"]) > 0)          # still a monotonic DAC: the fault is the current, not the order
