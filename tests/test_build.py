"""`dial-peak build --lanes 1`: the lane laid out whole and signed off (issue 15), and the four faults planted in
temporary copies of the finished build, each caught by its sign-off step. The build runs once (session fixture)
into the tests' build folder; every fault works on its own copy."""
import os
import subprocess
import sys

import numpy as np
import pytest
import yaml

from dial_peak import build, config, gates
from dial_peak.compile import place, structure
from dial_peak.verify import layout as verify_layout
from dial_peak.verify import lvs as verify_lvs

import planted
from open_rows import hold
from planted import CASES


def by_cond(res, text):
    got = [c for c in res.checks if text in c.cond or text in c.figure]
    assert got, [c.cond for c in res.checks]
    return got


def test_build_signs_off(built):
    """Magic and KLayout DRC 0, both LVS compares an exact match, the R-C extraction finished, the routes held:
    every check but the area row's and the stage nets' passes (test_area_measured_against_its_row and
    test_stage_nets_reported_and_held hold those)."""
    failing = [(c.figure, c.measured) for c in built.checks if c.row not in ("area", "stage_nets") and not c.ok]
    assert not failing, failing
    assert len([c for c in built.checks if c.row == "area"]) == 1
    drc = [c for c in built.checks if c.row == "drc"]
    assert len(drc) == 2 and all(c.ok for c in drc), [(c.figure, c.measured) for c in drc]
    lvs = [c for c in built.checks if c.row == "lvs"]
    assert [c.measured for c in lvs] == ["match", "match"]
    assert all(v > 0 for v in built.rc_counts.values()) and set(built.rc_counts) == {"devices", "resistors",
                                                                                       "capacitors"}


def test_build_folder(built):
    """The out folder holds the placement as data, the script, the SPICE top, the report, the picture and the
    marker written last; nothing of the temporary folder is left beside it."""
    for f in ("placement.yaml", "routes.yaml", "lane.tcl", "lane.mag", "lane.gds", "spice/lane.spice", "report.md",
              "lane.png", build.MARKER):
        assert (built.out / f).is_file(), f
    assert not list(built.out.parent.glob(f".{built.out.name}.building-*"))
    marker = yaml.safe_load((built.out / build.MARKER).read_text())
    assert marker["stages"] == config.design()["stages"] and marker["imod_bits"] == 4


def test_placement_and_top_from_one_structure(built):
    """Every instance of the structure is placed once, on the 0.46 um grid, and is an X line of the generated top;
    the layout's extracted top has the same instances (LVS matched them)."""
    lane = structure.lane()
    rows = yaml.safe_load((built.out / "placement.yaml").read_text())["instances"]
    assert sorted(r["instance"] for r in rows) == sorted(i.name for i in lane.instances)
    for r in rows:
        for v in (r["x"], r["y"]):
            assert abs(v / place.GRID - round(v / place.GRID)) < 1e-6, (r["instance"], v)
        assert r["orientation"] in place.ORIENTATIONS
    top = (built.out / "spice" / "lane.spice").read_text()
    xs = [line.split()[0] for line in top.splitlines() if line[:1] in "xX"]
    assert sorted(xs) == sorted(i.name for i in lane.instances)


def test_area_measured_against_its_row(built):
    """The outline per lane against the area row; over it, the open list holds the row with its figure."""
    a = built.area
    c = [c for c in built.checks if c.row == "area"]
    assert len(c) == 1
    assert abs(a["per_lane_mm2"] - a["width_um"] * a["height_um"] * 1e-6) < 1e-5
    assert 0 < a["routing_share"] < 1
    assert abs(sum(a["cells_um2"].values()) - a["cells_total_um2"]) < 1
    # Magic's own measure of the drawn layout lies inside the outline and fills nearly all of it
    x1, y1, x2, y2 = a["magic_bbox_um"]
    assert x1 >= 0 and y1 >= 0 and x2 <= a["width_um"] + 1e-6 and y2 <= a["height_um"] + 1e-6
    assert (x2 - x1) * (y2 - y1) >= 0.95 * a["outline_um2"]
    hold(c)             # over the row: a listed miss (xfail naming its entry); met: passes, and a stale entry fails


