"""Supply currents per leaf instance (issue 15: the layout's straps are sized for them), at tt only: the probed top
(compile/spice_top.write_probed_top) has a 0 V probe on every instance pin on vdd / vss and is otherwise write_top's
top; the bench's per-instance currents add up to what the supply delivers (and a pin that bypasses its probe is
caught by that sum); the modulation DAC and the stage tails carry the currents the other benches measured."""
import re

import pytest

from dial_peak import config, ngspice
from dial_peak.benches import supply_current
from dial_peak.compile import spice_top
from spice_text import subckt_heads


def _lane_block(text: str, name: str) -> list[list[str]]:
    block = text.split(f".subckt {name} ", 1)[1].split("\n.ends", 1)[0]
    return [ln.split() for ln in block.splitlines()[1:] if ln.strip() and not ln.startswith("*")]


@pytest.fixture(scope="module")
def probed(lane, tmp_path_factory):
    return spice_top.write_probed_top(lane, tmp_path_factory.mktemp("probed"))


@pytest.fixture(scope="module")
def tt_runs(lane, tmp_path_factory):
    """The bench at tt, and beside it the same deck with x2's load pin on vdd directly (its probe left dangling)."""
    jobs, probes = supply_current.jobs(config.corners("tt"), lane)
    good = jobs[0]
    text = good.params["LANE"].read_text()
    assert re.search(r"^x2_xload .* vdd_x2_xload ai_load$", text, flags=re.M)
    bypass = tmp_path_factory.mktemp("bypass") / "lane_probed.spice"
    bypass.write_text(re.sub(r"^(x2_xload .* )vdd_x2_xload( ai_load)$", r"\1vdd\2", text, flags=re.M))
    bad = ngspice.Job(good.bench, good.tag + "-bypass", dict(good.params, LANE=bypass), good.corner)
    return [supply_current.measure(r, probes, lane) for r in ngspice.run_all([good, bad])]


def test_probed_top_has_a_probe_on_every_supply_pin(lane, probed, tmp_path):
    text = probed.read_text()
    assert not re.search(r"^\s*\.(include|lib)\b", text, flags=re.M | re.I)       # self-contained
    subs = subckt_heads(text)
    assert set(subs) == {i.cell for i in lane.instances} | {"lane_probed"}
    assert tuple(subs["lane_probed"]) == lane.pins                                 # write_top's pins
    lines = _lane_block(text, "lane_probed")
    xs = {f[0]: f[1:] for f in lines if f[0][0] in "xX"}
    vs = {f[0]: f[1:] for f in lines if f[0][0] in "vV"}
    assert list(xs) == [i.name for i in lane.instances]
    top = spice_top.write_top(lane, tmp_path)
    plain = {f[0]: f[1:] for f in _lane_block(top.read_text(), "lane") if f[0][0] in "xX"}
    expected = set()
    for inst in lane.instances:
        pins = subs[inst.cell]
        assert len(xs[inst.name]) == len(pins) + 1, inst.name
        for k, pin in enumerate(pins):
            node, net = xs[inst.name][k], inst.nets[pin]
            assert node != "vdd" and node != "vss", f"{inst.name}.{pin} sits on {node} without a probe"
            if net in ("vdd", "vss"):
                src = f"Vp_{inst.name}_{pin}"
                assert node == f"{pin}_{inst.name}", (inst.name, pin)
                assert vs[src] == ([net, node, "0"] if net == "vdd" else [node, net, "0"]), src
                expected.add(src)
            else:
                assert node == plain[inst.name][k], (inst.name, pin)                # write_top's net otherwise
    assert set(vs) == expected
    # every stage but the first ties the triode sources to vdd: three probes there, one in stage 1 (sp / sn on the
    # offset trim)
    assert {s for s in vs if s.startswith("Vp_x1_xres")} == {"Vp_x1_xres_vdd"}
    assert lane.stages >= 2
    for k in range(2, lane.stages + 1):
        assert {s for s in vs if s.startswith(f"Vp_x{k}_xres")} == {f"Vp_x{k}_xres_{p}" for p in ("vdd", "sp", "sn")}
    assert [(p.instance, p.pin) for p in spice_top.supply_probes(lane)] == \
           [(s[3:].rsplit("_", 1)[0], s.rsplit("_", 1)[1]) for s in vs]


def test_instance_currents_add_up_to_the_supply(tt_runs):
    m, _ = tt_runs
    # every instance's vdd current together = the supply current into the lane's vdd pin
    assert m["sum_vdd"] == pytest.approx(m["ilane_vdd"], rel=0.01)
    # all of the supply's current (the lane's vdd pin, Rext into rref, the OSA load into outp / outn) returns to
    # ground through the instances' vss pins
    assert m["isupply"] == pytest.approx(m["ilane_vdd"] + m["irref"] + m["iload"], rel=0.01)
    assert m["sum_vss"] == pytest.approx(m["isupply"], rel=0.01)
    assert m["sum_vss"] == pytest.approx(m["ilane_vss"], rel=0.01)


def test_a_pin_that_bypasses_its_probe_is_caught(tt_runs):
    good, bypass = tt_runs
    assert bypass["instances"]["x2_xload"]["vdd"] == pytest.approx(0, abs=1e-9)
    assert bypass["sum_vdd"] < 0.9 * bypass["ilane_vdd"]
    assert bypass["ilane_vdd"] == pytest.approx(good["ilane_vdd"], rel=0.01)      # the circuit itself is unchanged


def test_mod_dac_carries_the_code_15_current(tt_runs):
    m, _ = tt_runs
    assert 7.5 <= m["instances"]["xmod"]["vss"] <= 9.5, m["instances"]["xmod"]


def test_every_stage_tail_carries_its_bias(tt_runs, lane):
    m, _ = tt_runs
    tails = [i.name for i in lane.instances if i.cell == "tail_src"]
    assert len(tails) == lane.stages
    for t in tails:
        # the tail (1540/0.25) mirrors the 90 um reference's 0.095 mA: about 1.5 mA at tt
        assert 1.2 <= m["instances"][t]["vss"] <= 1.8, (t, m["instances"][t])


def test_largest_takes_magnitudes_over_corners():
    meas = [{"instances": {"a": {"vdd": 1.0, "vss": -2.0}}}, {"instances": {"a": {"vdd": -3.0, "vss": 1.5}}}]
    assert supply_current.largest(meas) == {"a": {"vdd": 3.0, "vss": 2.0}}
