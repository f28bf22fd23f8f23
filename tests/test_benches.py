"""Benches at tt, ss/85 C and ff/-40 C held against the table; each assertion can fail."""
import pytest

from dial_peak import config, gates, hand, netlist, ngspice
from dial_peak.benches import chain_bw, load_z
from open_rows import hold, listed


@pytest.fixture(scope="module")
def benches(signoff):
    """The module's three benches asked for at once (ngspice.batch): their runs share the workers."""
    return ngspice.batch({"load_z": lambda: load_z.run(signoff), "chain": lambda: chain_bw.run(signoff),
                          "hand": lambda: hand.run(signoff)})


@pytest.fixture(scope="module")
def load_z_run(benches):
    return benches["load_z"]


@pytest.fixture(scope="module")
def chain_run(benches):
    return benches["chain"]


@pytest.fixture(scope="module")
def hand_run(benches):
    return benches["hand"]


def test_load_impedance_within_limit(load_z_run):
    meas, checks = load_z_run
    limit = config.spec_row("load_z")["limit"]["max"]
    assert len({m["vctrl"] for m in meas}) >= 3
    for m in meas:
        assert m["f"][0] <= 1e7 * 1.01 and m["f"][-1] >= 5e9 * 0.99
        assert m["max_err_pct"] <= limit, f"{m['tag']}: {m['max_err_pct']:.1f} %"
    assert all(c.ok for c in checks)


def test_eq3_as_printed_is_caught_where_r_is_large(load_z_run):
    """The check can fail: Eq. 3 as printed (no Cgs current) leaves the limit at the top of the Vctrl span."""
    meas, _ = load_z_run
    limit = config.spec_row("load_z")["limit"]["max"]
    assert max(m["eq3_err_pct"] for m in meas) > limit


GAIN_MISS = "chain-gain-below-unity"      # spec/open.yaml: the two-stage chain's small-signal gain at tt and ff-40


def test_peaking_widens_bandwidth_at_every_corner(chain_run, signoff):
    """At every corner the row's check is the figure's: the widest Vctrl of design.yaml vctrl_range within the in-band
    peaking bound at least 1.2 x the unpeaked chain; a failing corner is a listed miss (spec/open.yaml)."""
    meas, checks = chain_run
    assert [c.corner for c in checks] == [c.name for c in signoff]
    for c, check in zip(signoff, checks):
        ref = next(m for m in meas if m["corner"] == c.name and not m["peaked"])
        best = chain_bw.best_peaked(meas, c.name, config.design()["max_inband_peaking_db"])
        assert sorted(m["vctrl"] for m in meas if m["corner"] == c.name and m["peaked"]) == \
            config.design()["vctrl_range"]
        assert check.ok == (best is not None and best["bw"] >= 1.2 * ref["bw"]), (c.name, check.measured)
    hold(checks)


def test_the_chain_still_amplifies(chain_run, signoff):
    """Small-signal gain has to stay above unity at every Vctrl of every corner: without the milestone's pfet
    bleeders (which wrecked the large-signal eye) the stage gain is gm(pair)/gm(load). The swing the output needs is
    held by the lane's modulation and eye benches (test_lane.py) and the out_switching gate, which switch the output
    stage fully. Where it does not, a listed miss (spec/open.yaml chain-gain-below-unity)."""
    meas, _ = chain_run
    flat = []
    for c in signoff:
        gains = [m["gain_db"] for m in meas if m["corner"] == c.name and m["peaked"]]
        assert len(gains) == len(config.design()["vctrl_range"])
        if not min(gains) > 0:
            flat.append(f"{c.name} {min(gains):+.2f} dB")
    listed(GAIN_MISS, bool(flat), f"the chain does not amplify at {', '.join(flat)}")


def test_best_peaked_takes_the_widest_usable_code_in_either_order():
    """The widest bandwidth among the points within the in-band peaking bound, whichever order they come in; a wider
    point past the bound, another corner's and the unpeaked reference never win (fails with min for max)."""
    pts = [{"corner": "tt", "peaked": True, "code": 3, "bw": 2.0e9, "peak_db": 0.4},
           {"corner": "tt", "peaked": True, "code": 5, "bw": 2.5e9, "peak_db": 0.9},
           {"corner": "tt", "peaked": True, "code": 7, "bw": 3.5e9, "peak_db": 1.1},
           {"corner": "tt", "peaked": False, "code": 0, "bw": 9.0e9, "peak_db": 0.0},
           {"corner": "ss85", "peaked": True, "code": 1, "bw": 4.0e9, "peak_db": 0.1}]
    for order in (pts, pts[::-1]):
        assert chain_bw.best_peaked(order, "tt", 1.0)["code"] == 5
    assert chain_bw.best_peaked(pts, "tt", 0.3) is None


def test_nopeak_reference_has_no_triode_pfet(tmp_path):
    text = netlist.without_gate_resistor(netlist.netlist_cell("gain_stage")).read_text()
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert "XM5" not in names and "XM6" not in names
    assert "VM5short" in names and "VM6short" in names


