"""The extracted lane's settings held (issue 35): the simplification against the unsimplified R-C netlist, the R-C
account, the capacitances' signs, and the triode pfets' orientation.

- judge (benches/simplification.py): one corner's figure just past its bound, on each side, in each unit, while the
  rest hold, is a miss; just inside it holds; a point without a reference, a figure not measured, or no point at
  all is a miss.
- The DC hold on the built lane (CI): the static Imod at modulation codes 0 and 15, at the three sign-off corners,
  of the netlist the benches simulate (spec/process.yaml extraction) within extraction.hold of the unsimplified
  one; and the same check fails on copies of spec/ with a deliberate test bug: the supplies' resistors shorted
  like the rest, and the limit raised to 1 ohm on every net (tests/cases/spec_faults/).
- extraction.rebuild leaves no capacitor of the other sign than its pair's lumped value; extraction.account
  counts what the netlist holds; the docs' account of the built lane is the function's.
- orientation.oriented finds every triode and no other device, on both levels."""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from open_rows import listed
from spice_text import forced_triodes

from dial_peak import config, netlist
from dial_peak.benches import orientation, simplification
from dial_peak.benches.simplification import Point, Setting
from dial_peak.config import DialPeakError
from dial_peak.verify import extraction

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
LIM = {"eye_pct": 1.0, "dj_ui": 0.01, "imod_pct": 1.0, "power_pct": 1.0}


def test_hold_bounds_are_the_specs():
    assert simplification.bounds() == LIM


# --- the verdict ----------------------------------------------------------------------------------------------------

def _ref():
    out = []
    for corner, i15 in (("tt", 8.0e-3), ("ss85", 8.4e-3), ("ff-40", 7.9e-3)):
        out.append(Point("unsimplified", corner, None, 1.9e-3, i15))
        out.append(Point("unsimplified", corner, 5, 1.9e-3, i15, 60.0, 0.20, 19.5e-3))
    return out


def _moved(field, corner, code, value):
    got = []
    for p in _ref():
        q = Point("x", p.corner, p.code, p.imod0_a, p.imod15_a, p.eye_pct, p.dj_ui, p.power_w)
        if (p.corner, p.code) == (corner, code):
            setattr(q, field, value(getattr(q, field)))
        got.append(q)
    return got


PAST = [("imod0_a", None, lambda v, s: v * (1 + s * 0.0101)), ("imod15_a", None, lambda v, s: v * (1 + s * 0.0101)),
        ("imod15_a", 5, lambda v, s: v * (1 + s * 0.0101)),
        ("eye_pct", 5, lambda v, s: v + s * 1.01), ("dj_ui", 5, lambda v, s: v + s * 0.0101),
        ("power_w", 5, lambda v, s: v * (1 + s * 0.0101))]


