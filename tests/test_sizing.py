"""The sizing model (benches/sizing.py): candidates read whole or refused in one line, the leaf cells' sizes changed
where named and nowhere else, a build's wiring put on any stage count by the stated role rule, and the model lane of
the committed cells the same circuit as the xschem lane."""
from pathlib import Path

import numpy as np
import pytest

from dial_peak import config, gates, ngspice
from dial_peak.benches import sizing
from dial_peak.compile import structure
from dial_peak.config import DialPeakError


# --- candidates -------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("raw, words", [
    ({"stages": 3, "colour": 1}, "unknown key"),
    ({"stages": 0}, "stages must be"),
    ({"stages": 3.0}, "stages must be"),
    ({"stages": True}, "stages must be"),
    ({"stages": 3, "sizes": {"nocell": {"M1": {"W": 1}}}}, "no leaf cell nocell"),
    ({"stages": 3, "sizes": {"in_pair": {"M1": {"X": 1}}}}, "unknown size X"),
    ({"stages": 3, "sizes": {"in_pair": {"M1": {"W": -1}}}}, "a positive number"),
    ({"stages": 3, "sizes": {"in_pair": {"M1": {"nf": 2.5}}}}, "whole"),
    ({"stages": 3, "sizes": {"in_pair": {"M1": {"W": "84"}}}}, "a positive number"),
    ({"stages": 3, "drop": ["in_pair"]}, "may be left out"),
    ({"stages": 3, "stage_c": 0}, "a positive factor"),
    ({"stages": 3, "stage_c": -1.5}, "a positive factor"),
    ({"stages": 3, "stage_c": "2"}, "a positive factor"),
    ("three", "a mapping"),
])
def test_a_bad_candidate_is_one_clear_error(raw, words):
    with pytest.raises(DialPeakError, match=words):
        sizing.candidate("c", raw)


def test_candidates_file_refusals(tmp_path):
    bad = tmp_path / "c.yaml"
    bad.write_text("candidates: [1, 2\n")
    with pytest.raises(DialPeakError, match="cannot be read as YAML"):
        sizing.load_candidates(bad)
    bad.write_text("other: {}\n")
    with pytest.raises(DialPeakError, match="a mapping 'candidates'"):
        sizing.load_candidates(bad)
    with pytest.raises(DialPeakError, match="cannot be read"):
        sizing.load_candidates(tmp_path / "missing.yaml")


def test_the_committed_candidates_read_whole():
    cands = sizing.load_candidates(sizing.CANDIDATES)
    assert {c.stages for c in cands} >= {2, 3, 4, 5}
    chosen = [c for c in cands if c.name == sizing.CHOSEN]
    assert len(chosen) == 1 and chosen[0].stages == config.design()["stages"]


# --- the leaf cells with a candidate's sizes ---------------------------------------------------------------------

def test_leaf_body_changes_the_named_device_only():
    base = sizing.leaf_body("in_pair").splitlines()
    got = sizing.leaf_body("in_pair", {"M1": {"W": 70, "nf": 10}}).splitlines()
    diff = [(a, b) for a, b in zip(base, got) if a != b]
    assert len(diff) == 1 and diff[0][1].startswith("XM1 ") and " W=70 " in diff[0][1] and " nf=10 " in diff[0][1]
    assert len(base) == len(got)


def test_leaf_body_refuses_a_device_the_cell_lacks():
    with pytest.raises(DialPeakError, match="no device XM9"):
        sizing.leaf_body("in_pair", {"M9": {"W": 1}})


# --- the wiring put on N stages ----------------------------------------------------------------------------------

def _wiring(stages=4):
    """A made-up build of `stages` stages: each stage net a<k>p to vss k fF, to its complement 10 fF, to the next
    stage's tail 1 fF; bp to vss 5 fF."""
    pairs = {}
    for k in range(1, stages + 1):
        pairs[(f"a{k}p", "vss")] = k * 1e-15
        pairs[(f"a{k}n", f"a{k}p")] = 10e-15
        if k < stages:
            pairs[(f"a{k}p", f"x{k + 1}_tail")] = 1e-15
    pairs[("bp", "vss")] = 5e-15
    return sizing.Wiring(Path("made-up"), stages, pairs, 0.0)


