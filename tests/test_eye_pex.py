"""The extracted lane in the flow (issue 27): the built lane's R-C netlist at each sign-off corner's paired R-C corner,
in the eye deck in place of the schematic lane.

- The pairs of device corner and R-C corner are spec/process.yaml's, and the flow follows them: the build extracts
  each sign-off corner's style (the style line of the .ext Magic wrote says so), and the eye bench at a corner
  includes the netlist of that corner's style. The slow corner's wiring carries more capacitance than tt's, the fast
  one's less, on every watched net (a swapped pair fails).
- The extracted lane is wrapped with the schematic lane's pins, mapped by name and held by the pin-order check: two
  ports swapped on the R-C netlist's .subckt line are refused.
- The eye, CI's short form: at each sign-off corner, 8 mA and 2 mA, the extracted lane's pick of the full run at that
  Imod (PICKS), its own crossing-point trim first; the schematic lane at the same code beside it. A failing row is an xfail naming the
  open list's entry (tests/open_rows.py)."""
import re
import shutil

import pytest
from open_rows import hold
from spice_text import forced_triodes
from plans import PEX_PICKS as PICKS   # each corner's pick of the full --pex run (tests/plans.py)

from dial_peak import build, config, netlist, pex
from dial_peak.benches import eye_pex
from dial_peak.config import DialPeakError
from dial_peak.verify import layout as verify_layout
from dial_peak.verify import lvs

# What a spec/process.yaml pairing must be: the slow model section with the slowest wiring, the fast with the fastest.
PAIRS = {"tt": "ngspice()", "sf": "ngspice()", "fs": "ngspice()", "ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)"}


def test_rc_corners_in_spec_pair_slow_with_slow_and_fast_with_fast(signoff):
    assert config.process()["rc_styles"] == PAIRS
    assert [config.rc_style(c) for c in signoff] == ["ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"]
    odd = config.Corner("xx", "nokit", 27.0)
    with pytest.raises(DialPeakError, match="no R-C extraction corner"):
        config.rc_style(odd)