def test_supply_straps_within_current_density(built):
    """Every strap carrying a measured current (supply buses, trunks, cell straps, the modulation current's
    sheets) stays within the fraction of the kit's technology LEF density it is sized to, and so does each of
    its via arrays."""
    from dial_peak.compile import layout
    sized = [s for s in built.straps if "current_ma" in s]
    assert len(sized) >= 10 and any(s["current_ma"] > 8 for s in sized), built.straps
    for s in sized:
        assert s["limit"] == layout.CURRENT_DENSITY[s["layer"]], s
        assert s["density"] <= layout.DESIGN_FRACTION * s["limit"], s
        for via, n in s.get("vias", {}).items():
            assert s["current_ma"] / n <= layout.DESIGN_FRACTION * layout.VIA_CURRENT[via], (s, via)


def test_diff_routes_reported(built):
    """Each stage-to-stage differential pair is routed, its lengths reported and held by the gate."""
    lane = structure.lane()
    assert set(built.routes) == {f"{p}/{n}" for p, n in build.diff_pairs(lane)}
    for k, v in built.routes.items():
        assert v["p_um"] > 0 and v["n_um"] > 0, k


# --- the four planted faults: deliberate test bugs, patches applied to copies (tests/cases/layout_faults) ------

LAYOUT_FAULTS = CASES / "layout_faults"


def _layout_lvs(work, leaves):
    """Magic's step on the copy (LVS netlist, full DRC, GDS), which must run whole, then LVS against the top."""
    so = verify_layout.signoff(build.TOP, work, leaves, steps=("magic",))
    assert so.layout_netlist is not None and not so.problems and so.magic_drc >= 0, so.error
    return verify_lvs.compare_layout_to_top(so.layout_netlist, work / f"{build.TOP}_layout_ref.spice", work / "lvs",
                                            build.TOP)


def test_unpatched_copy_signs_off(built, tmp_path):
    """The copy the layout faults are planted in, unpatched: LVS of the layout against the top matches and both
    DRC decks are clean, so what the faults' tests catch is the fault."""
    work = tmp_path / "copy"
    leaves = planted.layout_copy(built.out, work)
    so = verify_layout.signoff(build.TOP, work, leaves, steps=("magic", "klayout"))
    assert so.magic_drc == 0 and so.klayout_drc == 0, so.error
    assert verify_lvs.compare_layout_to_top(so.layout_netlist, work / f"{build.TOP}_layout_ref.spice",
                                            work / "lvs", build.TOP) == "match"


@pytest.mark.parametrize("fault", ["vctrl_to_vdd", "strap_open"])
def test_fault_in_the_lane_fails_lvs(built, tmp_path, fault):
    """vctrl_to_vdd: Vctrl shorted to VDD inside stage 1's triode resistor; strap_open: the a1p strap opened at the
    next stage's input. LVS of the layout against the generated top must answer "netlists do not match"."""
    work = tmp_path / fault
    leaves = planted.layout_copy(built.out, work)
    planted.apply(LAYOUT_FAULTS / f"{fault}.patch", work)
    assert _layout_lvs(work, leaves) == "netlists do not match"


# The requirement's "Vctrl shorted to VDD in layout: LVS and bandwidth both fail": the LVS half is above; the
# bandwidth half runs the chain-bandwidth bench (chain_bw.lane_run) on the faulted copy's own R-C extraction at tt
# beside the lane as built, extracted the same way.
SHORT_CORNER = "tt"
CHAIN_OUT = tuple(f"a{config.design()['stages']}{s}" for s in "pn")   # the chain bench's probes: the last stage's outputs


