"""The gate resistance of the signal devices (verify.extraction.gate_resistance, gate gate_resistance) on a made-up
R-C netlist (tests/cases/gate_r): each side of the limit, one device failing while the other passes in both orders,
and inputs that cannot be read, which fail as a check, never pass. Then over the sign-off corners, as the build
holds it (build.gate_netlists, extraction.corner_gate_checks): each corner on its paired R-C corner's netlist, one
corner failing while the other two pass, once for each corner, and a corner whose netlist is missing or garbled."""
from __future__ import annotations

from pathlib import Path

import pytest

from dial_peak import build, config, gates
from dial_peak.config import DialPeakError
from dial_peak.verify import extraction
from dial_peak.verify import layout as verify_layout

CASE = Path(__file__).resolve().parent / "cases" / "gate_r" / "in_pair_rc.spice"
LIMIT = gates.gate_spec("gate_resistance")["limit"]["max_ohm"]


def netlist(tmp_path: Path, r_inp: float, r_inn: float, edit=None, name: str = "in_pair_rc.spice") -> Path:
    """The case with each device's gate resistance set: 10 ohm + half the branch resistor."""
    text = CASE.read_text().replace("@RP@", f"{2 * (r_inp - 10):.6g}").replace("@RN@", f"{2 * (r_inn - 10):.6g}")
    if edit:
        text = edit(text)
    out = tmp_path / name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def verdicts(path: Path) -> dict[str, tuple[str, bool]]:
    return {c.cond.split(" on ")[0]: (c.measured, c.ok)
            for c in extraction.gate_checks(path, path, "in_pair", bench="cells")}


@pytest.mark.parametrize("over", ["inp", "inn"])
def test_one_device_just_over_the_limit_fails_the_other_just_under_passes(tmp_path, over):
    hi, lo = LIMIT + 0.1, LIMIT - 0.1
    v = verdicts(netlist(tmp_path, hi if over == "inp" else lo, hi if over == "inn" else lo))
    under = "inn" if over == "inp" else "inp"
    assert v == {f"in_pair.{over}": (f"{hi:.1f} ohm", False), f"in_pair.{under}": (f"{lo:.1f} ohm", True)}, v


def test_the_solve_joins_fingers_and_leaves_the_channel_out(tmp_path):
    """Two fingers of 2 x 50 ohm behind 10 ohm: 60 ohm (not 110, one finger; not 35, the drains' or the tail's R
    counted); every device found once, with its fingers and channel nets."""
    got = {g.gate: g for g in extraction.gate_resistance(netlist(tmp_path, 60, 35), ["inp", "inn"])}
    assert set(got) == {"inp", "inn"}
    assert got["inp"].ohm == pytest.approx(60, rel=1e-9) and got["inn"].ohm == pytest.approx(35, rel=1e-9)
    assert (got["inp"].fingers, got["inp"].channel) == (2, ("outn", "tail"))
    assert (got["inn"].fingers, got["inn"].channel) == (2, ("outp", "tail"))


@pytest.mark.parametrize("damage, says", [
    (lambda t: t.replace("R3 inn inn.n0 10\n", ""), "reaches no drive"),
    (lambda t: t.replace("R5 inn.n0", "Q5 inn.n0"), "does not know"),
    (lambda t: t.replace(" inn.t1 ", " inx.t1 ").replace(" inn.t0 ", " inx.t0 "), "no device has its gate on inn"),
    (lambda t: t.replace(".ends\n", ""), "no .ends"),
])
def test_a_netlist_that_cannot_be_solved_fails_as_a_check(tmp_path, damage, says):
    """The drive cut off, a line the reader does not know, no device on a gate net, the netlist cut short: one
    failed check that says why, never a pass or a zero."""
    checks = extraction.gate_checks(netlist(tmp_path, 40, 40, damage), None, "in_pair", bench="cells")
    assert len(checks) == 1 and not checks[0].ok and says in checks[0].measured, checks[0].measured


