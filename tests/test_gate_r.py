"""The gate resistance of the signal devices (verify.extraction.gate_resistance, gate gate_resistance) on a made-up
R-C netlist (tests/cases/gate_r): each side of the limit, one device failing while the other passes in both orders,
and inputs that cannot be read, which fail as a check, never pass."""
from __future__ import annotations

from pathlib import Path

import pytest

from dial_peak import gates
from dial_peak.config import DialPeakError
from dial_peak.verify import extraction

CASE = Path(__file__).resolve().parent / "cases" / "gate_r" / "in_pair_rc.spice"
LIMIT = gates.gate_spec("gate_resistance")["limit"]["max_ohm"]


def netlist(tmp_path: Path, r_inp: float, r_inn: float, edit=None) -> Path:
    """The case with each device's gate resistance set: 10 ohm + half the branch resistor."""
    text = CASE.read_text().replace("@RP@", f"{2 * (r_inp - 10):.6g}").replace("@RN@", f"{2 * (r_inn - 10):.6g}")
    if edit:
        text = edit(text)
    out = tmp_path / "in_pair_rc.spice"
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