@pytest.mark.parametrize("corner", ["tt", "ss85", "ff-40"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("field,code,move", PAST, ids=[f"{f}-{c}" for f, c, _ in PAST])
def test_one_figure_just_past_its_bound_at_one_corner_is_a_miss(field, code, move, side, corner):
    miss = simplification.judge(_ref(), _moved(field, corner, code, lambda v: move(v, side)), LIM)
    assert len(miss) == 1 and miss[0].startswith(corner), miss
    inside = simplification.judge(_ref(), _moved(field, corner, code, lambda v: move(v, side * 0.98)), LIM)
    assert inside == [], inside


def test_a_point_without_reference_or_figure_and_no_point_are_misses():
    assert simplification.judge(_ref(), [], LIM) == ["no point measured"]
    lone = [Point("x", "ss", 5, 1.9e-3, 8e-3, 60.0, 0.2, 19.5e-3)]
    assert simplification.judge(_ref(), lone, LIM) == ["ss code 5: no reference point"]
    for field in ("eye_pct", "dj_ui", "power_w"):
        miss = simplification.judge(_ref(), _moved(field, "tt", 5, lambda v: float("nan")), LIM)
        assert miss == ["tt code 5: a figure of the eye run not measured"], (field, miss)
    miss = simplification.judge(_ref(), _moved("imod15_a", "ss85", None, lambda v: float("inf")), LIM)
    assert miss == ["ss85: Imod code 15 not measured"], miss


@pytest.mark.parametrize("text,want", [("0.3", [Setting(0.3)]), ("0.3/vss+vdd,1", [Setting(0.3, ("vss", "vdd")),
                                                                                     Setting(1.0)]),
                                       ("0", [Setting(0.0)])])
def test_settings_read(text, want):
    assert simplification.parse_settings(text) == want


@pytest.mark.parametrize("text", ["", "x", "-1", "0.3/", "0.3/vss+", "nan", "0.3/v$s"])
def test_bad_settings_are_refused(text):
    with pytest.raises(DialPeakError, match="--settings"):
        simplification.parse_settings(text)


def test_setting_folders_hold_no_dot():
    """A setting's slug names a folder and <folder>.spice: a '.' in it would be read as a suffix, and two settings
    (0.3 and 0.1) would write one file."""
    slugs = {Setting(r, a).slug for r in (0.0, 0.01, 0.1, 0.3, 1.0) for a in ((), ("vss", "vdd"))}
    assert len(slugs) == 10 and not any("." in s for s in slugs), slugs


# --- simplify: nets kept apart --------------------------------------------------------------------------------------

def test_simplify_keeps_every_resistor_of_a_net_kept_apart(tmp_path):
    src = CASES / "extraction" / "signs_rc.spice"
    every = extraction.simplify(src, tmp_path / "a.spice", 100.0, 0.0)
    assert every.counts["resistors"] == 0 and every.shorted == 3
    apart = extraction.simplify(src, tmp_path / "b.spice", 100.0, 0.0, apart=("x",))
    assert apart.shorted == 1 and apart.counts["resistors"] == 2
    assert re.search(r"^R0 x\.t0 x\.n1 10$", apart.path.read_text(), re.M)
    with pytest.raises(DialPeakError, match="no net nowhere to keep apart"):
        extraction.simplify(src, tmp_path / "c.spice", 1.0, 0.0, apart=("nowhere",))


# --- the capacitances' signs and the account -------------------------------------------------------------------------

def test_rebuild_spreads_each_pair_over_its_capacitors_of_the_lumped_sign(tmp_path):
    raw, lumped = CASES / "extraction" / "signs_rc.spice", CASES / "extraction" / "signs_lumped.spice"
    r = extraction.rebuild(raw, lumped, tmp_path / "out.spice")
    text = r.path.read_text()
    caps = {f[0]: (f[1], f[2], extraction._value(f[3])) for f in (ln.split() for ln in text.splitlines())
            if f and f[0][0] == "C"}
    assert caps["C0"][2] == pytest.approx(2e-15) and caps["C2"][2] == pytest.approx(1e-15)   # 3 fF over 4 : 2
    assert "C1" not in caps and "C4" not in caps                    # the other sign: left out
    assert caps["C5"][2] == pytest.approx(-0.2e-15)                 # a negative lumped value over the negative one
    assert caps["Clumped0"] == ("x", "y", pytest.approx(0.5e-15))   # the lost pair at the main nodes
    assert (r.folded, r.added, r.scaled) == (2, 1, 3)
    assert extraction.pair_capacitance(r.path) == pytest.approx(extraction.pair_capacitance(lumped))


def test_account_counts_what_the_netlist_holds():
    a = extraction.account(CASES / "extraction" / "signs_rc.spice")
    assert (a.devices, a.resistors, a.capacitors, a.negative) == (1, 3, 6, 2)
    assert (a.nodes, a.nets, a.with_r, a.with_inner) == (7, 4, 2, 1)


def test_shunts_give_each_resistor_the_rest_of_its_net_between_its_ends():
    s = extraction.shunts(CASES / "extraction" / "shunt_rc.spice", "x", 50.0)
    assert [x.name for x in s] == ["R0", "R1", "R2"]                   # largest first
    assert s[0].rest_ohm == pytest.approx(200.0) and s[0].share == pytest.approx(200 / 1200)
    assert s[1].rest_ohm == pytest.approx(1100.0) and s[1].share == pytest.approx(1100 / 1200)
    assert extraction.shunts(CASES / "extraction" / "shunt_rc.spice", "x", 150.0)[0].name == "R0"
    (alone,) = extraction.shunts(CASES / "extraction" / "shunt_rc.spice", "y", 1.0)
    assert alone.rest_ohm == float("inf") and alone.share == 1.0
    with pytest.raises(DialPeakError, match="no net w"):
        extraction.shunts(CASES / "extraction" / "shunt_rc.spice", "w", 1.0)


def test_account_of_a_garbled_netlist_is_an_error(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "extraction" / "signs_rc.spice").read_text().replace("R1 x.n1 x 5", "R1 x.n1 x five"))
    with pytest.raises(DialPeakError, match="a line the R-C reader does not know"):
        extraction.account(bad)


DOC_ROW = re.compile(r"^\| (ngspice\([a-z]*\)) \| (\d+) \| (\d+) \| (\d+) \| (\d+) \| (\d+) \| (\d+) \| (\d+) \| (\d+) \|$",
                     re.M)


def test_docs_account_of_the_built_lane_is_the_functions(built):
    """docs/extraction.md's account table (R-C corner | devices | resistors | capacitors | negative | nodes | nets |
    with R | with inner nodes) against extraction.account on each netlist the build wrote."""
    doc = (ROOT / "docs" / "extraction.md").read_text()
    rows = {m.group(1): tuple(int(x) for x in m.groups()[1:]) for m in DOC_ROW.finditer(doc)}
    assert set(rows) == set(built.rc_corners), (rows, list(built.rc_corners))
    for style, e in built.rc_corners.items():
        a = extraction.account(built.out / e["netlist"])
        assert rows[style] == (a.devices, a.resistors, a.capacitors, a.negative, a.nodes, a.nets, a.with_r,
                               a.with_inner), style
        assert a.negative == 0, style


# --- the DC hold on the built lane -----------------------------------------------------------------------------------

def _spec_copy(tmp_path, fault: str | None) -> Path:
    import planted
    spec = tmp_path / "spec"
    shutil.copytree(config.SPEC_DIR, spec)
    if fault:
        planted.apply(CASES / "spec_faults" / f"{fault}.patch", tmp_path)
    return spec


@pytest.fixture(scope="module")
def dc_hold(built, signoff, tmp_path_factory):
    """The DC hold of the spec's setting and of each planted copy, one after another (config.SPEC_DIR pointed at
    each copy in turn: nothing else runs meanwhile)."""
    out = {}
    for fault in (None, "supplies_shorted", "limit_1_ohm"):
        spec = _spec_copy(tmp_path_factory.mktemp(f"spec_{fault or 'as_is'}"), fault)
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(config, "SPEC_DIR", spec)
            config._load.cache_clear()              # the spec files are read once and kept: read the copy's
            try:
                out[fault] = simplification.run(built.out, signoff, {}, [simplification.setting_of_spec()])
            finally:
                config._load.cache_clear()
    return out


def test_dc_hold_of_the_setting_in_force(dc_hold, signoff):
    res = dc_hold[None]
    assert res.settings == ["unsimplified", simplification.setting_of_spec().name], res.settings
    assert list(res.misses.values()) == [[]], res.misses
    ref = [p for p in res.points if p.setting == "unsimplified"]
    assert sorted(p.corner for p in ref) == sorted(c.name for c in signoff) and all(p.code is None for p in ref)
    assert all(1e-3 < p.imod0_a < 3e-3 and 7e-3 < p.imod15_a < 10e-3 for p in res.points), res.points


def test_unsimplified_dc_runs_start_from_the_netlist_with_every_resistor_shorted(dc_hold, signoff):
    """Each unsimplified netlist's modulation run (the designer's copy under build/bench) ran the seed first: the
    netlist with every resistor shorted (simplification.SEED), and its own deck includes that operating point as
    .nodeset lines of the lane's nodes; the simplified setting's runs are not seeded."""
    from dial_peak import ngspice
    for c in signoff:
        ref = config.BUILD_DIR / "bench" / "modulation" / f"{c.name}-sim-{simplification.REFERENCE.slug}"
        first = (ref / ngspice.SETTLE_DECK).read_text()
        assert f"_{simplification.SEED.slug}.spice" in first and f"_{simplification.REFERENCE.slug}.spice" not in first
        cards = [l for l in (ref / ngspice.STATE_IC).read_text().splitlines() if not l.startswith("*")]
        assert len(cards) > 20 and all(re.fullmatch(r"\.nodeset v\(xl\.\S+\)=\S+", l) for l in cards), cards[:3]
        assert f".include {ngspice.STATE_IC}" in (ref / "modulation.cir").read_text()
        spec = config.BUILD_DIR / "bench" / "modulation" / f"{c.name}-sim-{simplification.setting_of_spec().slug}"
        assert not (spec / ngspice.SETTLE_DECK).exists() and "state" not in (spec / "modulation.cir").read_text()


@pytest.mark.parametrize("fault", ["supplies_shorted", "limit_1_ohm"])
def test_dc_hold_fails_on_a_planted_setting(dc_hold, fault):
    (name,) = [s for s in dc_hold[fault].settings if s != "unsimplified"]
    assert name != simplification.setting_of_spec().name, "the planted copy's setting was not the one simulated"
    (miss,) = dc_hold[fault].misses.values()
    assert miss and all("Imod code" in m for m in miss), miss
    assert {m.split(":")[0] for m in miss} == {"tt", "ss85", "ff-40"}, miss


# --- the triode pfets' orientation ------------------------------------------------------------------------------------

def test_orientation_sources_one_per_triode_on_the_schematic_lane():
    text = netlist.netlist_cell("lane").read_text()
    up = forced_triodes(orientation.oriented(text, +1, orientation.gate_nets("schematic")))
    assert sorted((f[0], f[1]) for f in up) == [("sn", "g3"), ("sp", "g4")], up
    assert all(f[2] == pytest.approx(10e-9) for f in up), up            # 10 nA into the gate side
    down = forced_triodes(orientation.oriented(text, -1, orientation.gate_nets("schematic")))
    assert sorted((f[0], f[1]) for f in down) == [("sn", "g3"), ("sp", "g4")]
    assert all(f[2] == pytest.approx(-10e-9) for f in down), down
    with pytest.raises(DialPeakError, match="expected one on each"):
        orientation.oriented(text, +1, orientation.gate_nets("extracted"))


def test_ac_oriented_follows_the_spec_and_refuses_another_way(tmp_path, monkeypatch):
    lane = netlist.netlist_cell("lane")
    forced = netlist.ac_oriented(lane, "schematic").read_text()
    sign = netlist.TRIODE_WAYS[config.design()["ac_triode_orientation"]]
    added = forced_triodes(forced)
    assert len(added) == 2 and all(f[2] == pytest.approx(sign * 10e-9) for f in added), added
    monkeypatch.setitem(config.design(), "ac_triode_orientation", "sideways")
    with pytest.raises(DialPeakError, match="ac_triode_orientation 'sideways'"):
        netlist.ac_oriented(lane, "schematic")
    with pytest.raises(DialPeakError, match="lane level 'flat'"):
        netlist.triode_gates("flat")


def test_the_chain_bench_forces_the_specs_way_on_both_levels():
    """chain_bw.lane_run's decks include the lane forced (schematic by default; an extracted lane given as one)."""
    from dial_peak.benches import chain_bw
    tt = config.corners(["tt"])[0]
    sign = netlist.TRIODE_WAYS[config.design()["ac_triode_orientation"]]
    job = chain_bw.lane_job(tt, None, [5], orient="schematic")
    got = forced_triodes(Path(job.params["LANE"]).read_text())
    assert len(got) == 2 and all(f[2] == pytest.approx(sign * 10e-9) for f in got), got
    assert not forced_triodes(Path(chain_bw.lane_job(tt, None, [5]).params["LANE"]).read_text())
    assert forced_triodes(Path(chain_bw.jobs([tt], 4)[1].params["STAGE"]).read_text())


@pytest.fixture(scope="module")
def schematic_orientation():
    """The schematic lane at tt, the extracted lane's pick there (code 5), as is and forced each way: eye at 8 mA and
    the chain inside the lane at every code (bench orientation)."""
    tt = config.corners(["tt"])[0]
    return orientation.run([tt], {"tt": 5}, None, levels=("schematic",))


def test_the_eye_does_not_move_with_the_triodes_orientation(schematic_orientation):
    hold = config.process()["extraction"]["hold"]
    (s,) = orientation.spreads(schematic_orientation)
    assert abs(s["eye_pct"]) < hold["eye_pct"] and abs(s["dj_ui"]) < hold["dj_ui"], s
    assert all(r.eye_pct > 50 for r in schematic_orientation), schematic_orientation


def test_the_specs_way_is_the_lower_chain_bandwidth_and_the_spread_is_real(schematic_orientation):
    """The small-signal benches force the way of the lower bandwidth; the spread between the ways is larger than
    the eye bound's worth of anything (several %), which is why they force it at all."""
    rows = {r.way: r for r in schematic_orientation}
    way = config.design()["ac_triode_orientation"]
    other = next(w for w in netlist.TRIODE_WAYS if w != way)
    assert rows[way].bw_hz < rows[other].bw_hz, rows
    assert abs(rows["gate high"].bw_hz / rows["gate low"].bw_hz - 1) > 0.02, rows
    # the row's own figure (the widest code within the in-band peaking bound): on the two-stage lane no code is within
    # it at tt (spec/open.yaml chain-bw-lane), so neither way has one: a listed miss while so
    if not (np.isfinite(rows[way].row_bw_hz) and np.isfinite(rows[other].row_bw_hz)):
        listed("chain-bw-lane", True, "no code within the in-band peaking bound either way, so no row figure")
    assert rows[way].row_bw_hz < rows[other].row_bw_hz, rows