def test_no_netlist_fails_as_a_check(tmp_path):
    (c,) = extraction.gate_checks(None, None, "in_pair", bench="cells")
    assert not c.ok and c.measured == "not measured: no R-C netlist"
    (c,) = extraction.gate_checks(tmp_path / "none.spice", None, "in_pair", bench="cells")
    assert not c.ok and "no R-C netlist" in c.measured


def test_signal_gates_of_a_top_read_from_its_instances(tmp_path):
    ref = tmp_path / "top_ref.spice"
    ref.write_text(".subckt in_pair inp inn outp outn tail\n.ends\n.subckt out_stage inp inn outp outn s\n.ends\n"
                   ".subckt top a b c d e f g\nxp a b c d e in_pair\nxo c d f g e out_stage\n.ends\n")
    assert extraction.signal_gates(ref, "top", {"in_pair": ["inp", "inn"], "out_stage": ["inp", "inn"]}) == \
        {"a": "xp.inp", "b": "xp.inn", "c": "xo.inp", "d": "xo.inn"}
    with pytest.raises(DialPeakError, match="holds no instance"):
        extraction.signal_gates(ref, "top", {"pre_driver": ["inp"]})
    with pytest.raises(DialPeakError, match="no .subckt"):
        extraction.signal_gates(ref, "nowhere", {"in_pair": ["inp"]})


# --- at every sign-off corner, on its paired R-C corner's netlist (the build's gate checks) ----------------------

CORNERS = config.corners()                     # the sign-off corners: tt, ss85, ff-40
HI, LO = LIMIT + 0.1, LIMIT - 0.1


def signed_off(tmp_path: Path, ohms: dict[str, tuple[float, float]]) -> verify_layout.LayoutResult:
    """A sign-off as verify.layout.signoff leaves it: each R-C corner (Magic style) extracted to where the build
    writes it (verify.layout.rc_path: <out>/in_pair_rc.spice, <out>/rc-<tag>/in_pair_rc.spice), the netlist made
    from the case with the gate resistances (inp, inn) that `ohms` gives the sign-off corner paired with it."""
    so = verify_layout.LayoutResult("in_pair")
    for c in CORNERS:
        style = config.rc_style(c)
        path = verify_layout.rc_path(tmp_path, "in_pair", style)
        so.rc_corners[style] = verify_layout.RcCorner(style, netlist(path.parent, *ohms[c.name], name=path.name))
    return so


def corner_checks(so, corners=CORNERS) -> list[gates.Check]:
    return extraction.corner_gate_checks(build.gate_netlists(so, corners), None, "in_pair")


def by_corner(checks) -> dict[str, dict[str, tuple[str, bool]]]:
    out: dict[str, dict] = {}
    for c in checks:
        assert c.row == "gate_resistance" and c.bench == "layout", c
        out.setdefault(c.corner, {})[c.cond] = (c.measured, c.ok)
    return out


def test_the_sign_off_corners_have_three_r_c_corners():
    """The cases below mean what they say only if each sign-off corner reads a netlist of its own."""
    assert [c.name for c in CORNERS] == ["tt", "ss85", "ff-40"]
    assert len({config.rc_style(c) for c in CORNERS}) == 3


@pytest.mark.parametrize("failing", [c.name for c in CORNERS])
def test_one_corner_just_over_fails_and_names_its_corner_while_the_others_pass(tmp_path, failing):
    """The failing corner's R-C netlist has its inp device just past the limit (inn just under); the two other
    corners' netlists both just under. Only that one check fails, and it names its corner (Check.corner, the
    figure) and its paired R-C corner (cond): a build reading the nominal netlist for every corner, or another
    corner's, fails this."""
    so = signed_off(tmp_path, {c.name: (HI if c.name == failing else LO, LO) for c in CORNERS})
    got = by_corner(corner_checks(so))
    want = {}
    for c in CORNERS:
        style = config.rc_style(c)
        want[c.name] = {f"in_pair.inp on inp, 2 fingers, R-C {style}": (f"{HI if c.name == failing else LO:.1f} ohm",
                                                                        c.name != failing),
                        f"in_pair.inn on inn, 2 fingers, R-C {style}": (f"{LO:.1f} ohm", True)}
    assert got == want, got
    bad = [c for c in corner_checks(so) if not c.ok]
    style = config.rc_style(next(c for c in CORNERS if c.name == failing))
    assert len(bad) == 1 and bad[0].corner == failing and f", {failing}, " in bad[0].figure, bad[0]
    assert bad[0].cond.endswith(f"R-C {style}"), bad[0].cond


