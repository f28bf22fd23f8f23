"""The headroom gate's bench (benches/headroom.py): every current source of the lane above its VDSAT by the supply
row's guard at each sign-off corner, the device list read from spec/spec.yaml whole, and a deck output that lacks a
point or a device's figure is an error, never a pass."""
import re
from pathlib import Path

import pytest

from dial_peak import config, gates, ngspice
from dial_peak.benches import headroom
from dial_peak.config import DialPeakError
from open_rows import hold


@pytest.fixture(scope="module")
def measured(signoff):
    return headroom.run(signoff)


def test_every_current_source_of_the_lane_has_its_headroom(measured, signoff):
    """Each corner: one check over every source of the gate's list that conducts (the stage tails, the pre-driver's,
    the keep-alive sinks, the three DACs' sinks, the bias cell's mirror and cascode), held by the gate."""
    got, checks = measured
    assert {c.corner for c in checks} == {c.name for c in signoff} and {c.row for c in checks} == {"headroom"}
    want = gates.gate_spec("headroom")["devices"]
    stages = config.design()["stages"]
    for corner, sources in got.items():
        cells = {s.cell for s in sources}
        assert cells == set(want), (corner, cells)
        tails = [s for s in sources if s.cell == "tail_src"]
        assert len(tails) == stages, (corner, [s.path for s in tails])
        # the offset trim's units at the trim's points only, every other source at the input's
        assert all(s.point.startswith("trim") == (s.cell == headroom.TRIM_CELL) for s in sources)
    hold(checks)


def test_the_check_names_the_least_source(measured):
    got, checks = measured
    for c in checks:
        least = min(got[c.corner], key=lambda s: s.margin)
        assert f"{least.cell} {least.device}, {least.point}" in c.measured, (c.measured, least)


def test_a_device_the_gate_names_but_the_cell_lacks_is_an_error(tmp_path):
    lane = ngspice_lane()
    with pytest.raises(DialPeakError, match="tail_src has no device M99"):
        headroom.lane_devices(lane, {"tail_src": ["M99"]})
    bad = tmp_path / "nolane.spice"
    bad.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(DialPeakError, match="no .subckt lane"):
        headroom.lane_devices(bad, {"tail_src": ["M7"]})


def ngspice_lane() -> Path:
    from dial_peak.benches.lane import common_params
    return common_params()["LANE"]


def _cut(result, drop):
    """A stored run's output with lines taken out (a deck that stopped early, or printed less)."""
    return ngspice.Result(result.job, "\n".join(ln for ln in result.stdout.splitlines() if not drop(ln)),
                          result.seconds, result.dir, result.reused)


def test_a_missing_point_or_figure_is_an_error_never_a_pass(signoff):
    tt = [c for c in signoff if c.name == "tt"]
    r = ngspice.run_all([headroom.job(tt[0])])[0]
    assert headroom.measure(r)
    with pytest.raises(DialPeakError, match="no operating point one"):
        headroom.measure(_cut(r, lambda ln: ln.strip() == "point one"))
    with pytest.raises(DialPeakError, match=r"printed no @m\.xl\.x1\.xtail"):
        headroom.measure(_cut(r, lambda ln: re.match(r"@m\.xl\.x1\.xtail\.xm7\S*\[vdsat\]", ln)))
