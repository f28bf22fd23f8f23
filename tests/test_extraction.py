"""The R-C netlist as the extracted benches read it (verify/extraction.py): each net's capacitance, compared with an
independent ngspice measurement, and the simplification the benches simulate (resistors below a limit shorted,
capacitors below a limit dropped), held on each side of its limits and against netgen.

The clean input is real: keepalive signed off once (cells.check_cell), its R-C netlist keepalive_rc.spice."""
import re
from pathlib import Path

import numpy as np
import pytest

from dial_peak import cells, ngspice, netlist
from dial_peak.config import DialPeakError
from dial_peak.verify import extraction


@pytest.fixture(scope="module")
def keepalive(tmp_path_factory):
    out = tmp_path_factory.mktemp("keepalive_rc")
    r = cells.check_cell("keepalive", out=out)
    assert r.ok, r.error
    return out


@pytest.fixture(scope="module")
def rc(keepalive):
    return keepalive / "keepalive_rc.spice"


def _fields(path):
    return [ln.split() for ln in Path(path).read_text().replace("\n+", " ").splitlines()]


def _r_values(path):
    return sorted(extraction._value(f[3]) for f in _fields(path) if f and f[0][0] == "R")


def _hold(path, keepalive):
    ref = netlist.netlist_cell("keepalive", lvs=True)
    return extraction.hold(path, keepalive / "keepalive.spice", "keepalive", ref, "keepalive",
                           Path(path).parent / ("held_" + Path(path).stem))


# --- each net's capacitance ----------------------------------------------------------------------------------------

def test_net_capacitance_matches_an_ac_measurement_of_the_netlist(rc, tmp_path):
    """vtb's capacitance, in all and to each other net, against ngspice: the R-C netlist with its devices taken out,
    1 V at 1 MHz on vtb, every other port held at 0 V by a source of its own; the current each of those sources
    carries is the capacitance to its net (the resistors stay in; at 1 MHz they move nothing)."""
    got = extraction.net_capacitance(rc, ["vtb"])["vtb"]
    text = rc.read_text().replace("\n+", " ")
    body = "\n".join(ln for ln in text.splitlines() if not re.match(r"^X", ln))
    ports = re.search(r"^\.subckt keepalive_flat (.*)$", body, re.M).group(1).split()
    others = [p for p in ports if p != "vtb"]
    conn = ["drv" if p == "vtb" else f"n_{p}" for p in ports]
    holds = "\n".join(f"Vh_{p} n_{p} 0 dc 0" for p in others)
    prints = " ".join(f"c_{p}" for p in others)
    lets = "\n".join(f"let c_{p} = imag(i(vh_{p})) / (2 * pi * 1e6)" for p in others)
    deck = tmp_path / "c.cir"
    deck.write_text(f"* capacitance of vtb\n{body}\nX1 {' '.join(conn)} keepalive_flat\n{holds}\n"
                    f"V1 drv 0 dc 0 ac 1\n.control\nac lin 1 1e6 1e6\nlet c_all = imag(-i(v1)) / (2 * pi * 1e6)\n"
                    f"{lets}\nprint c_all {prints}\n.endc\n.end\n")
    r = ngspice.runner.run("ngspice", ["-b", deck.name], tmp_path, log=tmp_path / "c.log")
    assert not r.problem(), r.problem()
    log = (tmp_path / "c.log").read_text()
    meas = {m.group(1): float(m.group(2)) for m in re.finditer(r"^c_(\w+)\s*=\s*(\S+)", log, re.M)}
    assert set(meas) == {"all", *others}, log[-2000:]
    assert got.total == pytest.approx(meas["all"], rel=0.005), (got.to, meas)
    assert got.to_ground == pytest.approx(meas["vss"], rel=0.005), (got.to, meas)
    for p in others:
        assert got.to.get(p, 0.0) == pytest.approx(meas[p], rel=0.005, abs=1e-19), (p, got.to, meas)
    assert got.to_ground > 0 and got.coupling > 0 and got.to_ground != got.coupling