def test_every_corner_just_under_passes(tmp_path):
    so = signed_off(tmp_path, {c.name: (LO, LO) for c in CORNERS})
    checks = corner_checks(so)
    assert len(checks) == 2 * len(CORNERS) and all(c.ok for c in checks), [(c.figure, c.measured) for c in checks]
    assert [c.corner for c in checks] == [c.name for c in CORNERS for _ in range(2)]


def test_each_corner_reads_its_own_r_c_corners_netlist(tmp_path):
    """Three different figures, one a corner: each corner's checks carry its own netlist's figure (the pairing of
    spec/process.yaml rc_styles, not the order the R-C corners were extracted in)."""
    ohms = {"tt": (41.0, 42.0), "ss85": (61.0, 62.0), "ff-40": (31.0, 32.0)}
    so = signed_off(tmp_path, ohms)
    so.rc_corners = dict(reversed(list(so.rc_corners.items())))
    got = by_corner(corner_checks(so))
    assert {k: sorted(m for m, _ in v.values()) for k, v in got.items()} == \
        {k: [f"{a:.1f} ohm", f"{b:.1f} ohm"] for k, (a, b) in ohms.items()}, got


def _missing(so, style):
    so.rc_corners[style].netlist.unlink()


def _garbled_bytes(so, style):
    so.rc_corners[style].netlist.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe garbled \x00\x9f")


def _garbled_text(so, style):
    p = so.rc_corners[style].netlist
    p.write_text(p.read_text().replace("R4 inn.n0", "R4 inn.n0 @@ garbled"))


def _not_extracted(so, style):
    del so.rc_corners[style]


def _extraction_failed(so, style):
    so.rc_corners[style] = verify_layout.RcCorner(style, None, problem="Magic wrote no R-C netlist (see rc.log)")


@pytest.mark.parametrize("damage, says", [
    (_missing, "no R-C netlist (in_pair_rc.spice)"),
    (_garbled_bytes, "cannot be read (UnicodeDecodeError"),
    (_garbled_text, "a line the R-C reader does not know"),
    (_not_extracted, "the sign-off extracted no R-C netlist at"),
    (_extraction_failed, "Magic wrote no R-C netlist (see rc.log)"),
])
@pytest.mark.parametrize("where", [c.name for c in CORNERS])
def test_a_corner_whose_netlist_is_missing_or_garbled_fails_as_a_check(tmp_path, where, damage, says):
    """That corner: one failed check, naming its corner, its R-C corner and the problem (never a skip, a pass or an
    exception); the other corners' checks are there and pass."""
    so = signed_off(tmp_path, {c.name: (LO, LO) for c in CORNERS})
    style = config.rc_style(next(c for c in CORNERS if c.name == where))
    damage(so, style)
    checks = corner_checks(so)
    mine = [c for c in checks if c.corner == where]
    assert len(mine) == 1 and not mine[0].ok and says in mine[0].measured, [(c.cond, c.measured) for c in mine]
    assert mine[0].cond == f"in_pair, R-C {style}" and mine[0].measured.startswith("not measured: "), mine[0]
    others = [c for c in checks if c.corner != where]
    assert len(others) == 2 * (len(CORNERS) - 1) and all(c.ok for c in others), [(c.figure, c.measured) for c in others]


def test_no_corner_fails_as_a_check():
    (c,) = extraction.corner_gate_checks({}, None, "in_pair")
    assert not c.ok and "no sign-off corner" in c.measured