def _c(pairs, a, b):
    return pairs.get((a, b) if a < b else (b, a), 0.0)


@pytest.mark.parametrize("n", [2, 3, 5])
def test_role_map_last_stage_from_the_built_last_others_the_mean_of_the_inner(n):
    m = sizing.role_map(_wiring(4), n)
    inner = (1 + 2 + 3) / 3 * 1e-15
    for k in range(1, n):
        assert _c(m, f"a{k}p", "vss") == pytest.approx(inner)
        assert _c(m, f"a{k}p", f"x{k + 1}_tail") == pytest.approx(1e-15)    # the stage offset kept
    assert _c(m, f"a{n}p", "vss") == pytest.approx(4e-15)
    assert _c(m, f"a{n}n", f"a{n}p") == pytest.approx(10e-15)
    assert _c(m, "bp", "vss") == pytest.approx(5e-15)                       # a lane net as it is
    assert not any(f"a{n + 1}" in a + b or f"x{n + 1}_" in a + b for a, b in m)


def test_role_map_as_built_is_the_build_itself_and_refuses_another_count():
    w = _wiring(4)
    assert sizing.role_map(w, 4, as_built=True) == w.pairs
    with pytest.raises(DialPeakError, match="the build has 4 stages, the model 3"):
        sizing.role_map(w, 3, as_built=True)


def test_a_coupling_to_a_stage_the_model_lacks_goes_to_vss():
    w = sizing.Wiring(Path("x"), 2, {("a2p", "x3_tail"): 2e-15, ("a1p", "vss"): 1e-15, ("a2p", "vss"): 1e-15}, 0.0)
    m = sizing.role_map(w, 2)
    assert _c(m, "a2p", "vss") == pytest.approx(3e-15)


# --- the model lane is the xschem lane at the committed sizes ------------------------------------------------------

def test_model_lane_of_the_committed_cells_is_the_xschem_lane(tmp_path):
    """The static figures of the model lane (structure at the design's stage count, no wiring, no size changed) and
    of cells/lane/lane.sch agree to the solver's precision: the generated top is the drawn lane."""
    from dial_peak.benches import lane as lane_bench
    c = config.corners("ss85")[0]
    model = sizing.model_lane(sizing.Candidate("as-drawn", config.design()["stages"]), tmp_path)
    got = [sizing.op_measure(r) for r in ngspice.run_all([sizing.op_job(model, c, "as-drawn"),
                                                          sizing.op_job(lane_bench.common_params()["LANE"], c, "xschem")])]
    for key in got[0].imod:
        assert got[0].imod[key] == pytest.approx(got[1].imod[key], rel=1e-6), key
    assert got[0].supply_a == pytest.approx(got[1].supply_a, rel=1e-6)


def test_model_lane_refuses_a_wiring_net_it_lacks(tmp_path):
    w = sizing.Wiring(Path("x"), 3, {("a1p", "nonet"): 1e-15}, 0.0)
    with pytest.raises(DialPeakError, match="a net the model lacks"):
        sizing.model_lane(sizing.Candidate("c", 3), tmp_path, w, as_built=True)


def _caps(model: Path) -> dict[tuple[str, str], float]:
    out = {}
    for line in model.read_text().splitlines():
        if line.startswith("Cw"):
            f = line.split()
            out[tuple(sorted(f[1:3]))] = out.get(tuple(sorted(f[1:3])), 0.0) + float(f[3].rstrip("f"))
    return out