@pytest.fixture(scope="module")
def vctrl_short_bw(built, tmp_path_factory):
    """The faulted copy extracted (Magic: LVS netlist, DRC, R-C at tt's R-C corner, with the build's drive points on
    every inner net that is still a net of its own: Vctrl is VDD here, and a second port label on the vdd net ends
    Magic's extresist, 'Ports "vctrl" and "vdd" are electrically shorted', exit -11), wrapped as the benches include
    an extracted lane; then the chain bench on it and on the lane as built (its R-C netlist at the same corner),
    asked for at once. A tool failure anywhere fails the fixture, never passes as a caught fault."""
    from dial_peak import ngspice, pex
    from dial_peak.benches import chain_bw
    corner = config.corners(SHORT_CORNER)[0]
    work = tmp_path_factory.mktemp("vctrl_short")
    leaves = planted.layout_copy(built.out, work)
    planted.apply(LAYOUT_FAULTS / "vctrl_to_vdd.patch", work)
    drive = [p for p in built.rc_drive if p[0] != "vctrl"]
    assert len(drive) == len(built.rc_drive) - 1, built.rc_drive
    so = verify_layout.signoff(build.TOP, work, leaves, steps=("magic", "rc"), ref=(work / f"{build.TOP}_ref.spice",
                                                                                     build.TOP), rc_drive=drive)
    assert not so.problems and so.rc is not None and so.rc.ok, so.error
    style = config.rc_style(corner)
    faulted = pex.lane_wrapped(so.rc_netlist, so.layout_netlist, style, corner.name, work / "pex" / "lane_rc",
                               nets=CHAIN_OUT)
    return ngspice.batch({
        "fault": lambda: chain_bw.lane_run([corner], {corner.name: faulted}, tag="-vctrl-short"),
        "as built": lambda: chain_bw.lane_run([corner], {corner.name: pex.lane_extracted(built.out, corner)}),
    })


def test_fault_vctrl_shorted_to_vdd_fails_the_chain_bandwidth(vctrl_short_bw):
    """Vctrl at VDD turns every triode pfet off: the follower gates float, so the loads lose their peaking (and the
    peaking DAC its hold on them) and the chain's bandwidth collapses. The chain-bandwidth row must fail on the
    faulted copy; every code of the faulted copy ran, none of them moves its response, and its widest bandwidth
    is under half the narrowest of the lane as built, extracted alike. The lane as built is held to the row as
    well: on the two-stage lane it misses it too (no code within the in-band peaking bound at tt, spec/open.yaml
    chain-bw-extracted), a listed miss; the fault's collapse is what tells the two apart."""
    fmeas, (fcheck,) = vctrl_short_bw["fault"]
    nmeas, (ncheck,) = vctrl_short_bw["as built"]
    assert not fcheck.ok and fcheck.bench == "chain-bw-pex", (fcheck.measured, fcheck.margin)
    peaked = [m for m in fmeas if m["peaked"]]
    assert sorted(m["code"] for m in peaked) == list(range(16))
    bws = np.array([m["bw"] for m in peaked])
    assert np.all(np.isfinite(bws)) and bws.max() / bws.min() < 1.01, bws
    built_bws = [m["bw"] for m in nmeas if m["peaked"]]
    assert len(built_bws) == 16 and bws.max() < 0.5 * min(built_bws), (bws.max(), min(built_bws))
    hold([ncheck])


def test_fault_spacing_in_output_stage(built, tmp_path):
    """A met2 bar 0.07 um from two met2 straps inside the output stage's copy: both decks ran whole and both name
    the met2 spacing rule (Magic met2.2, KLayout m2.2) and no other."""
    work = tmp_path / "gap"
    leaves = planted.layout_copy(built.out, work)
    planted.apply(LAYOUT_FAULTS / "out_stage_gap.patch", work)
    so = verify_layout.signoff(build.TOP, work, leaves, steps=("magic", "klayout"))
    assert not so.problems, so.error
    assert so.magic_drc > 0 and [r.split(" ", 1)[1] for r in so.magic_rules] == ["Metal2 spacing < 0.14um (met2.2)"], \
        so.magic_rules
    assert so.klayout_drc > 0 and so.klayout_rules == ["m2.2"], so.klayout_rules