def test_build_extracts_each_signoff_corner_at_its_paired_style(built, signoff):
    for c in signoff:
        style = config.rc_style(c)
        entry = built.rc_corners[style]
        assert c.name in entry["corners"], (style, entry["corners"])
        rc = built.out / entry["netlist"]
        assert verify_layout.extracted_style(rc.parent / "rc" / "lane_flat.ext") == style
        assert pex.lane_rc(built.out, c) == rc
    nom, slow, fast = (built.rc_corners[s]["nets"] for s in ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"))
    assert set(nom) == set(build.watched_nets(build.structure.lane()))
    for net in nom:
        assert fast[net]["total_ff"] < nom[net]["total_ff"] < slow[net]["total_ff"], net


def test_every_lane_net_has_resistors_in_the_extraction(built):
    """Each net of the lane's structure got a drive point, so extresist gave it resistors (without them only the
    pins did: 20 of 76 nets)."""
    from dial_peak.compile import structure
    from dial_peak.verify import extraction
    rc = built.out / built.rc_corners["ngspice()"]["netlist"]
    _, fields = extraction._elements(rc)
    of = extraction.net_names(fields)
    with_r = {of[n] for f in fields if f and f[0][0] == "R" for n in f[1:3]}
    assert set(structure.lane().nets()) <= with_r, sorted(set(structure.lane().nets()) - with_r)


def test_rc_capacitances_are_the_lumped_extractions(built):
    """Between every two nets, the R-C netlist's capacitance is the lumped extraction's (extraction.rebuild)."""
    from dial_peak.verify import extraction
    entry = built.rc_corners["ngspice()"]
    rc = built.out / entry["netlist"]
    got, want = extraction.pair_capacitance(rc), extraction.pair_capacitance(rc.parent / "lane_c_magic.spice")
    assert set(got) == set(want)
    assert all(abs(got[k] - want[k]) <= 1e-5 * abs(want[k]) + 1e-21 for k in want)   # 6 digits a capacitor


def test_extracted_lane_keeps_the_schematic_pins_by_name(built, signoff):
    sch = lvs.subckt_pins(pex.netlist.netlist_cell("lane", lvs=True).read_text(), "lane")
    for c in signoff:
        text = pex.lane_extracted(built.out, c).read_text()
        assert re.search(rf"^\.subckt lane {' '.join(sch)}$", text, re.M)
        x = re.search(r"^Xrc (.*) lane_flat$", text, re.M).group(1).split()
        assert x[:len(sch)] == list(sch)
        assert pex.settings()["solver"] in text


def test_extracted_lane_with_two_ports_swapped_is_refused(built, tmp_path, monkeypatch):
    """A copy of the build whose R-C netlist has inp and inn swapped on its .subckt line: refused, one line."""
    copy = tmp_path / "drv"
    shutil.copytree(built.out, copy, symlinks=True)
    rc = copy / built.rc_corners["ngspice()"]["netlist"]
    text = rc.read_text()
    head = re.search(r"^\.subckt lane_flat .*$", text, re.M).group(0)
    assert " inp inn " in head
    rc.write_text(text.replace(head, head.replace(" inp inn ", " inn inp "), 1))
    with pytest.raises(DialPeakError, match="pin order: position 1 of lane_flat is inn"):
        pex.lane_extracted(copy, config.corners("tt")[0])


def test_extracted_lane_of_a_style_the_build_did_not_extract_is_refused(built, tmp_path):
    copy = tmp_path / "drv"
    shutil.copytree(built.out, copy, symlinks=True)
    ext = copy / "rc-hrhc" / "rc" / "lane_flat.ext"
    ext.write_text(ext.read_text().replace("style ngspice(hrhc)", "style ngspice()", 1))
    with pytest.raises(DialPeakError, match="of style ngspice\\(\\), not the ngspice\\(hrhc\\) extraction"):
        pex.lane_extracted(copy, config.corners("ss85")[0])
    with pytest.raises(DialPeakError, match="not a finished build"):
        pex.lane_extracted(tmp_path / "nothing", config.corners("tt")[0])


@pytest.fixture(scope="module")
def pex_eye(lane_first_wave):
    """eye_pex.run at PICKS, 8 mA and 2 mA, asked for together with the lane's first wave (conftest.py)."""
    return lane_first_wave["pex_eye"]


def test_extracted_eye_at_each_corners_pick(pex_eye, signoff):
    """Each corner's extracted pick at each set Imod, its own offset trim first, held by the rows; a failing row is
    listed."""
    assert [(s.corner, s.label) for s in pex_eye.sides] == [(c.name, lab) for lab in ("8 mA", "2 mA") for c in signoff]
    for s in pex_eye.sides:
        assert list(s.pex) == list(s.sch) == [PICKS[(s.corner, s.label)]]
        assert s.style == config.rc_style(config.corners(s.corner)[0])
    rows = {c.row for c in pex_eye.checks if c.bench == "eye-pex"}
    assert rows == {"eye_height", "dj", "power", "drain_soa"}, rows
    assert len([c for c in pex_eye.checks if c.bench == "offset-pex"]) == len(signoff)
    hold(pex_eye.checks)


def test_extracted_runs_included_the_extracted_lane(pex_eye):
    """Each extracted eye deck that ran included its corner's extracted lane, the schematic one the schematic lane
    (read back from the run folders)."""
    runs = config.BUILD_DIR / "bench" / "eye"
    for s in pex_eye.sides:
        code = PICKS[(s.corner, s.label)]
        pex_deck = (runs / f"{s.corner}-p{code}-m{s.mcode}-osa{eye_pex.TAG}" / "eye.cir").read_text()
        sch_deck = (runs / f"{s.corner}-p{code}-m{s.mcode}-osa" / "eye.cir").read_text()
        assert f".include lane_rc_{config.rc_tag(s.style)}.spice" in pex_deck, pex_deck[:800]
        assert ".include lane.spice" in sch_deck, sch_deck[:800]
        # nothing else of the deck differs but the offset code (each level is trimmed on its own)
        strip = lambda d: [ln for ln in d.splitlines() if not re.match(r"^(Vo[0-3s] |\* offset)", ln)]
        assert strip(pex_deck.replace(f"lane_rc_{config.rc_tag(s.style)}.spice", "lane.spice")) == strip(sch_deck)


@pytest.fixture(scope="module")
def pex_chain_bw(built, signoff):
    """The chain inside the lane (chain_bw.lane_run), the built lane's R-C netlist at each sign-off corner's paired
    R-C corner, every peaking code; the schematic lane beside it, asked for at once."""
    from dial_peak import ngspice
    from dial_peak.benches import chain_bw
    lanes = {c.name: pex.lane_extracted(built.out, c) for c in signoff}
    return ngspice.batch({"pex": lambda: chain_bw.lane_run(signoff, lanes),
                          "sch": lambda: chain_bw.lane_run(signoff)})


def test_extracted_chain_bandwidth_with_and_without_peaking(pex_chain_bw, signoff):
    """Every code ran at every corner on both levels, each level's decks included its own lane, and the chain
    bandwidth row holds the extracted lane (a failing corner is listed) against the schematic chain without
    peaking, the reference both levels share."""
    for level, bench in (("pex", "chain-bw-pex"), ("sch", "chain-bw-lane")):
        meas, checks = pex_chain_bw[level]
        assert [c.corner for c in checks] == [c.name for c in signoff] and {c.bench for c in checks} == {bench}
        for c in signoff:
            mine = [m for m in meas if m["corner"] == c.name]
            assert sorted(m["code"] for m in mine if m["peaked"]) == list(range(16))
            assert len([m for m in mine if not m["peaked"]]) == 1
    runs = config.BUILD_DIR / "bench" / "chain_bw_lane"
    way = config.design()["ac_triode_orientation"].replace(" ", "_")       # the lanes forced (docs/extraction.md 9)
    sign = netlist.TRIODE_WAYS[config.design()["ac_triode_orientation"]]
    for c in signoff:
        for run, lane, triodes in ((f"{c.name}-pex", f"lane_rc_{config.rc_tag(config.rc_style(c))}_{way}",
                                    2 * config.design()["stages"]),      # flat: two triode pfets a stage
                                   (c.name, f"lane_{way}", 2)):
            assert f".include {lane}.spice" in (runs / run / "chain_bw_lane.cir").read_text()
            forced = forced_triodes((runs / run / f"{lane}.spice").read_text())
            assert len(forced) == triodes and all(f[2] == pytest.approx(sign * 10e-9) for f in forced), forced
        assert ".include lane_nopeak.spice" in (runs / f"{c.name}-nopeak" / "chain_bw_lane.cir").read_text()
    hold(pex_chain_bw["pex"][1] + pex_chain_bw["sch"][1])


def test_extracted_lane_brings_out_only_the_nets_asked_and_refuses_others(built, tmp_path):
    """pex.lane_wrapped with nets: just those inner nets on the wrapper's Xrc line after the pins; a pin or a name
    that is no net of the lane is refused, one line."""
    c = config.corners("tt")[0]
    rc = pex.lane_rc(built.out, c)
    sch = lvs.subckt_pins(pex.netlist.netlist_cell("lane", lvs=True).read_text(), "lane")
    last = (f"a{config.design()['stages']}p", f"a{config.design()['stages']}n")
    text = pex.lane_wrapped(rc, built.out / "lane.spice", config.rc_style(c), c.name, tmp_path / "two",
                            nets=last).read_text()
    x = re.search(r"^Xrc (.*) lane_flat$", text, re.M).group(1).split()
    assert x[:len(sch)] == list(sch) and len(x) == len(sch) + 2 and f"brought out by name: {' '.join(last)}." in text
    for bad in (("inp",), ("nosuch",)):
        with pytest.raises(DialPeakError, match=f"{bad[0]}: no inner net of the lane"):
            pex.lane_wrapped(rc, built.out / "lane.spice", config.rc_style(c), c.name, tmp_path / bad[0], nets=bad)
