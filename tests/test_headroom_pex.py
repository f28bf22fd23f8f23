"""The headroom gate on the extracted lane (bench headroom --pex, benches/headroom.run_pex): the built lane's R-C
netlist at each sign-off corner's paired R-C corner, the same netlist the extracted eye bench includes, one
operating-point deck a corner (its five points in one run), beside the schematic lane's, all run at once.

- Every device of the gate's list is found in the extracted netlist, where Magic names the fingers X0, X1 ...
  (pex.lane_fingers, by structure against the cells' LVS netlists); each is read at every finger and held at its
  worst finger and point. A device that is not there is one clear error.
- Held by the gate at tt, ss85 and ff-40 (a failing corner is the open list's supply-headroom-extracted).
- The figures beside the schematic lane's, to catch a gross error of the extracted deck (a wrong netlist, a device
  read at the wrong node): every source's |VDS| at its worst point within VDS_TOL of the schematic lane's (measured
  2026-12-22: the extracted tails 0-15 % below, the other sources up to 12 %), the supply power within POWER_TOL
  (measured -1.8 to -1.9 %). A factor of 2 is far outside both (test_the_comparison_catches_a_factor_of_two)."""
import re

import pytest
from open_rows import hold

from dial_peak import config, netlist, ngspice, pex
from dial_peak.benches import headroom
from dial_peak.config import DialPeakError

VDS_TOL = 0.25        # |VDS| extracted against schematic, each source at its worst point: within 25 %
POWER_TOL = 0.05      # supply power (mean of the input's two levels): within 5 %


@pytest.fixture(scope="module")
def pex_headroom(built, signoff):
    return headroom.run_pex(signoff, built.out)


def _nf_m(cell: str, dev: str) -> int:
    """The fingers a schematic device draws: nf x m of its line in the cell's LVS netlist."""
    text = netlist.netlist_cell(cell, lvs=True).read_text()
    line = re.search(rf"^X{dev}\s.*$", text, re.M | re.I).group(0)
    get = lambda k: int(float(re.search(rf"\b{k}=(\S+)", line).group(1)))
    return get("nf") * get("m")


def test_extracted_lane_holds_the_headroom_gate_at_each_corner(pex_headroom, signoff, built):
    """At each corner both levels ran and were held by the gate (bench headroom on the schematic lane, headroom-pex
    on the extracted one); the extracted level holds every device the schematic level does, each with all its
    fingers; each extracted deck included its corner's R-C netlist; the report was written. A failing corner is a
    listed miss (supply-headroom-extracted)."""
    r = pex_headroom
    names = [c.name for c in signoff]
    for bench in (headroom.BENCH_PEX, "headroom"):
        mine = [c for c in r.checks if c.bench == bench]
        assert [c.corner for c in mine] == names and {c.row for c in mine} == {"headroom"}, mine
    for c in signoff:
        sch = {(s.instance, s.device): s for s in r.sch[c.name].sources}
        ext = {(s.instance, s.device): s for s in r.pex[c.name].sources}
        assert set(ext) == set(sch) and len(ext) >= 20, (c.name, set(sch) ^ set(ext))
        for (inst, dev), s in ext.items():
            assert s.fingers == _nf_m(s.cell, dev), (c.name, inst, dev, s.fingers)
            assert ".xrc.x" in s.path, s.path
        tails = [s for k, s in ext.items() if s.cell == "tail_src"]
        assert len(tails) == config.design()["stages"] and all(s.fingers > 1 for s in tails)
        deck = (config.BUILD_DIR / "bench" / "headroom" / f"{c.name}{headroom.TAG}" / "headroom.cir").read_text()
        assert f".include {r.lanes[c.name].name}" in deck and r.lanes[c.name] == pex.lane_extracted(built.out, c)
        assert f"lane_rc_{config.rc_tag(config.rc_style(c))}" in r.lanes[c.name].name
    report = (config.BUILD_DIR / "reports" / "headroom-pex.md").read_text()
    assert all(f"| {n} |" in report for n in names) and "headroom-pex" in report
    hold(r.checks)


def _off(ext: float, sch: float, tol: float) -> bool:
    """ext is off the schematic's sch by more than tol (relative)."""
    return abs(ext - sch) > tol * abs(sch)


def test_the_comparison_catches_a_factor_of_two():
    for tol in (VDS_TOL, POWER_TOL):
        assert _off(0.5, 1.0, tol) and _off(2.0, 1.0, tol) and _off(1.0, 0.5, tol) and _off(1.0, 2.0, tol)
        assert not _off(1.0, 1.0, tol)


def test_extracted_figures_near_the_schematic_lanes(pex_headroom, signoff):
    """Each source's |VDS| at its worst point (the tails among them) within VDS_TOL of the schematic lane's, and the
    supply power within POWER_TOL, at every corner."""
    r = pex_headroom
    for c in signoff:
        sch = {(s.instance, s.device): s for s in r.sch[c.name].sources}
        far = [(s.instance, s.device, s.vds, sch[(s.instance, s.device)].vds) for s in r.pex[c.name].sources
               if _off(abs(s.vds), abs(sch[(s.instance, s.device)].vds), VDS_TOL)]
        assert not far, (c.name, far)
        tails = [s for s in r.pex[c.name].sources if s.cell == "tail_src"]
        assert tails and all(not _off(abs(s.vds), abs(sch[(s.instance, s.device)].vds), VDS_TOL) for s in tails)
        e, s = r.pex[c.name].mean_power_w, r.sch[c.name].mean_power_w
        assert 0.015 < s < 0.025 and not _off(e, s, POWER_TOL), (c.name, e, s)