def test_fault_swapped_nets_in_top(built, tmp_path):
    work = tmp_path / "swap"
    planted.layout_copy(built.out, work)
    planted.apply(LAYOUT_FAULTS / "swapped_nets.patch", work)
    assert verify_lvs.compare_top_to_schematic(work / f"{build.TOP}_ref.spice", work / "lvs", build.TOP) == "netlists do not match"


def test_a_layout_fault_that_no_longer_applies_fails(built, tmp_path):
    """The via strap_open erases, moved in the copy first: the patch must fail to apply, never plant nothing."""
    work = tmp_path / "moved"
    planted.layout_copy(built.out, work)
    mag = work / f"{build.TOP}.mag"
    line = next(ln for ln in (LAYOUT_FAULTS / "strap_open.patch").read_text().splitlines() if ln.startswith("-rect"))
    text = mag.read_text()
    assert line[1:] + "\n" in text
    mag.write_text(text.replace(line[1:] + "\n", line[1:].replace("rect ", "rect 1") + "\n", 1))
    with pytest.raises(planted.NotApplied, match="does not apply"):
        planted.apply(LAYOUT_FAULTS / "strap_open.patch", work)


# --- bad input: one line, non-zero exit, no traceback ---------------------------------------------------------

def _cli(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "dial_peak.cli", "build", *args], capture_output=True, text=True,
                          cwd=cwd, env=dict(os.environ))


@pytest.mark.parametrize("args, says", [
    (["--lanes", "0"], "--lanes 0"),
    (["--stages", "3"], "support 2, 4 gain stages"),
    (["--imod-bits", "5"], "have 4 bits"),
])
def test_bad_sizes_refused(args, says, tmp_path):
    r = _cli(*args, "--out", str(tmp_path / "x"))
    assert r.returncode != 0 and says in r.stderr and "Traceback" not in r.stderr, r.stderr
    assert not (tmp_path / "x").exists()


def test_out_folder_holding_something_else_refused(tmp_path):
    (tmp_path / "mine").mkdir()
    (tmp_path / "mine" / "notes.txt").write_text("mine")
    r = _cli("--out", str(tmp_path / "mine"))
    assert r.returncode != 0 and "holds something else" in r.stderr and "Traceback" not in r.stderr, r.stderr
    assert (tmp_path / "mine" / "notes.txt").read_text() == "mine"


def test_unwritable_place_refused(tmp_path, monkeypatch):
    """An out folder whose parent cannot be written (CI runs as root, which writes anywhere: the permission is
    reported as denied here), or whose parent is a file: one line each."""
    monkeypatch.setattr(os, "access", lambda *a, **k: False)
    with pytest.raises(config.DialPeakError, match="not writable"):
        build.check_out_folder(tmp_path / "drv")
    monkeypatch.undo()
    (tmp_path / "afile").write_text("x")
    r = _cli("--out", str(tmp_path / "afile" / "drv"))
    assert r.returncode != 0 and "Traceback" not in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_out_folder_under_folders_not_yet_made_accepted(tmp_path):
    """On a clean clone neither build/ nor build/tests/ exists yet: the nearest existing folder is the one that
    must be writable, and the folders below it are made."""
    build.check_out_folder(tmp_path / "a" / "b" / "drv")


def test_interrupted_build_leaves_no_finished_folder(tmp_path, monkeypatch):
    """A build stopped part-way (here: the placement step raises) leaves neither the out folder nor its
    temporary folder."""
    def stop(*a, **k):
        raise KeyboardInterrupt
    monkeypatch.setattr(build, "_build", stop)
    with pytest.raises(KeyboardInterrupt):
        build.run(tmp_path / "drv", 1, 4, 4)
    assert not (tmp_path / "drv").exists()
    assert not list(tmp_path.glob(".drv.building-*"))


# --- gate resistance of the signal devices (issue 36) -----------------------------------------------------------