def test_hand_eq3_figures_and_headroom(hand_run):
    for c, pts in hand_run["tied"].items():
        for p in pts:
            assert p.requ == pytest.approx(1 / p.gm_load)
            assert p.lequ_eq3 == pytest.approx(p.cgs_load * p.r_pfet / p.gm_load)
        # more Vctrl -> more R -> more inductance -> less damping
        zetas = [p.zeta for p in pts]
        assert zetas == sorted(zetas, reverse=True), c
        assert pts[0].headroom_ok, f"{c}: tail or pair short of the supply row's headroom criterion"


def test_headroom_check_catches_bodies_on_ground(hand_run):
    """Planted: the same stage with load and pair bodies on ground loses the tail at ss/85 C."""
    assert not hand_run["gndbody"]["ss85"][0].headroom_ok
    assert hand_run["tied"]["ss85"][0].tail_margin > hand_run["gndbody"]["ss85"][0].tail_margin


def test_hand_chain_peaking_widens_bandwidth(hand_run):
    for c, pts in hand_run["tied"].items():
        s = hand.chain_summary(pts, config.design()["stages"], config.design()["max_inband_peaking_db"])
        assert s["best"] is not None and s["best"]["bw"] > s["bw_nopeak"], c


def test_power_and_area_budgets(hand_run):
    """The power budget under its row at every corner; the area estimate against its row, where over it a listed
    miss (spec/open.yaml area-hand-estimate: the devices' area alone x the routing factor)."""
    b = hand.budgets(hand_run["tied"], config.design()["stages"])
    assert max(b["power_w"].values()) * 1e3 <= config.spec_row("power")["limit"]["max"]
    assert 0 < b["stage_area_um2"] and b["area_mm2"] > b["routing_factor"] * config.design()["stages"] \
        * b["stage_area_um2"] * 1e-6
    hold([gates.area(b["area_mm2"], "hand", "", "estimate from device sizes")])


def test_lane_chain_response_that_does_not_read_is_an_error(tmp_path):
    """chain_bw.lane_measure: every code the run swept has its file and a -3 dB point inside the band; a flat or
    missing response is one clear error, never a figure or a code left out."""
    import numpy as np
    from dial_peak.config import DialPeakError
    job = ngspice.Job("chain_bw_lane", "probe", {"CODES": "0 1", "LANE_CELL": "lane"}, config.corners("tt")[0])
    f = np.logspace(6, np.log10(50e9), 80)
    rolled = 2.0 / np.sqrt(1 + (f / 2e9) ** 2)

    def write(code, mag):
        (tmp_path / f"chain_bw_{code}.txt").write_text("frequency mag\n" + "".join(
            f"{x:.6e} {y:.6e}\n" for x, y in zip(f, mag)))
    write(0, rolled)
    write(1, rolled)
    got = chain_bw.lane_measure(ngspice.Result(job, "", 0.0, dir=tmp_path))
    assert [m["code"] for m in got] == [0, 1] and abs(got[0]["bw"] / 2e9 - 1) < 0.02
    write(1, np.full_like(f, 2.0))
    with pytest.raises(DialPeakError, match="code 1: no -3 dB point"):
        chain_bw.lane_measure(ngspice.Result(job, "", 0.0, dir=tmp_path))
    (tmp_path / "chain_bw_1.txt").unlink()
    with pytest.raises(DialPeakError, match="wrote no chain_bw_1.txt"):
        chain_bw.lane_measure(ngspice.Result(job, "", 0.0, dir=tmp_path))


def test_a_plot_is_drawn_one_at_a_time_and_refused_outside(tmp_path, monkeypatch):
    """ngspice.batch runs benches in threads; matplotlib's text layout is not thread-safe (two log-axis plots laid
    out at once failed to parse a tick label in CI of 612d73f). Each bench's drawing holds report.PLOT_LOCK, and a
    figure saved outside a @plotting function is refused, so a new plot without it fails here and in every bench."""
    from matplotlib.figure import Figure
    from dial_peak import report
    from dial_peak.benches import eye, eye_pex, modulation
    monkeypatch.setattr(config, "BUILD_DIR", tmp_path)
    seen = []

    @report.plotting
    def draw():
        seen.append(report.PLOT_LOCK._is_owned())
        fig = Figure()
        fig.subplots().loglog([1, 10, 100], [180, 18, 1.8])
        fig.tight_layout()
        report.save_plot(fig, "probe")

    draw()
    assert seen == [True] and (tmp_path / "plots" / "probe.png").stat().st_size > 0
    with pytest.raises(config.DialPeakError, match="outside report.plotting"):
        report.save_plot(Figure(), "bare")
    assert not (tmp_path / "plots" / "bare.png").exists()
    for fn in (load_z.plot, chain_bw.plot, eye.plot_eyes, eye_pex.plot, modulation.plot):
        assert fn.__wrapped__ and fn.__module__.startswith("dial_peak.benches"), fn