def test_largest_couplings_come_largest_first_in_either_order(tmp_path):
    """Two couplings of unequal size, written in both orders: the larger is named first either way, and ground is
    never among them."""
    for first, second in (("a", "b"), ("b", "a")):
        sizes = {"a": "3f", "b": "1f"}
        p = tmp_path / f"n_{first}.spice"
        p.write_text(f".subckt t x a b vss\nX0 x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nR0 x x.n1 10\n"
                     f"C0 x.n1 {first} {sizes[first]}\nC1 x {second} {sizes[second]}\nC2 x vss 5f\n.ends\n")
        c = extraction.net_capacitance(p, ["x"])["x"]
        assert [k for k, _ in c.largest()] == ["a", "b"], c.to
        assert c.total == pytest.approx(9e-15) and c.to_ground == pytest.approx(5e-15)
        assert c.coupling == pytest.approx(4e-15)


def test_net_capacitance_of_a_net_the_netlist_lacks_is_an_error(rc):
    with pytest.raises(DialPeakError, match="no net nowhere"):
        extraction.net_capacitance(rc, ["nowhere"])


# --- the simplification the benches simulate ----------------------------------------------------------------------

def test_simplify_shorts_each_resistor_below_the_limit_and_keeps_the_rest(rc, keepalive, tmp_path):
    values = _r_values(rc)
    limit = 100.0
    s = extraction.simplify(rc, tmp_path / "s.spice", limit, 0.0)
    kept = _r_values(s.path)
    assert s.shorted == sum(v < limit for v in values)
    assert all(v >= limit for v in kept) and len(kept) <= sum(v >= limit for v in values)
    assert s.counts["devices"] == s.before["devices"] and s.counts["nodes"] < s.before["nodes"]
    assert _hold(s.path, keepalive).ok


@pytest.mark.parametrize("side", ["at", "just past"])
def test_simplify_limit_on_each_side_of_a_resistor(rc, tmp_path, side):
    """A resistor's own value as the limit keeps it; the limit a part in a million above it shorts it."""
    v = 428.812                                   # R3 vtb.t1 vtb.n1 of keepalive's extraction
    assert v in _r_values(rc)
    limit = v if side == "at" else v * (1 + 1e-6)
    s = extraction.simplify(rc, tmp_path / "s.spice", limit, 0.0)
    assert (v in _r_values(s.path)) == (side == "at")


