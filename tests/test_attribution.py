"""Where the extracted eye goes (issue 28): the parasitics of an R-C netlist sorted into groups, variants with a
group taken out or scaled, the shares of the loss, the record, and each stage's small-signal response.

The groups are held on a small netlist written in Magic's form (tests/cases/attribution/small_rc.spice) with one
parasitic or more of every group, and on the built lane: every parasitic in one group, the gate-poly group exactly
the signal devices' gates (one resistor a finger, counted from the device lines)."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from open_rows import listed

from dial_peak import config, ngspice
from dial_peak.benches import attribution as att
from dial_peak.benches import chain_bw
from dial_peak.config import DialPeakError
from dial_peak.verify import extraction

SMALL = Path(__file__).parent / "cases" / "attribution" / "small_rc.spice"
EXPECTED = {"R0": "gate-R", "R1": "gate-R", "R2": "strap-R", "R3": "strap-R", "R4": "supply-R", "R5": "other-R",
            "R6": "other-R", "C0": "diff-C", "C1": "sig-tail-C", "C2": "sig-supply-C", "C3": "sig-other-C",
            "C4": "s-C", "C5": "s-C", "C6": "bias-C", "C7": "rest-C", "C8": "sig-tail-C", "C9": "bias-C"}


def groups_of(path: Path, stages: int = 1) -> dict[str, str]:
    _, fields = extraction._elements(path)
    cl = att.classify(fields, extraction.net_names(fields), stages)
    return {fields[i][0]: g for i, g in cl.group.items()}


def lines_of(path: Path) -> dict[str, list[str]]:
    return {f[0]: f for f in (ln.split() for ln in Path(path).read_text().splitlines()) if f and f[0][0] in "RCX"}


def test_every_parasitic_of_the_small_netlist_falls_in_its_group():
    got = groups_of(SMALL)
    assert got == EXPECTED
    assert set(got.values()) == set(att.GROUPS), "the case holds every group"


def test_a_tail_is_a_signal_devices_body_and_a_gate_resistor_is_one_into_a_signal_gate(tmp_path):
    """Moved by one node, a parasitic changes group: the output pair's body off s makes s no tail (C8 becomes
    sig-other-C); a gate resistor's node made a drain makes it a strap resistor; a1p/a1n are signal nets only
    where the stage count names them."""
    text = SMALL.read_text()
    moved = tmp_path / "moved.spice"
    moved.write_text(text.replace("X4 outn.t0 a1p.t3 s.t0 s.t1", "X4 outn.t0 a1p.t3 s.t0 vss.t9")
                     .replace("X5 outp.t0 a1n.t3 s.t2 s.t3", "X5 outp.t0 a1n.t3 s.t2 vss.t8"))
    got = groups_of(moved)
    assert got["C8"] == "sig-other-C" and got["C4"] == "s-C"
    drain = tmp_path / "drain.spice"
    drain.write_text(text.replace("X4 outn.t0 a1p.t3 s.t0 s.t1", "X4 a1p.t3 outn.t0 s.t0 s.t1"))
    assert groups_of(drain)["R1"] == "strap-R" and groups_of(drain)["R0"] == "gate-R"
    none = groups_of(SMALL, stages=0)
    assert none["C0"] == "rest-C" and none["R2"] == "other-R" and none["R0"] == "gate-R"


def test_taking_a_resistor_group_out_shorts_it_and_a_capacitor_group_out_drops_it(tmp_path):
    v = att.variant(SMALL, tmp_path / "v.spice", 1, remove=("gate-R", "diff-C"))
    got = lines_of(v.path)
    assert "R0" not in got and "R1" not in got and "C0" not in got
    # the gate nodes merged into their nets: X0's gate is inp, X4's is the node R1 came from (a1p.n1, then R3's a1p)
    assert got["X0"][2] == "inp" and got["X4"][2] in ("a1p.n1", "a1p")
    assert {k for k in got if k[0] in "RC"} == set(EXPECTED) - {"R0", "R1", "C0"}
    assert extraction.read(v.path).problem == ""
    assert v.counts == {g: list(EXPECTED.values()).count(g) for g in att.GROUPS}


def test_a_scaled_group_changes_its_values_only_and_pick_narrows_it(tmp_path):
    v = att.variant(SMALL, tmp_path / "v.spice", 1, scale={"gate-R": 0.25, "s-C": 0.0}, pick=att._off_supply)
    got = lines_of(v.path)
    assert float(got["R0"][3]) == pytest.approx(1345.41 * 0.25, rel=1e-5)
    assert float(got["R1"][3]) == pytest.approx(1426.2 * 0.25, rel=1e-5)
    assert got["R2"][3] == "3.1" and got["C1"][3] == "2.5f"
    assert "C4" not in got, "s to the DAC's inner net is taken out"
    assert got["C5"][3] == "2.2f", "s to vss is kept (pick)"
    v2 = att.variant(SMALL, tmp_path / "v2.spice", 1, scale={"sig-tail-C": 2.0})
    assert lines_of(v2.path)["C1"][3] == "5f" and lines_of(v2.path)["C8"][3] == "2.2f"


@pytest.mark.parametrize("kw, msg", [({"remove": ("gate-r",)}, "no parasitic group gate-r"),
                                     ({"scale": {"nope-C": 1.0}}, "no parasitic group nope-C"),
                                     ({"scale": {"diff-C": -0.5}}, "not negative"),
                                     ({"scale": {"diff-C": math.nan}}, "finite")])
def test_a_group_or_factor_that_does_not_exist_is_refused(tmp_path, kw, msg):
    with pytest.raises(DialPeakError, match=msg):
        att.variant(SMALL, tmp_path / "v.spice", 1, **kw)
    assert not (tmp_path / "v.spice").exists()


def test_a_resistor_joining_two_nets_is_refused(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(SMALL.read_text().replace("R5 x1_tail x1_tail.t0 1.5", "R5 x1_tail vss.t0 1.5"))
    with pytest.raises(DialPeakError, match="joins two nets"):
        att.variant(bad, tmp_path / "v.spice", 1)


def case(name, corner, eye, dj):
    return att.Case(name, corner, 5, eye_pct=eye, dj_ui=dj)


def test_shares_are_of_the_loss_and_dj_counts_a_fall_as_a_gain():
    cases = [case("schematic", "tt", 80.0, 0.10), case("extracted", "tt", 40.0, 0.30),
             case("without a", "tt", 70.0, 0.15), case("without b", "tt", 45.0, 0.28)]
    eye, dj = att.shares(cases, "tt", "eye_pct"), att.shares(cases, "tt", "dj_ui")
    assert eye["without a"] == pytest.approx(0.75) and eye["without b"] == pytest.approx(0.125)
    assert dj["without a"] == pytest.approx(0.75) and dj["without b"] == pytest.approx(0.1)
    assert eye["schematic"] == pytest.approx(1.0) and eye["extracted"] == 0.0
    # the other order of the two levels' figures gives the other sign: a share is never read as its opposite
    swapped = [case("schematic", "tt", 40.0, 0.30), case("extracted", "tt", 80.0, 0.10),
               case("without a", "tt", 70.0, 0.15)]
    assert att.shares(swapped, "tt", "eye_pct")["without a"] == pytest.approx(0.25)


def test_shares_need_both_levels_and_a_loss():
    with pytest.raises(DialPeakError, match="both needed"):
        att.shares([case("extracted", "tt", 40.0, 0.3)], "tt")
    with pytest.raises(DialPeakError, match="no loss"):
        att.shares([case("schematic", "tt", 40.0, 0.3), case("extracted", "tt", 40.0, 0.3)], "tt")
    with pytest.raises(DialPeakError, match="no loss"):
        att.shares([case("schematic", "ss85", 40.0, 0.3), case("extracted", "ss85", -math.inf, math.inf)], "ss85")


def test_the_record_reads_back_with_a_closed_eye(tmp_path):
    cases = [case("schematic", "ss85", 85.0, 0.06), case("extracted", "ss85", -math.inf, math.inf)]
    cases[0].stages = [{"code": 3, "chain_bw": 2.2e9, "stages": [{"bw": math.nan}]}]
    path = att.save(cases, tmp_path / "reports" / "a.json", {"date": "x"})    # a folder not made yet
    back, meta = att.load(path)
    assert meta == {"date": "x"}
    assert back[1].eye_pct == -math.inf and back[1].dj_ui == math.inf
    assert back[0].stages[0]["chain_bw"] == 2.2e9 and math.isnan(back[0].stages[0]["stages"][0]["bw"])
    path.write_text(path.read_text()[:40])
    with pytest.raises(DialPeakError, match="not an attribution record"):
        att.load(path)


def test_the_plans_take_each_group_out_alone_then_one_after_another():
    p = att.plans()
    assert p[0] == ("extracted", ())
    assert [r for _, r in p[1:1 + len(att.GROUPS)]] == [(g,) for g in att.GROUPS]
    steps = [r for _, r in p[1 + len(att.GROUPS):]]
    assert steps[-1] == tuple(att.GROUPS) and all(len(b) == len(a) + 1 and b[:-1] == a
                                                  for a, b in zip([(list(att.GROUPS)[0],)] + steps, steps))
    assert len({n for n, _ in p}) == len(p), "every plan has its own name (its own run folder)"


# --- on the built lane -----------------------------------------------------------------------------------------------

def test_the_built_lane_every_parasitic_in_one_group_and_two_gate_resistors_a_signal_finger(built):
    """Every parasitic falls in one group; the gate-R group is the gate poly of the signal fingers: each finger's
    gate node reached from both of its contacted ends (issue 36), so two resistors a finger and nothing else."""
    rc = built.out / built.rc_corners["ngspice()"]["netlist"]
    rcn, fields = extraction._elements(rc)
    of = extraction.net_names(fields)
    n = config.design()["stages"]
    cl = att.classify(fields, of, n)
    parasitics = [i for i, f in enumerate(fields) if f and f[0][0] in "RC" and len(f) == 4]
    assert sorted(cl.group) == parasitics
    signal = {x for p in att.signal_pairs(n) for x in p}
    fingers = [f for f in rcn.devices if extraction._model_at(f) == 5 and of[f[2]] in signal]
    # in_pair 16 fingers a side in every stage, pre_driver 12 a side, out_stage 16 a side (the cells' drawings)
    assert len(fingers) == 2 * (16 * n + 12 + 16)
    gate_r = [fields[i] for i in cl.members("gate-R")]
    assert len(gate_r) == 2 * len(fingers)
    per_node = {f[2]: sum(r[1] == f[2] or r[2] == f[2] for r in gate_r) for f in fingers}
    assert set(per_node.values()) == {2}, {n: k for n, k in per_node.items() if k != 2}
    totals = att.group_totals(rc, n)
    assert sum(t["count"] for t in totals.values()) == len(parasitics)
    c_all = sum(extraction._value(fields[i][3]) for i in parasitics if fields[i][0][0] == "C")
    assert sum(t["sum"] for g, t in totals.items() if g.endswith("-C")) == pytest.approx(c_all, rel=1e-12)


def test_stage_responses_multiply_to_the_chain_the_chain_bench_measures(signoff):
    """The schematic lane at tt, code 7: the stages' deck (every stage's output) against the chain bench's own deck
    (the last stage's only), two runs: the chain's bandwidth, peaking and gain agree, and the stages' gains add to it."""
    tt = signoff[0]
    r_st, r_ch = ngspice.run_all([att.stages_job(tt, None, [7], "tt-test-stages"),
                                  chain_bw.lane_job(tt, None, [7], tag="tt-test-chain")])
    st, = att.stages_measure(r_st)
    ch, = chain_bw.lane_measure(r_ch)
    assert st["chain_bw"] == pytest.approx(ch["bw"], rel=0.01)
    assert st["chain_peak_db"] == pytest.approx(ch["peak_db"], abs=0.05)
    n = config.design()["stages"]
    assert sum(s["gain_db"] for s in st["stages"][:n]) == pytest.approx(ch["gain_db"], abs=0.05)
    assert all(s["bw"] > st["chain_bw"] for s in st["stages"][:n]), "each stage is faster than the stages in a row"
    # the chain's delay (its phase slope at 100 MHz) between 0 and one bit. On the two-stage lane each
    # active-inductor load's zero lies below its poles, so at code 7 the chain leads there (about -11 ps): a listed
    # miss (spec/open.yaml chain-delay-leads) while it does
    listed("chain-delay-leads", not 0 < st["delay_s"] < 1 / config.bit_rate(),
           f"the chain's phase slope at 100 MHz: {st['delay_s'] * 1e12:+.1f} ps")


@pytest.mark.parametrize("text", ["ff-40=2", "ss85=", "ss85=16", "ss85=2:x", "tt"])
def test_change_codes_that_name_no_asked_corner_or_no_code_are_refused(signoff, text):
    with pytest.raises(DialPeakError, match="--change-codes"):
        att.change_codes(text, signoff[:2])
    assert att.change_codes("ss85=2:4, tt=6", signoff[:2]) == {"ss85": [2, 4], "tt": [6]}
    assert att.change_codes("", signoff[:2]) == {}


def test_the_tables_keep_the_other_codes_out_of_the_shares():
    cases = [case("schematic", "ss85", 80.0, 0.10), case("extracted", "ss85", -10.0, 0.45),
             case("change: x", "ss85", 30.0, 0.30)]
    more = att.Case("change: x", "ss85", 6, eye_pct=50.0, dj_ui=0.2, main=False)
    table = "\n".join(att.table_lines(cases + [more], ["ss85"]))
    assert "| change: x | 30.0 | +44 % | 0.300 | +43 % |" in table, table
    assert "50.0" not in table
    changes = "\n".join(att.change_lines(cases + [more], ["ss85"]))
    assert "| change: x | 30.0 / 0.300 | 50.0 / 0.200 |" in changes, changes
    assert att.shares(cases + [more], "ss85")["change: x"] == pytest.approx(40 / 90)


def test_the_splits_of_a_group_partition_it_and_name_the_driving_stage():
    assert att._driving_tail(("a1p", "x1_tail"), "sig-tail-C") and not att._driving_tail(("a1p", "x2_tail"), "")
    assert att._driving_tail(("x2_tail", "a2n"), "") and not att._driving_tail(("a2n", "w_1_2"), "")
    assert att._driving_tail(("bp", "w_1_2"), "") and not att._driving_tail(("bp", "s"), "")
    assert att._driving_tail(("outp", "s"), "") and not att._driving_tail(("inp", "x1_tail"), "")
    for nets in (("x1_g4", "vdd"), ("vctrl", "x2_g3"), ("vtb", "vss"), ("x1_tail", "vdd"), ("vctrl", "x1_tail")):
        hits = [f for f in (att._follower, att._vctrl_bias, att._tails) if f(nets, "bias-C")]
        assert len(hits) == 1, (nets, hits)
    assert att._follower(("vctrl", "x2_g3"), "") and att._vctrl_bias(("vctrl", "x1_tail"), "")
