"""The hand analysis of the chain with the layout's wiring (hand_wiring.py): its nodal solve against closed forms on
made-up devices, the half-circuit capacitance rule, the drive-to-load resistance on a made-up R-C netlist, and the
hold against the model lane's own .ac at tt and ss/85 C on the committed cells."""
from pathlib import Path

import numpy as np
import pytest

from dial_peak import config, hand_wiring as hw
from dial_peak.config import DialPeakError


def _dev(gm=0.0, gds=0.0, caps=None, cgso=0.0, cgdo=0.0):
    """A made-up device: only the charge derivatives named in caps {(X, Y): C_XY}, the body row by conservation."""
    c = {(x, t): 0.0 for x in "dgs" for t in "dgsb"}
    c.update(caps or {})
    for t in "dgsb":
        c[("b", t)] = -(c[("g", t)] + c[("d", t)] + c[("s", t)])
    return hw.Device(gm, gds, 0.0, 1e-4, c, cgso, cgdo, 0.0, 0.0)


def _stage(gm_p=6e-3, gds_p=0.5e-3, gm_l=5e-3, gds_l=0.4e-3, g_t=1e-3, cgs_l=0.0, c_t=0.0):
    dev = {"pair": _dev(gm_p, gds_p), "load": _dev(gm_l, gds_l, cgso=cgs_l), "triode": _dev(0.0, g_t),
           "pre": _dev(1e-9, 0.0), "out": _dev(0.0, 0.0)}
    if c_t:
        dev["triode"].capbd = c_t
    return hw.StageSS("tt", 0.5, dev, 1e3)


def test_one_stage_without_peaking_is_one_pole():
    p = _stage()
    c = 100e-15
    fg = hw.figures(p, [hw.NetWiring(2 * c, 0.0)], peaking=False)      # c_half split half at drive, half at load
    g = 5e-3 + 0.4e-3 + 0.5e-3
    assert fg.stage_gain[0] == pytest.approx(6e-3 / g, rel=1e-3)
    assert fg.bw_hz == pytest.approx(g / (2 * np.pi * 2 * c), rel=0.02)


def test_the_load_is_fig_1b_solved_whole():
    """One stage, the follower's Cgs and the gate node's C only: the output is gm_p x Z with
    Z = (1 + s R (Cgs + Cg)) / ((gm + s Cgs)(1 + s R Cg)) (the load_z row's model), R = 1/g_t."""
    gm, cgs, cg, r = 5e-3, 20e-15, 10e-15, 1500.0
    p = _stage(gm_l=gm, gds_l=0.0, gds_p=0.0, g_t=1 / r, cgs_l=cgs, c_t=cg)
    f = np.array([1e6, 1e9, 3e9, 10e9])
    v = hw.chain(p, [hw.NetWiring(0.0, 0.0)], f)[:, 0, 1]
    s = 2j * np.pi * f
    z = (1 + s * r * (cgs + cg)) / ((gm + s * cgs) * (1 + s * r * cg))
    assert np.allclose(np.abs(v), 6e-3 * np.abs(z), rtol=1e-3)


def test_wiring_resistance_slows_the_stage():
    p = _stage()
    fast = hw.figures(p, [hw.NetWiring(100e-15, 0.0)] * 2, peaking=False)
    slow = hw.figures(p, [hw.NetWiring(100e-15, 2000.0)] * 2, peaking=False)
    assert slow.bw_hz < fast.bw_hz and slow.gain_db == pytest.approx(fast.gain_db, abs=1e-4)


def test_half_circuit_counts_the_complement_twice():
    pairs = {("a1n", "a1p"): 10e-15, ("a1p", "vss"): 3e-15, ("a1p", "x2_tail"): 2e-15, ("a2p", "vss"): 99e-15}
    assert hw.half_circuit_c(pairs, "a1p") == pytest.approx(25e-15)
    assert hw.half_circuit_c(pairs, "a1n") == pytest.approx(20e-15)


RC = """* made-up R-C netlist
.subckt lane_flat a1p a1n vss
X0 a1p.t1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 a1n.t1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X2 vss a1p.t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X3 vss a1n.t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
R0 a1p.t1 a1p.n1 10
R1 a1p.n1 a1p.t2 30
R2 a1n.t1 a1n.t2 50
C0 a1p.n1 vss 1f
.ends
"""


def test_drive_to_load_resistance_of_each_side(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(RC)
    assert hw.stage_resistance(rc, 1) == [pytest.approx((40.0 + 50.0) / 2)]


def test_a_stage_net_without_a_load_is_an_error(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(RC.replace("X3 vss a1n.t2 vss vss", "X3 vss g1 vss vss"))
    with pytest.raises(DialPeakError, match="a1n has no load"):
        hw.stage_resistance(rc, 1)


def test_a_missing_print_is_an_error():
    with pytest.raises(DialPeakError, match="printed no"):
        hw.device({"_label": "0.5"}, "xdut.xpair.xm2", hw.NF)


# --- on the built lane: the hand chain held against the model lane -------------------------------------------------

def test_hand_chain_with_the_builds_wiring_is_held_against_the_model(built, signoff):
    """milestone.wiring on the CI's build: the chain of 2-5 stages predicted with and without the wiring's R, and
    the design's chain held against the model lane's own .ac at the gate's corners, every Vctrl of the design's
    range, within the hand_wiring gate."""
    from dial_peak import gates, milestone
    preds, held, checks = milestone.wiring(signoff, built.out)
    want = gates.gate_spec("hand_wiring")["corners"]
    assert {h.corner for h in held} == set(want) and len(held) == len(want) * len(config.design()["vctrl_range"])
    assert {(p.corner, p.stages, p.with_r) for p in preds} == {(c.name, n, r) for c in signoff
                                                              for n in milestone.WIRING_COUNTS for r in (False, True)}
    assert all(c.ok for c in checks), [(c.figure, c.measured) for c in checks]
    # the wiring's resistance slows every chain, never speeds one up
    for p in preds:
        if p.with_r:
            bare = next(q for q in preds if (q.corner, q.stages, q.with_r) == (p.corner, p.stages, False))
            assert p.nopeak.bw_hz < bare.nopeak.bw_hz, (p.corner, p.stages)