def test_stage_c_scales_the_pairs_on_stage_outputs_and_no_other(tmp_path):
    """stage_c 1.5: a stage output's pairs (to vss and to the next stage's tail) x 1.5, a pair of two other nets
    (bp to vss) and the tail's own pair unchanged; a factor below 1 lowers them (so the factor is not min-ed to 1)."""
    w = sizing.Wiring(Path("x"), 2, {("a1p", "vss"): 4e-15, ("a1p", "x2_tail"): 2e-15, ("bp", "vss"): 3e-15,
                                     ("vss", "x1_tail"): 5e-15}, 0.0)
    base = _caps(sizing.model_lane(sizing.Candidate("k1", 2), tmp_path, w, as_built=True))
    up = _caps(sizing.model_lane(sizing.Candidate("k15", 2, stage_c=1.5), tmp_path, w, as_built=True))
    down = _caps(sizing.model_lane(sizing.Candidate("k05", 2, stage_c=0.5), tmp_path, w, as_built=True))
    assert base[("a1p", "vss")] == pytest.approx(4.0) and base[("a1p", "x2_tail")] == pytest.approx(2.0)
    for pair, f in ((("a1p", "vss"), 1.5), (("a1p", "x2_tail"), 1.5), (("bp", "vss"), 1.0), (("vss", "x1_tail"), 1.0)):
        assert up[pair] == pytest.approx(base[pair] * f), pair
        assert down[pair] == pytest.approx(base[pair] * (0.5 if f != 1.0 else 1.0)), pair


def test_op_measure_holds_both_sides_and_a_cut_output_is_an_error(tmp_path):
    """The op deck's output read whole: the share is the on side's whichever side that is (the deck's two load
    probes swapped give the same share and Imod of the other sign: fails with min for max), and an output without a
    point, a probe or the supply current is an error, never a figure."""
    c = config.corners("tt")[0]
    r = ngspice.run_all([sizing.op_job(sizing.model_lane(sizing.Candidate("as-drawn", config.design()["stages"]),
                                                         tmp_path), c, "as-drawn")])[0]
    got = sizing.op_measure(r)
    assert all(0.9 < v <= 1.0 for v in got.share.values()) and got.imod[(15, 200)] > 8e-3 and got.supply_a > 0

    def edited(text):
        return ngspice.Result(r.job, text, r.seconds, r.dir, r.reused)

    swapped = sizing.op_measure(edited(r.stdout.replace("v.xload.vsn", "@@").replace("v.xload.vsp", "v.xload.vsn")
                                       .replace("@@", "v.xload.vsp")))
    assert swapped.share == pytest.approx(got.share)
    assert {k: -v for k, v in swapped.imod.items()} == pytest.approx(got.imod)
    cut = lambda drop: edited("\n".join(ln for ln in r.stdout.splitlines() if not drop(ln)))
    with pytest.raises(DialPeakError, match="printed no point m0 a"):
        sizing.op_measure(cut(lambda ln: ln.startswith("point m0 a-")))
    with pytest.raises(DialPeakError, match=r"no i\(v.xload.vsp\) printed"):
        sizing.op_measure(cut(lambda ln: ln.startswith("i(v.xload.vsp)")))
    with pytest.raises(DialPeakError, match=r"no i\(vdd\) printed"):
        sizing.op_measure(cut(lambda ln: ln.startswith("i(vdd)")))


def test_structure_model_counts_and_drops():
    assert len([i for i in structure.lane(5, model=True).instances if i.cell == "in_pair"]) == 5
    with pytest.raises(DialPeakError, match="only the sizing model"):
        structure.lane(structure.SUPPORTED_STAGES[0], drop=("keepalive",))
    with pytest.raises(DialPeakError, match="model of 9 stages"):
        structure.lane(9, model=True)


# --- the model against a build: the same capacitance, the eye within the gate's points ----------------------------

MODEL_CORNER = "ss85"