SIGNAL_GATES = sorted(f"{i}.{p}" for i in [f"x{k}_xpair" for k in range(1, config.design()["stages"] + 1)]
                      + ["xpre", "xout"] for p in ("inp", "inn"))


def _ngspice_gate_r(rc_path, net: str, channel: tuple[str, str]) -> float:
    """The same resistance solved by ngspice, from the netlist's own lines read here again: the device's finger
    gates tied to one node by 0 V sources, every other terminal on the net and the net's port grounded the same
    way, 1 A into the gate node; the operating point's voltage there is the resistance."""
    import re
    text = re.sub(r"\n\+", " ", rc_path.read_text())
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n).rstrip("#")
    ports = next(ln.split()[2:] for ln in text.splitlines() if ln.lower().startswith(".subckt"))
    gates_, drive, res = [], set([net] if net in ports else []), []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and "=" not in f[4] and "=" not in f[5]:
            d, g, s, b = f[1:5]
            if base(g) == net and tuple(sorted((base(d), base(s)))) == channel:
                gates_.append(g)
            drive |= {x for x in (d, s, b) if base(x) == net}
        elif f and f[0][0] in "Rr" and len(f) == 4 and base(f[1]) == net:
            res.append((f[1], f[2], f[3]))
    names = {}
    node = lambda n: names.setdefault(n, f"n{len(names)}")
    deck = [f"* gate resistance of {net} ({'/'.join(channel)})"]
    deck += [f"R{k} {node(a)} {node(b)} {v}" for k, (a, b, v) in enumerate(res)]
    deck += [f"Vg{k} gg {node(g)} 0" for k, g in enumerate(gates_)]
    deck += [f"Vd{k} {node(d)} 0 0" for k, d in enumerate(sorted(drive))]
    deck += ["I1 0 gg 1", ".control", "op", "print v(gg)", ".endc", ".end"]
    r = subprocess.run(["ngspice", "-b"], input="\n".join(deck) + "\n", capture_output=True, text=True)
    m = re.search(r"v\(gg\)\s*=\s*([-+0-9.eE]+)", r.stdout)
    assert m, (r.stdout[-2000:], r.stderr[-2000:])
    return float(m.group(1))


def test_stage_nets_reported_and_held(built):
    """Each stage net of the lane: its routed length, and at every R-C corner its lumped capacitance and drive-to-load
    resistance, the slow R-C corner's above nominal and the fast one's below; the stage_nets gate once a net at its
    corner, a failing net listed (spec/open.yaml)."""
    lane = structure.lane()
    assert set(built.stage_nets) == set(build.stage_nets(lane)), built.stage_nets
    styles = {config.rc_style(c) for c in config.corners()}
    for net, v in built.stage_nets.items():
        assert v["route_um"] > 0 and set(v["by_rc"]) == styles, (net, v)
        c = {s: x["c_ff"] for s, x in v["by_rc"].items()}
        r = {s: x["r_ohm"] for s, x in v["by_rc"].items()}
        assert c["ngspice(lrlc)"] < c["ngspice()"] < c["ngspice(hrhc)"], (net, c)
        assert r["ngspice(lrlc)"] < r["ngspice()"] < r["ngspice(hrhc)"], (net, r)
    checks = [c for c in built.checks if c.row == "stage_nets"]
    assert sorted(c.cond.split(" ")[0] for c in checks) == sorted(built.stage_nets)
    hold(checks)


def test_stage_net_resistance_is_the_driven_gates(built):
    """A stage net's drive-to-load resistance (extraction.drive_to_load, all its gates joined) against the gate
    resistance gate's own reading of the one device it drives a side of (extraction.gate_resistance, a separate
    solve): equal within 2 ohm at nominal R-C, the route between the cells being the difference. Catches a net
    read on the wrong side or the wrong stage."""
    from dial_peak.verify import extraction
    lane = structure.lane()
    rc = built.out / f"{build.TOP}_rc.spice"
    nets = extraction.signal_gates(built.out / "spice" / f"{build.TOP}_ref.spice", build.TOP,
                                   gates.gate_spec("gate_resistance")["devices"])
    by_net = {g.gate: g.ohm for g in extraction.gate_resistance(rc, nets)}
    for net in build.stage_nets(lane):
        r = built.stage_nets[net]["by_rc"]["ngspice()"]["r_ohm"]
        assert by_net[net] <= r + 0.05 and r - by_net[net] < 2.0, (net, r, by_net[net])