def test_a_device_missing_from_the_extracted_lane_is_one_clear_error(built, tmp_path):
    """The extracted lane with the peaking DAC's MB taken out (its finger lines deleted): refused, one line naming it."""
    c = config.corners("tt")[0]
    lane = pex.lane_extracted(built.out, c)
    wanted = {"peak_dac": ["MB"]}
    (_, _, _, fingers, _), = pex.lane_fingers(lane, wanted)
    cut = tmp_path / lane.name
    cut.write_text("\n".join(ln for ln in lane.read_text().splitlines()
                             if not (ln.split() and ln.split()[0] in fingers)) + "\n")
    with pytest.raises(DialPeakError, match=r"^headroom: xpk MB \(peak_dac\) is not found in the extracted lane") as e:
        headroom.lane_devices(cut, wanted)
    assert "\n" not in str(e.value)


def _result(monkeypatch, values: dict, paths: tuple[str, ...], cell: str = "tail_src") -> ngspice.Result:
    """A deck's output as ngspice prints it: values[point][path] = (vds, vdsat, id), every point of the deck."""
    dev = headroom.Device(paths, "x1_xtail", cell, "M7", "sky130_fd_pr__nfet_01v8_lvt")
    monkeypatch.setattr(headroom, "lane_devices", lambda lane, wanted: [dev])
    out = []
    for name, _, _ in headroom.POINTS:
        out += [f"point {name}", "i(vdd) = -1.300000e-02"]
        for p in paths:
            vds, vdsat, i_d = values.get(name, {}).get(p, (0.5, 0.1, 1e-3))
            out += [f"@m.{p}[vds] = {vds:e}", f"@m.{p}[vdsat] = {vdsat:e}", f"@m.{p}[id] = {i_d:e}"]
    job = ngspice.Job("headroom", "unequal", {"LANE": "none.spice", "VDD": 1.5}, None)
    return ngspice.Result(job, "\n".join(out), 0.0)


def test_the_worst_point_and_finger_are_the_least_margin_in_either_order(monkeypatch):
    """Unequal margins over points and fingers, in both orders: the device is held at its least |VDS| - |VDSAT|
    (never the largest), and a point where its fingers together carry less than ON_A is no point of it."""
    small, large = (0.25, 0.10, 1e-3), (0.60, 0.10, 1e-3)
    for least_at, other in (("idle", "zero"), ("zero", "idle")):
        for paths in (("f.a", "f.b"), ("f.b", "f.a")):
            values = {least_at: {"f.b": small, "f.a": large}, other: {"f.a": large, "f.b": large}}
            s, = headroom.measure(_result(monkeypatch, values, paths))
            assert (s.point, s.path, s.fingers) == (least_at, "f.b", 2), (least_at, paths, s)
            assert s.margin == pytest.approx(0.15)
    # the least margin at a point where the device is off (1e-7 A a finger) is not held; the next one is
    off = {"idle": {"f.a": (0.12, 0.10, 1e-7), "f.b": (0.13, 0.10, 1e-7)}, "one": {"f.a": (0.30, 0.10, 1e-3)}}
    s, = headroom.measure(_result(monkeypatch, off, ("f.a", "f.b")))
    assert (s.point, s.margin) == ("one", pytest.approx(0.20))
    # fingers whose currents are printed with opposite signs conduct: their magnitudes count, not their sum
    mixed = {"idle": {"f.a": (0.12, 0.10, 1e-3), "f.b": (-0.50, 0.10, -1e-3)}}
    s, = headroom.measure(_result(monkeypatch, mixed, ("f.a", "f.b")))
    assert (s.point, s.path, s.margin) == ("idle", "f.a", pytest.approx(0.02))
    # pfets in magnitude: -0.25 / -0.10 is the least, not -0.60 / -0.10
    pf = {"idle": {"f.a": (-0.60, -0.10, -1e-3), "f.b": (-0.25, -0.10, -1e-3)}}
    s, = headroom.measure(_result(monkeypatch, pf, ("f.a", "f.b")))
    assert s.path == "f.b" and s.margin == pytest.approx(0.15)


def test_power_is_read_at_every_point_and_its_absence_is_an_error(monkeypatch):
    r = _result(monkeypatch, {}, ("f.a",))
    assert headroom.power(r) == {n: pytest.approx(0.013 * 1.5) for n, _, _ in headroom.POINTS}
    cut = ngspice.Result(r.job, "\n".join(ln for ln in r.stdout.splitlines() if not ln.startswith("i(vdd)")), 0.0)
    with pytest.raises(DialPeakError, match=r"printed no i\(vdd\) at point idle"):
        headroom.power(cut)


def test_headroom_pex_inputs_that_name_nothing_it_runs_are_refused(tmp_path):
    import os
    import subprocess
    import sys
    for args, msg in ((["--build", str(tmp_path)], "--build: only bench"),
                      (["--pex", "--build", str(tmp_path)], "not a finished build")):
        r = subprocess.run([sys.executable, "-m", "dial_peak.cli", "bench", "headroom", "--corners", "tt", *args],
                           capture_output=True, text=True, env=dict(os.environ))
        assert r.returncode != 0 and msg in r.stderr and "Traceback" not in r.stderr, (args, r.stderr)
        assert len(r.stderr.strip().splitlines()) == 1, r.stderr