@pytest.mark.parametrize("side", ["at", "just past"])
def test_simplify_capacitor_limit_on_each_side(rc, tmp_path, side):
    caps = sorted({abs(extraction._value(f[3])) for f in _fields(rc) if f and f[0][0] == "C"} - {0.0})
    v = caps[len(caps) // 2]
    limit = v if side == "at" else v * (1 + 1e-6)
    s = extraction.simplify(rc, tmp_path / "s.spice", 0.0, limit)
    left = [abs(extraction._value(f[3])) for f in _fields(s.path) if f and f[0][0] == "C"]
    assert all(c >= limit for c in left)
    assert (v in left) == (side == "at")


def test_simplify_with_no_limits_changes_no_element(rc, keepalive, tmp_path):
    s = extraction.simplify(rc, tmp_path / "s.spice", 0.0, 0.0)
    assert s.shorted == 0 and s.counts["resistors"] == s.before["resistors"]
    zero_c = sum(1 for f in _fields(rc) if f and f[0][0] == "C" and extraction._value(f[3]) == 0.0)
    assert s.counts["capacitors"] == s.before["capacitors"] - s.dropped and s.dropped <= zero_c
    assert _hold(s.path, keepalive).ok


def test_simplify_refuses_a_garbled_netlist(rc, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(rc.read_text().replace(".ends", "L1 vtb vss 1n\n.ends"))
    with pytest.raises(DialPeakError, match="does not know"):
        extraction.simplify(bad, tmp_path / "s.spice", 1.0, 0.0)


def test_reduce_keeps_every_net_its_capacitance_to_every_other_and_holds(rc, keepalive, tmp_path):
    """extraction.reduce on a real R-C netlist: nodes go, the netlist still holds against the LVS netlist (devices,
    nets, ports), and the capacitance between every two nets is what it was (a reduced node's capacitors are shared
    among its own net's nodes; only a capacitor inside one net can be lost)."""
    red = extraction.reduce(rc, tmp_path / "r.spice", 1e-12, 6)
    assert red.eliminated > 0 and red.counts["nodes"] < red.before["nodes"], red
    assert _hold(red.path, keepalive).ok
    got, want = extraction.pair_capacitance(red.path), extraction.pair_capacitance(rc)
    assert set(got) == set(want)
    assert all(abs(got[k] - want[k]) <= 1e-5 * abs(want[k]) + 1e-21 for k in want)


def test_reduce_refuses_a_garbled_netlist(rc, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(rc.read_text().replace(".ends", "L1 vtb vss 1n\n.ends"))
    with pytest.raises(DialPeakError, match="does not know"):
        extraction.reduce(bad, tmp_path / "r.spice", 1e-12, 6)


# --- the R-C netlist's capacitances from the lumped extraction (extraction.rebuild) -------------------------------

def test_rebuilt_netlist_has_the_lumped_capacitance_between_every_two_nets(keepalive):
    """keepalive's R-C netlist as the sign-off writes it: its resistors are Magic's, and between every two nets its
    capacitance is the lumped extraction's (Magic's own R-C netlist counts vtb's coupling twice)."""
    raw, lumped, rc = (keepalive / f"keepalive_{k}.spice" for k in ("rc_magic", "c_magic", "rc"))
    want, got, magic = (extraction.pair_capacitance(p) for p in (lumped, rc, raw))
    assert set(got) == set(want) and all(got[k] == pytest.approx(want[k], rel=1e-5, abs=1e-21) for k in want)
    assert _r_values(rc) == _r_values(raw)
    assert sum(magic.values()) > 1.2 * sum(want.values()), (sum(magic.values()), sum(want.values()))


def test_rebuild_refuses_a_lumped_netlist_of_other_ports_or_nets(keepalive, tmp_path):
    raw, lumped = keepalive / "keepalive_rc_magic.spice", keepalive / "keepalive_c_magic.spice"
    text = lumped.read_text()
    other = tmp_path / "other_ports.spice"
    other.write_text(re.sub(r"^(\.subckt keepalive_flat .*)$", r"\1 extra", text, count=1, flags=re.M))
    with pytest.raises(DialPeakError, match="have other ports"):
        extraction.rebuild(raw, other, tmp_path / "out.spice")
    lost = tmp_path / "lost_net.spice"
    lost.write_text(text.replace(".ends", "C999 vtb ghost 1f\n.ends"))
    with pytest.raises(DialPeakError, match="nets of the lumped extraction it lacks: ghost"):
        extraction.rebuild(raw, lost, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_rebuild_adds_a_pair_the_rc_netlist_lost_between_the_main_nodes(keepalive, tmp_path):
    """A coupling the R-C netlist lacks (as Magic drops a renamed net's) is added once, between the nets' main
    nodes; a coupling of the R-C netlist the lumped extraction lacks is dropped."""
    raw, lumped = keepalive / "keepalive_rc_magic.spice", keepalive / "keepalive_c_magic.spice"
    cut = tmp_path / "cut.spice"
    pairs = extraction.pair_capacitance(raw)
    assert ("outn", "outp") in pairs
    text = raw.read_text()
    kept = [ln for ln in text.splitlines() if not (ln.startswith("C") and {x.split(".")[0] for x in ln.split()[1:3]}
                                                   == {"outn", "outp"})]
    cut.write_text("\n".join(kept) + "\n")
    assert ("outn", "outp") not in extraction.pair_capacitance(cut)
    r = extraction.rebuild(cut, lumped, tmp_path / "out.spice")
    got = extraction.pair_capacitance(r.path)
    want = extraction.pair_capacitance(lumped)
    assert got[("outn", "outp")] == pytest.approx(want[("outn", "outp")], rel=1e-5) and r.added == 1
    assert re.search(r"^Clumped0 outn outp \S+$", r.path.read_text(), re.M)


# --- drive points: taken off the .subckt line again, each with its resistors (verify/layout.undrive) -------------

def test_undrive_takes_the_drive_ports_off_the_subckt_line(rc, tmp_path):
    from dial_peak.verify import layout as verify_layout
    p = tmp_path / "keepalive_rc.spice"
    p.write_text(rc.read_text())
    assert verify_layout.undrive(p, "keepalive", ["outp"]) == ""
    assert extraction.read(p).ports == ("vtb", "outn", "vss")


@pytest.mark.parametrize("case", ["not a port", "no resistor"])
def test_undrive_refuses_a_drive_point_that_did_not_take(rc, tmp_path, case):
    from dial_peak.verify import layout as verify_layout
    p = tmp_path / "keepalive_rc.spice"
    text = rc.read_text()
    if case == "no resistor":
        text = re.sub(r"^(\.subckt keepalive_flat .*)$", r"\1 ghost", text, count=1, flags=re.M)
        text = text.replace(".ends", "C999 ghost vss 1f\n.ends")
    p.write_text(text)
    said = verify_layout.undrive(p, "keepalive", ["ghost"])
    assert said.startswith({"not a port": "drive points that did not become ports: ghost",
                            "no resistor": "nets with a drive point but no resistor: ghost"}[case]), said
    assert p.read_text() == text


def test_extracted_style_is_read_from_the_ext_file(keepalive, tmp_path):
    from dial_peak.verify import layout as verify_layout
    ext = keepalive / "rc" / "keepalive_flat.ext"
    assert verify_layout.extracted_style(ext) == "ngspice()"
    other = tmp_path / "x.ext"
    other.write_text(ext.read_text().replace("style ngspice()", "style ngspice(hrhc)", 1))
    assert verify_layout.extracted_style(other) == "ngspice(hrhc)"
    other.write_text(re.sub(r"^style .*\n", "", ext.read_text(), flags=re.M))
    assert verify_layout.extracted_style(other) is None
    assert verify_layout.extracted_style(tmp_path / "missing.ext") is None


def test_one_rc_corner_failing_fails_its_own_check_alone(tmp_path):
    """keepalive extracted at three R-C corners, one of them a style Magic does not have (it keeps the previous style
    and says nothing): that corner's check fails on the .ext's style line, the two real ones pass."""
    from dial_peak import gates
    from dial_peak.config import CELLS_DIR
    from dial_peak.verify import layout as verify_layout
    ref = netlist.netlist_cell("keepalive", lvs=True)
    r = verify_layout.signoff("keepalive", tmp_path, src=CELLS_DIR / "keepalive", ref=(ref, "keepalive"),
                              steps=("magic", "rc"),
                              rc_styles=("ngspice()", "ngspice(hrhc)", "ngspice(nokit)"))
    checks = {c.cond: c for c in r.extraction_checks()}
    assert [c.ok for c in checks.values()] == [True, True, False], [(k, c.measured) for k, c in checks.items()]
    bad = r.rc_corners["ngspice(nokit)"]
    assert "not ngspice(nokit)" in bad.problem and bad.held is None
    assert not gates.extraction(bad.held, problem=bad.problem).ok
    assert "ngspice(nokit)" in r.problems["rc"] and r.rc_corners["ngspice(hrhc)"].ok