def _figures(nets, at_c: dict | None = None, at_r: dict | None = None) -> dict:
    """Stage-net figures at the gate's R-C corner, every net just under its limits unless at_c / at_r moves it."""
    g = gates.gate_spec("stage_nets")
    style = config.rc_style(config.corners(g["corner"])[0])
    out = {}
    for net, role in nets.items():
        c = g["limit"]["max_ff"][role][net[-1]] - 0.1
        r = g["limit"]["max_ohm"][role][net[-1]] - 0.1
        out[net] = {"role": role, "route_um": 50.0, "by_rc": {style: {"c_ff": (at_c or {}).get(net, c),
                                                                       "r_ohm": (at_r or {}).get(net, r)}}}
    return out


@pytest.mark.parametrize("term", ["C", "R"])
def test_stage_net_gate_fails_the_one_net_past_its_limit(term):
    """Planted over the nets of a four-stage lane (both roles, both sides): one net just past its limit in one term
    while every other net sits just under: exactly that net fails; all just under: all pass."""
    nets = build.stage_nets(structure.lane(4, model=True))
    g = gates.gate_spec("stage_nets")["limit"]
    assert all(c.ok for c in build.stage_net_verdicts(_figures(nets)))
    for net, role in nets.items():
        if term == "C":
            figs = _figures(nets, at_c={net: g["max_ff"][role][net[-1]] + 0.1})
        else:
            figs = _figures(nets, at_r={net: g["max_ohm"][role][net[-1]] + 0.1})
        failing = [c.cond.split(" ")[0] for c in build.stage_net_verdicts(figs) if not c.ok]
        assert failing == [net], (term, net, failing)


def test_stage_net_without_a_figure_fails():
    """A net with no figure at the gate's R-C corner (its netlist missing or unread) fails, naming why."""
    nets = build.stage_nets(structure.lane(2, model=True))
    figs = _figures(nets)
    figs["a1p"]["by_rc"] = {}
    figs["a2n"]["by_rc"][next(iter(figs["a2n"]["by_rc"]))]["r_ohm"] = None
    got = {c.cond.split(" ")[0]: c for c in build.stage_net_verdicts(figs, {"ngspice(hrhc)": "no R-C netlist"})}
    assert not got["a1p"].ok and "no R-C netlist" in got["a1p"].measured
    assert not got["a2n"].ok and [n for n, c in got.items() if c.ok] == ["a1n", "a2p"]


def test_gate_resistance_of_every_signal_device_held(built):
    """The build's sign-off holds each signal device's gate resistance under the limit at every sign-off corner, on
    that corner's paired R-C corner's netlist: every stage's input pair, the pre-driver's and the output switches',
    both sides each, every one found at each corner, each check naming its corner and R-C corner; build.yaml and
    the report's table carry each of them."""
    checks = [c for c in built.checks if c.row == "gate_resistance"]
    assert sorted({c.corner for c in checks}) == sorted(c.name for c in config.corners()), [c.figure for c in checks]
    for corner in config.corners():
        mine = [c for c in checks if c.corner == corner.name]
        assert sorted(c.cond.split(" on ")[0] for c in mine) == SIGNAL_GATES, [c.cond for c in mine]
        assert all(c.cond.endswith(f", R-C {config.rc_style(corner)}") for c in mine), [c.cond for c in mine]
    assert all(c.ok for c in checks), [(c.figure, c.measured) for c in checks]
    report = (built.out / "report.md").read_text()
    for c in checks:
        assert f"| {c.figure} | {c.requirement} | {c.limit} | {c.measured} |" in report, c.figure