def test_the_model_gives_the_eye_of_the_builds_own_lumped_extraction(built, tmp_path):
    """The model lane at the build's own stage count, each stage its own wiring (as_built), against the build's lumped
    extraction (its extracted devices, every resistor shorted: lane_c_magic.spice at the corner's paired R-C corner)
    in the same deck, at ss/85 C, 8 mA, at the extracted lane's pick (tests/plans.py): within the sizing_model gate."""
    from plans import PEX_PICKS
    from dial_peak import pex
    from dial_peak.benches import eye, modulation
    c = config.corners(MODEL_CORNER)[0]
    code, mcode = PEX_PICKS[(c.name, "8 mA")], config.design()["mod_codes"]["imod_8ma"]
    w = sizing.wiring_from_build(built.out, c)
    model = sizing.model_lane(sizing.Candidate("as-built", w.stages), tmp_path, w, as_built=True)
    lumped = pex.lane_wrapped(pex.lane_rc(built.out, c).parent / "lane_c_magic.spice", built.out / "lane.spice",
                              config.rc_style(c), c.name, tmp_path / "lumped", need=("capacitors",))
    runs = ngspice.run_all([eye.job(c, code, mcode, tag=f"{c.name}-model-{code}", extra={"LANE": model}),
                            eye.job(c, code, mcode, tag=f"{c.name}-lumped-{code}", extra={"LANE": lumped}),
                            *modulation.jobs([c], codes=[mcode], lane=lumped, tag="-lumped")])
    e_model, e_lumped = eye.measure(runs[0]), eye.measure(runs[1])
    imod = modulation.measure(runs[2])["imod"][0]
    check = gates.sizing_model(eye.height_pct(e_model, imod), eye.height_pct(e_lumped, imod), corner=c.name,
                               cond=f"peaking code {code}, 8 mA")
    assert check.ok, check.measured
    assert w.to_vss_f > 0 and len(w.pairs) > 100


# --- dial-peak stages: its inputs refused in one line, its short form run whole ----------------------------------

@pytest.mark.parametrize("text", ["0.3:0.2:0.1", "0.3:0.4:0", "a,b", "2.0", ""])
def test_bad_vctrl_grids_are_refused(text):
    from dial_peak import stage_count
    with pytest.raises(DialPeakError, match="--vctrl"):
        stage_count.parse_vctrls(text)
    assert stage_count.parse_vctrls("0.3:0.4:0.05") == [0.3, 0.35, 0.4]


def test_stages_command_refuses_bad_input_in_one_line(tmp_path, built):
    import os
    import subprocess
    import sys
    bad = tmp_path / "c.yaml"
    bad.write_text("candidates: {x: {stages: 0}}\n")
    for args, says in ((["--candidates", str(bad)], "stages must be"),
                       (["--only", "nosuch"], "no candidate nosuch"),
                       (["--vctrl", "x"], "--vctrl")):
        r = subprocess.run([sys.executable, "-m", "dial_peak.cli", "stages", "--build", str(built.out),
                            *[a.strip() for a in args]], capture_output=True, text=True, env=dict(os.environ))
        assert r.returncode != 0 and says in r.stderr and "Traceback" not in r.stderr, r.stderr
    r = subprocess.run([sys.executable, "-m", "dial_peak.cli", "stages", "--build", str(tmp_path / "nobuild")],
                       capture_output=True, text=True, env=dict(os.environ))
    assert r.returncode != 0 and "not a finished build" in r.stderr and "Traceback" not in r.stderr, r.stderr


def test_stage_count_short_form_on_the_build(built, signoff):
    """The chosen cells at ss/85 C on the CI's build, two Vctrl and both Imods, with and without the build's R: every
    figure of the table's row read (eye at the trim's pick, Imod at both amplitudes, the switching share, power, the
    least current source), and the resistance costs eye, never adds it."""
    from dial_peak import stage_count
    c = [x for x in signoff if x.name == "ss85"]
    cand = [x for x in sizing.load_candidates(sizing.CANDIDATES) if x.name == sizing.CHOSEN]
    rows = stage_count.run(cand, built.out, c, [0.55, 0.6], with_r=True)
    assert len(rows) == 2 and {r.with_r for r in rows} == {False, True}
    lines = stage_count.table_lines(rows)
    assert len(lines) == 4 and all(line.count("|") == lines[0].count("|") for line in lines)
    bare, wired = sorted(rows, key=lambda r: r.with_r)
    for r in rows:
        assert set(r.points) == set(stage_count._mcodes()) and all(len(p) == 2 for p in r.points.values())
        assert r.static.imod[(15, 200)] > r.static.imod[(15, sizing.VPPD_LOW)] > r.static.imod[(0, 200)] > 0
        assert 0.5 < r.static.share[(15, 200)] <= 1 and r.least_source.margin > 0
    m8 = stage_count._mcodes()[0]
    assert max(q.height_pct for q in wired.points[m8]) < max(q.height_pct for q in bare.points[m8])