def test_gate_resistance_agrees_with_ngspice(built):
    """Each device's figure against ngspice's operating point of the same resistors (a separate reading of the
    netlist), to 0.1 %, on each sign-off corner's R-C netlist: catches a finger left out, a drain or tail resistor
    counted, the sides swapped; and the build's check at that corner carries that netlist's figure."""
    from dial_peak import pex
    from dial_peak.verify import extraction
    nets = extraction.signal_gates(built.out / "spice" / f"{build.TOP}_ref.spice", build.TOP,
                                   gates.gate_spec("gate_resistance")["devices"])
    for corner in config.corners():
        rc = pex.lane_rc(built.out, corner)
        got = extraction.gate_resistance(rc, nets)
        assert sorted(nets[g.gate] for g in got) == SIGNAL_GATES
        checked = {c.cond.split(" on ")[0]: c.measured for c in built.checks
                   if c.row == "gate_resistance" and c.corner == corner.name}
        for g in got:
            assert _ngspice_gate_r(rc, g.gate, g.channel) == pytest.approx(g.ohm, rel=1e-3), (corner.name, g.name)
            assert checked[nets[g.gate]] == f"{g.ohm:.1f} ohm", (corner.name, g.name, checked)


def test_fault_gate_one_end_fails_the_gate_resistance(tmp_path):
    """tests/cases/layout_faults/gate_one_end.patch on a copy of cells/: the input pair drawn with its second gate
    contact row taken out. DRC and LVS stay clean and the extraction holds, so only the gate resistance catches it:
    both devices over the limit."""
    from dial_peak import cells
    copy = planted.copy_cells(tmp_path, with_layout=True)
    planted.apply(LAYOUT_FAULTS / "gate_one_end.patch", tmp_path)
    cells.draw("in_pair", src=copy / "in_pair")
    r = cells.check_cell("in_pair", src=copy / "in_pair", out=tmp_path / "out")
    assert (r.magic_drc, r.klayout_drc, r.lvs, r.extracted) == (0, 0, "match", True), (r.drc_rules, r.lvs, r.error)
    assert len(r.gate_r) == 2 and not any(c.ok for c in r.gate_r), [(c.cond, c.measured) for c in r.gate_r]


def test_gate_poly_costs_the_chain_within_the_budget_of_the_limit(built, tmp_path):
    """The gate resistance limit's derivation, held on the built lane: the four-stage chain's response at 2.5 GHz
    (spec.yaml gates.gate_resistance cost: tt, peaking code 5) with the signal devices' gate poly shorted (the
    attribution's gate-R group) gains at most the budget over the lane as built, both extracted the same way. It
    also gains more than a tenth of the budget: the gate poly is in the netlist and in the group."""
    from dial_peak import ngspice, pex
    from dial_peak.benches import attribution, chain_bw
    cost = gates.gate_spec("gate_resistance")["cost"]
    corner = config.corners(cost["corner"])[0]
    style = config.rc_style(corner)
    v = attribution.variant(pex.lane_rc(built.out, corner), tmp_path / "lane_rc_variant.spice",
                            config.design()["stages"], remove=("gate-R",))
    shorted = pex.lane_wrapped(v.path, built.out / f"{build.TOP}.spice", style, corner.name,
                               tmp_path / f"lane_{config.rc_tag(style)}")
    code = cost["peaking_code"]
    runs = ngspice.run_all([chain_bw.lane_job(corner, lane, [code], tag=f"{corner.name}-{tag}", orient="extracted")
                            for tag, lane in (("as-built", pex.lane_extracted(built.out, corner)),
                                              ("gate-poly-shorted", shorted))])
    at = [20 * np.log10(np.interp(cost["freq_hz"], m["f"], m["mag"])) for r in runs for m in chain_bw.lane_measure(r)]
    assert len(at) == 2
    gain = at[1] - at[0]
    assert 0.1 * cost["budget_db"] < gain <= cost["budget_db"], (at, gain)
