"""The eye transient's method (issue 44): spec/design.yaml's settling, largest step and saved vectors, and spec/
process.yaml's reduction of the R-C network, held to the reference method (bench method).

- judge (benches/method.py): one figure just past its bound at one corner, on each side, in each unit, while the rest
  hold, is a miss; just inside it holds; a row's verdict that turns is a miss; a point without a reference, a figure
  not measured, or no point at all is a miss. The bounds are the spec's (method_hold), 'alone' for one setting
  changed and 'together' for more.
- parse: bad methods and codes are refused in one line."""
import re
from pathlib import Path

import numpy as np

import pytest
from open_rows import listed

from dial_peak import config
from dial_peak.benches import method
from dial_peak.benches.method import Point
from dial_peak.config import DialPeakError
from dial_peak.verify import extraction

ALONE = {"eye_pct": 0.25, "dj_ui": 0.003, "imod_pct": 0.25, "power_pct": 0.25}
TOGETHER = {"eye_pct": 0.5, "dj_ui": 0.005, "imod_pct": 0.5, "power_pct": 0.5}


def test_hold_bounds_and_reference_are_the_specs():
    assert method.bounds("alone") == ALONE and method.bounds("together") == TOGETHER
    ref = method.reference()
    assert (ref.settle_bits, ref.tran_max_step, ref.eye_save, ref.reduce_tau_s, ref.model_lib_read,
            ref.presettle_bits) == (254, 3e-12, "all", 0.0, "whole", 0)


def test_kind_of_a_method():
    ref = method.reference()
    one, two, three, four = method.parse("step=6p,settle=64+save,presettle=238/24p+settle=16,presettle=127/12p+save")
    assert method.kind(one, ref) == "alone" and method.kind(two, ref) == "together"
    assert one.tran_max_step == 6e-12 and two.settle_bits == 64 and two.eye_save == "read"
    # a settling run with the eye run's own settling bits is one lever (the settling), with another lever two
    assert method.kind(three, ref) == "alone" and method.kind(four, ref) == "together"
    assert (three.presettle_bits, three.presettle_max_step, three.settle_bits) == (238, 24e-12, 16)


def _ref():
    out = []
    for corner, i15, eye_pct in (("tt", 8.1e-3, 45.0), ("ss85", 8.4e-3, -14.0), ("ff-40", 8.1e-3, 82.0)):
        for level in ("sch", "pex"):
            out.append(Point("reference", level, corner, 15, 5, i15, eye_pct, 0.10, 19.1e-3, eye_pct >= 70, True))
    return out


def _moved(field, corner, value, level="pex"):
    got = []
    for p in _ref():
        q = Point("x", p.level, p.corner, p.mcode, p.code, p.imod_a, p.eye_pct, p.dj_ui, p.power_w, p.eye_ok, p.dj_ok)
        if (p.corner, p.level) == (corner, level):
            setattr(q, field, value(getattr(q, field)))
        got.append(q)
    return got


@pytest.mark.parametrize("lim", [ALONE, TOGETHER], ids=["alone", "together"])
@pytest.mark.parametrize("level", ["sch", "pex"])
@pytest.mark.parametrize("corner", ["tt", "ss85", "ff-40"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("field", ["eye_pct", "dj_ui", "imod_a", "power_w"])
def test_one_figure_just_past_its_bound_at_one_corner_is_a_miss(field, side, corner, level, lim):
    key = {"eye_pct": "eye_pct", "dj_ui": "dj_ui", "imod_a": "imod_pct", "power_w": "power_pct"}[field]
    relative = field in ("imod_a", "power_w")
    move = lambda f: (lambda v: v * (1 + side * f * lim[key] / 100) if relative else v + side * f * lim[key])
    miss = method.judge(_ref(), _moved(field, corner, move(1.01), level), lim)
    assert len(miss) == 1 and corner in miss[0] and method.LEVEL_NAMES[level] in miss[0], miss
    assert method.judge(_ref(), _moved(field, corner, move(0.98), level), lim) == []


def test_a_verdict_that_turns_is_a_miss_even_inside_the_bounds():
    """ff-40 passes the eye row at 82 %: a method that reads 82 % and fails it, or ss85 failing at -14 % read as a
    pass, turns a verdict; so does a Dj verdict."""
    for field, corner in (("eye_ok", "ff-40"), ("eye_ok", "ss85"), ("dj_ok", "tt")):
        miss = method.judge(_ref(), _moved(field, corner, lambda v: not v), ALONE)
        assert len(miss) == 1 and "verdict turns" in miss[0] and corner in miss[0], miss


def test_a_point_without_reference_or_figure_and_no_point_are_misses():
    assert method.judge(_ref(), [], ALONE) == ["no point measured"]
    lone = [Point("x", "pex", "ss", 15, 5, 8e-3, 60.0, 0.2, 19.5e-3, False, False)]
    assert method.judge(_ref(), lone, ALONE) == ["extracted ss 8 mA code 5: no reference point"]
    for field in ("eye_pct", "dj_ui", "power_w", "imod_a"):
        miss = method.judge(_ref(), _moved(field, "tt", lambda v: float("nan")), ALONE)
        assert miss == ["extracted tt 8 mA code 5: a figure not measured"], (field, miss)


@pytest.mark.parametrize("text", ["", "settle=x", "step=0", "step=-3p", "reduce=q", "nosuch", "save=1", "settle=64+"])
def test_bad_methods_are_refused(text):
    with pytest.raises(DialPeakError, match="--methods"):
        method.parse(text)


@pytest.mark.parametrize("text", ["", "pex:tt=5", "pex:tt=5:6,ss85=3,ff-40=7;pex:tt=5,ss85=3,ff-40=7",
                                  "abc:tt=5,ss85=3,ff-40=7", "pex:tt=16,ss85=3,ff-40=7", "tt=5,ss85=3,ff-40=7"])
def test_bad_codes_are_refused(text, signoff):
    with pytest.raises(DialPeakError, match="--codes"):
        method.parse_codes(text, signoff)


def test_method_of_the_spec_is_what_the_eye_jobs_fill(signoff):
    """The eye deck carries the spec's method: its tran line's largest step, the settling it measures after, the bits
    it simulates (settling and one period), and the .save line exactly where eye_save says 'read'."""
    from dial_peak.benches import eye
    d = config.design()
    tt = signoff[0]
    for save in ("all", "read"):
        j = eye.job(tt, 7, 15, how=eye.method(eye_save=save))
        assert float(j.params["TMAX"]) == d["tran_max_step"]
        assert eye.settled_bits(j.params) == d["settle_bits"]
        assert round(float(j.params["TSTOP"]) * config.bit_rate()) == d["settle_bits"] + eye.PATTERN_BITS
        assert (j.params["SAVE"] != "") == (save == "read")
    with pytest.raises(DialPeakError, match="eye method"):
        eye.method(settle_bits=-1)
    with pytest.raises(DialPeakError, match="eye method"):
        eye.method(eye_save="some")
    for bad in (100, 239, 254, -111, 238.0):    # with settle_bits whole PRBS-7 periods only
        with pytest.raises(DialPeakError, match="eye method"):
            eye.method(presettle_bits=bad)
    assert eye.method(presettle_bits=111)["presettle_bits"] == 111
    with pytest.raises(DialPeakError, match="eye method"):
        eye.method(presettle_max_step=0)


def test_the_settling_run_is_the_spec_s_and_the_eye_run_continues_it(signoff):
    """The settling run's deck: presettle_bits of the pattern from bit 0, with presettle_max_step, the supply at its
    dc value, every vector kept over its last points, its state written; with the eye run's settle_bits whole
    periods, so the eye is measured from a period's first bit; the eye run's deck includes that state and its input
    continues the pattern: the two PWLs end to end are the input of one run over all their bits."""
    from dial_peak import ngspice
    from dial_peak.benches import eye, lane
    import numpy as np
    d, rate = config.design(), config.bit_rate()
    tt = signoff[0]
    j = eye.job(tt, 7, 15, extra={"VDD_WAVE": "dc 1.5 pwl(0 1.5 1n 1.5 2n 1.575)"})
    pre = d["presettle_bits"]
    assert pre > 0 and (pre + d["settle_bits"]) % eye.PATTERN_BITS == 0
    assert j.settle is not None and j.settle_nodes == "xl."
    assert round(float(j.settle["TSTOP"]) * rate) == pre and float(j.settle["TMAX"]) == d["presettle_max_step"]
    assert j.settle["VDD_WAVE"] == "dc 1.5" and j.settle["SAVE"] == "" and ngspice.STATE_RAW in j.settle["STATE_WRITE"]
    assert j.params["STATE_IC"].strip() == f".include {ngspice.STATE_IC}" and j.params["STATE_WRITE"] == ""
    assert float(j.params["TMAX"]) == d["tran_max_step"] and eye.settled_bits(j.params) == d["settle_bits"]

    def wave(text):
        xy = np.array([float(v) for line in text.splitlines() for v in line.lstrip("+").split()]).reshape(-1, 2)
        return xy[:, 0], xy[:, 1]
    n = d["settle_bits"] + eye.PATTERN_BITS
    t1, v1 = wave(j.settle["PWL_P"])
    t2, v2 = wave(j.params["PWL_P"])
    tw, vw = wave(lane.prbs_pwl(pre + n, rate, +1))
    grid = np.linspace(0, (pre + n) / rate, 40001)
    joined = np.where(grid <= pre / rate, np.interp(grid, t1, v1), np.interp(grid - pre / rate, t2, v2))
    assert np.abs(joined - np.interp(grid, tw, vw)).max() < 1e-9
    none = eye.job(tt, 7, 15, how=eye.method(presettle_bits=0))
    assert none.settle is None and none.params["STATE_IC"] == "" and none.params["PWL_P"] == lane.prbs_pwl(n, rate, +1)
    with pytest.raises(DialPeakError, match="dc value"):
        eye.job(tt, 7, 15, extra={"VDD_WAVE": "pwl(0 1.5 1n 1.575)"})


# --- the R-C network reduced by time constant (extraction.reduce) -----------------------------------------------------

NET = """* a net in Magic's form: port p, its device terminal p.t1, two inner nodes
.subckt cell p q g
X0 p.t1 g q q sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
R0 p p.n1 100
R1 p.n1 p.t1 100
R2 p.n1 p.n2 50
R3 p.n2 p.t1 50
C0 p.n1 q 1f
C1 p.n2 q 2f
.ends
"""


def _elements(path):
    rs, cs = {}, {}
    for line in path.read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "RC":
            key = tuple(sorted(f[1:3]))
            (rs if f[0][0] == "R" else cs)[key] = (rs if f[0][0] == "R" else cs).get(key, 0) + \
                extraction._value(f[3])
    return rs, cs


def test_reduce_is_exact_at_dc_and_shares_the_capacitance(tmp_path):
    """Both inner nodes (25 and 50 fs) go: p to p.t1 is 150 ohm as before (100 + 100 || (50 + 50)), and the 3 fF to q
    lands on the two nodes that stay, shared by conductance (n2 first: fewest neighbours)."""
    src = tmp_path / "net.spice"
    src.write_text(NET)
    red = extraction.reduce(src, tmp_path / "red.spice", 1e-12, 6)
    rs, cs = _elements(red.path)
    assert red.eliminated == 2 and red.counts["resistors"] == 1 and red.counts["devices"] == 1
    assert rs == {("p", "p.t1"): pytest.approx(150.0)}
    assert cs[("p", "q")] == pytest.approx(2e-15 / 3) and cs[("p.t1", "q")] == pytest.approx(7e-15 / 3)
    assert sum(cs.values()) == pytest.approx(3e-15)
    assert extraction.account(red.path).devices == 1              # read back whole: Magic's form kept


def _chain(tmp_path, c_ff: float, name="chain"):
    """p -1k- n1 -1k- p.t1, c_ff at n1 to q: n1's time constant is c / 2 mS."""
    src = tmp_path / f"{name}.spice"
    src.write_text(f"* chain\n.subckt cell p q g\nX0 p.t1 g q q sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                   f"R0 p p.n1 1000\nR1 p.n1 p.t1 1000\nC0 p.n1 q {c_ff}f\n.ends\n")
    return src


@pytest.mark.parametrize("factor, gone", [(0.99, 1), (1.0, 0), (1.01, 0)])
def test_reduce_takes_a_node_only_below_its_time_constant_limit(tmp_path, factor, gone):
    src = _chain(tmp_path, 2.0)                                   # 2 fF / 2 mS = 1 ps
    red = extraction.reduce(src, tmp_path / "red.spice", 1e-12 / factor, 6)
    limit_side = {0.99: "limit just above the node's 1 ps", 1.0: "limit at it", 1.01: "limit just below it"}
    assert red.eliminated == gone, limit_side[factor]


def test_reduce_keeps_pins_terminals_and_named_nodes_and_bounds_the_fill_in(tmp_path):
    star = tmp_path / "star.spice"
    star.write_text("* star\n.subckt cell p q g\nX0 p.t1 g q q sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                    "X1 p.t2 g q q sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                    "X2 p.t3 g q q sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                    "R0 p p.n1 10\nR1 p.n1 p.t1 10\nR2 p.n1 p.t2 10\nR3 p.n1 p.t3 10\nC0 p.n1 q 0.001f\n.ends\n")
    kept = extraction.reduce(star, tmp_path / "kept.spice", 1e-9, 3)
    assert kept.eliminated == 0 and kept.kept_fast == 1            # four resistive neighbours, three allowed
    went = extraction.reduce(star, tmp_path / "went.spice", 1e-9, 4)
    assert went.eliminated == 1 and went.counts["resistors"] == 6  # the star's mesh: 4 x 3 / 2
    nodes = {n for line in went.path.read_text().splitlines() if line[:1] in "RCX" for n in line.split()[1:3]}
    assert {"p", "p.t1", "p.t2", "p.t3", "q"} <= nodes and "p.n1" not in nodes


@pytest.mark.parametrize("tau, degree", [(0.0, 6), (-1e-12, 6), (1e-12, 0)])
def test_reduce_refuses_a_limit_of_nothing(tmp_path, tau, degree):
    with pytest.raises(DialPeakError, match="reduce"):
        extraction.reduce(_chain(tmp_path, 2.0), tmp_path / "red.spice", tau, degree)


# --- the spec's method held to the reference in CI, and planted copies of the spec that must miss ---------------------

CASES = Path(__file__).resolve().parent / "cases"


def test_the_rows_text_says_what_the_eye_is_measured_over():
    """The eye height and Dj rows' method text names the spec's settling and the one PRBS-7 period measured."""
    settle, pre = config.design()["settle_bits"], config.design()["presettle_bits"]
    for row in ("eye_height", "dj"):
        text = " ".join(config.spec_row(row)["method"].split())
        assert f"{settle} settling bits" in text and f"settling run of {pre} bits" in text, (row, text)
        assert "PRBS-7 period" in text, (row, text)


def _spec_copy(tmp, fault):
    import shutil
    import planted
    shutil.copytree(config.SPEC_DIR, tmp / "spec")
    if fault:
        planted.apply(CASES / "spec_faults" / f"{fault}.patch", tmp)
    return tmp / "spec"


# The two conditions every method is held at, schematic lane, tt: the 8 mA trim's pick at 8 mA (where the planted
# methods were caught on the four-stage lane) and the 2 mA trim's pick at 2 mA (tests/plans.py).
AT = {"8 mA": ("8 mA", 15), "2 mA": ("2 mA", 0)}


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    """bench method on the schematic lane at tt, at 8 mA (the 8 mA trim's pick) and at 2 mA (the 2 mA trim's pick):
    the spec's method, and the spec's method of each planted copy (config.SPEC_DIR pointed at each copy in turn),
    against the reference. fault -> (the method, {'8 mA': result, '2 mA': result})."""
    from plans import PICKS
    tt = config.corners("tt")
    out = {}
    for fault in (None, "method_step_12ps", "method_settle_16"):
        spec = _spec_copy(tmp_path_factory.mktemp(f"spec_{fault or 'as_is'}"), fault)
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(config, "SPEC_DIR", spec)
            config._load.cache_clear()              # the spec files are read once and kept: read the copy's
            try:
                out[fault] = (method.of_spec(), {
                    imod: method.run(None, tt, {"sch": {"tt": [PICKS[("tt", key)]]}}, [method.of_spec()],
                                     mcodes=(mcode,)) for imod, (key, mcode) in AT.items()})
            finally:
                config._load.cache_clear()
    return out


def test_the_spec_method_holds_against_the_reference_on_the_schematic_lane(held):
    m, res = held[None]
    assert m.changed(method.reference()), "the spec's method is the reference: nothing to hold"
    for imod, (lo, hi) in (("8 mA", (7e-3, 9e-3)), ("2 mA", (1.5e-3, 2.5e-3))):
        assert res[imod].misses == {"spec": []}, (imod, res[imod].misses)
        pts = {p.method: p for p in res[imod].points}
        assert set(pts) == {"reference", "spec"} and lo < pts["spec"].imod_a < hi, pts
    pts = {p.method: p for p in res["8 mA"].points}
    ref, new = pts["reference"].rusage, pts["spec"].rusage
    assert new["timepoints"] < ref["timepoints"] / 2, (ref, new)          # the spec's method simulates less


# The planted methods the two-stage schematic lane does not show (spec/open.yaml method-faults-uncaught): it settles
# inside the eye run's own 16 bits, and at 8 mA its eye (about 100 % of 2 x Imod) moves little under any of them, so
# they move no figure past the hold there. A listed miss while uncaught; caught, the entry must go.
UNCAUGHT = "method-faults-uncaught"


def _figures(res) -> str:
    return ", ".join(f"{p.method} {p.eye_pct:.3f} % {p.dj_ui:.4f} UI" for p in res.points)


def _caught(miss: list[str], what: str, is_listed: bool, figures: str) -> None:
    caught = bool(miss) and any(x.split(": ")[1].startswith(what) for x in miss)
    if is_listed:
        listed(UNCAUGHT, not caught, f"the planted method moved no figure past the hold: {figures}")
    else:
        assert caught, (miss, figures)


@pytest.mark.parametrize("fault, what, imod, is_listed", [
    ("method_step_12ps", "eye", "8 mA", True), ("method_step_12ps", "eye", "2 mA", False),
    ("method_settle_16", "eye", "8 mA", True), ("method_settle_16", "eye", "2 mA", True)])
def test_a_planted_method_misses_its_hold(held, fault, what, imod, is_listed):
    m, res = held[fault]
    assert m != held[None][0], "the planted copy's method was not the one simulated"
    _caught(res[imod].misses["spec"], what, is_listed, _figures(res[imod]))


def _code_copy(tmp, patch):
    """A copy of src/ with the patch applied (spec/, cells/ and benches/ linked beside it)."""
    import shutil
    import planted
    root = tmp / "copy"
    shutil.copytree(config.ROOT / "src", root / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    for d in ("spec", "cells", "benches"):
        (root / d).symlink_to(config.ROOT / d)
    planted.apply(CASES / "method_faults" / patch, root)
    return root


def test_a_planted_handover_misses_its_hold(held, tmp_path):
    """A copy of the code whose eye run leaves out the settling run's state (a deliberate test bug:
    tests/cases/method_faults/handover_not_included.patch), run as held runs the spec's method (schematic lane, tt,
    8 mA, the same code; the reference run reused from the store): its eye misses the hold."""
    import json
    import os
    import subprocess
    import sys
    from plans import PICKS
    root = _code_copy(tmp_path, "handover_not_included.patch")
    code = ("import sys, json; import dial_peak; from dial_peak import config; from dial_peak.benches import method; "
            "print(dial_peak.__file__); r = method.run(None, config.corners('tt'), {'sch': {'tt': [int(sys.argv[1])]}}, "
            "[method.of_spec()], mcodes=(15,)); print(json.dumps(r.misses))")
    r = subprocess.run([sys.executable, "-c", code, str(PICKS[("tt", "8 mA")])], capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(root / "src"), DIAL_PEAK_BUILD=str(config.BUILD_DIR)),
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr[-2000:]
    out = r.stdout.strip().splitlines()
    used, misses = out[0], out[-1]                  # the module first, the misses last (the report's path between)
    assert Path(used).resolve().is_relative_to(root.resolve()), f"the copy was not the code that ran: {used}"
    miss = json.loads(misses)["spec"]
    assert held[None][1]["8 mA"].misses == {"spec": []}
    _caught(miss, "eye", is_listed=True, figures=str(miss))


# --- the R-C reduction held on the built lane: the spec's against none, and a planted copy of the code ---------------

def _lane_from_code_copy(built, corner, tmp, patch):
    """The extracted lane as pex.lane_extracted writes it, by a copy of src/ with the patch applied (spec/ and cells/
    linked beside it), in a process of its own."""
    import os
    import subprocess
    import sys
    root = _code_copy(tmp, patch)
    out = tmp / "lane"
    code = ("import sys; from pathlib import Path; import dial_peak; from dial_peak import config, pex; "
            "c = config.corners(sys.argv[2])[0]; b = Path(sys.argv[1]); print(dial_peak.__file__); "
            "print(pex.lane_wrapped(pex.lane_rc(b, c), b / 'lane.spice', config.rc_style(c), c.name, Path(sys.argv[3])))")
    r = subprocess.run([sys.executable, "-c", code, str(built.out), corner.name, str(out)], capture_output=True,
                       text=True, env=dict(os.environ, PYTHONPATH=str(root / "src"), DIAL_PEAK_BUILD=str(tmp / "build")),
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr[-2000:]
    used, lane = r.stdout.strip().splitlines()[-2:]
    assert Path(used).resolve().is_relative_to(root.resolve()), f"the copy was not the code that ran: {used}"
    return Path(lane)


REDUCE_BITS = 24


@pytest.fixture(scope="module")
def reduction(built, tmp_path_factory):
    """At tt (nominal R-C style), peaking code 5, 8 mA: the extracted lane without the reduction, with the spec's,
    and with the planted copy's (tests/cases/method_faults/reduce_drops_capacitance.patch), each in a 24-bit transient
    of the spec's method with 8 settling bits and no settling run; the unreduced lane's static Imod at code 15."""
    from dial_peak import ngspice, pex
    from dial_peak.benches import eye, modulation
    tt = config.corners("tt")[0]
    tmp = tmp_path_factory.mktemp("reduction")
    lanes = {"none": pex.lane_wrapped(pex.lane_rc(built.out, tt), built.out / "lane.spice", config.rc_style(tt), "tt",
                                      tmp / "none", setting={"reduce_tau_s": 0.0}),
             "spec": pex.lane_extracted(built.out, tt),
             "planted": _lane_from_code_copy(built, tt, tmp, "reduce_drops_capacitance.patch")}
    how = eye.method(settle_bits=8, presettle_bits=0)
    jobs = [eye.job(tt, 5, 15, n_bits=REDUCE_BITS, how=how, extra={"LANE": p}, tag=f"reduction-{k}")
            for k, p in lanes.items()]
    res = ngspice.run_all(jobs + modulation.jobs([tt], codes=[15], lane=lanes["none"], tag="-reduction-none"))
    return lanes, dict(zip(lanes, res)), modulation.measure(res[-1])["imod"][0]


def _current_moved(a, b) -> float:
    import numpy as np
    x, y = (np.loadtxt(r.out_dir / "eye.txt", ndmin=2) for r in (a, b))
    return float(np.abs(np.interp(y[:, 0], x[:, 0], x[:, 1]) - y[:, 1]).max())


def test_the_spec_reduction_holds_and_a_planted_one_does_not(reduction):
    """The load current of the reduced lane, pointwise, within the 'alone' bound of method_hold (% of 2 x Imod) of the
    unreduced lane's; the planted copy's (capacitance of the reduced nodes dropped) past it. The reduced netlists hold
    fewer nodes than the unreduced one."""
    lanes, runs, imod = reduction
    assert 7e-3 < imod < 9e-3, imod
    bound = config.design()["method_hold"]["alone"]["eye_pct"] / 100 * 2 * imod
    nodes = {k: runs[k].rusage()["equations"] for k in runs}
    assert nodes["spec"] < 0.8 * nodes["none"] and nodes["planted"] == nodes["spec"], nodes
    assert _current_moved(runs["spec"], runs["none"]) < bound, _current_moved(runs["spec"], runs["none"])
    assert _current_moved(runs["planted"], runs["none"]) > bound, _current_moved(runs["planted"], runs["none"])


def test_rusage_adds_the_settling_run(tmp_path):
    """A run with a settling run: its accounting is both runs' (times, points, iterations summed; size and equations
    the larger, in either order); its settling log missing is an error."""
    from dial_peak import ngspice
    from dial_peak.ngspice import RUSAGE, RUSAGE_LARGEST
    job = ngspice.Job("eye", "x", settle={}, settle_nodes="xl.")
    for a, b in ((1.0, 3.0), (3.0, 1.0)):
        (tmp_path / ngspice.SETTLE_LOG).write_text("\n".join(f"{label} = {a}" for label in RUSAGE.values()))
        got = ngspice.Result(job, "\n".join(f"{label} = {b}" for label in RUSAGE.values()), 0.0, tmp_path).rusage()
        assert got == {k: (3.0 if k in RUSAGE_LARGEST else 4.0) for k in RUSAGE}, got
    (tmp_path / ngspice.SETTLE_LOG).unlink()
    with pytest.raises(DialPeakError, match=ngspice.SETTLE_LOG):
        ngspice.Result(job, "\n".join(f"{label} = 1" for label in RUSAGE.values()), 0.0, tmp_path).rusage()


RAW = """Title: state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xl.a)\tvoltage
\t2\tv(xl.n_12#)\tvoltage
\t3\tv(outp)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t5.0798e-08
\t0.1
\t0.2
\t0.3
\t-0.01
 1\t5.08e-08
\t0.5
\t0.6
\t0.7
\t-0.02
"""


def test_handover_writes_the_last_state_of_the_lane_nodes_only(tmp_path):
    from dial_peak import ngspice
    (tmp_path / ngspice.STATE_RAW).write_text(RAW)
    assert ngspice.handover(tmp_path, "xl.") == 1
    lines = [l for l in (tmp_path / ngspice.STATE_IC).read_text().splitlines() if not l.startswith("*")]
    assert lines == [".ic v(xl.a)=0.5"], lines          # the last point; no device inner node, bench node or current


def test_handover_as_nodesets_and_a_card_it_does_not_know(tmp_path):
    """An operating point's handover (the unsimplified R-C netlist's start, modulation.jobs seed) writes .nodeset
    lines of the same nodes; a card other than .ic and .nodeset is an error and writes nothing."""
    from dial_peak import ngspice
    (tmp_path / ngspice.STATE_RAW).write_text(RAW)
    assert ngspice.handover(tmp_path, "xl.", ".nodeset") == 1
    lines = [l for l in (tmp_path / ngspice.STATE_IC).read_text().splitlines() if not l.startswith("*")]
    assert lines == [".nodeset v(xl.a)=0.5"], lines
    (tmp_path / ngspice.STATE_IC).unlink()
    with pytest.raises(DialPeakError, match="card '.ic0'"):
        ngspice.handover(tmp_path, "xl.", ".ic0")
    assert not (tmp_path / ngspice.STATE_IC).exists()


def test_modulation_runs_seeded_by_another_netlist(tmp_path):
    """modulation.jobs with a seed: a first run of the seed netlist at code 0 writes its operating point, and the run
    includes it as .nodeset lines of the lane's nodes; without a seed the deck is as it was (no include, no write)."""
    from dial_peak import config, ngspice
    from dial_peak.benches import modulation
    (tt,) = config.corners("tt")
    seed, lane = tmp_path / "seed.spice", tmp_path / "lane.spice"
    seed.write_text("* seed\n")
    lane.write_text("* lane\n")
    (plain,) = modulation.jobs([tt], codes=[0, 15], lane=lane, tag="-x")
    (seeded,) = modulation.jobs([tt], codes=[0, 15], lane=lane, tag="-x", seed={"tt": seed})
    assert plain.settle is None and plain.params["STATE_IC"] == "" and plain.params["STATE_WRITE"] == ""
    assert seeded.settle_card == ".nodeset" and seeded.settle_nodes == "xl."
    assert seeded.settle["LANE"] == seed and seeded.settle["CODES"] == "0" and seeded.params["LANE"] == lane
    assert f"write {ngspice.STATE_RAW}" in seeded.settle["STATE_WRITE"] and seeded.params["STATE_WRITE"] == ""
    assert seeded.params["STATE_IC"].strip() == f".include {ngspice.STATE_IC}" and seeded.settle["STATE_IC"] == ""
    plain_deck = ngspice.fill_deck(plain, tmp_path / "plain").read_text()
    assert "@" not in plain_deck and "state" not in plain_deck and "nodeset" not in plain_deck
    deck = ngspice.fill_deck(seeded, tmp_path / "seeded").read_text()
    first = (tmp_path / "seeded" / ngspice.SETTLE_DECK).read_text()
    assert deck == plain_deck.replace("package.inc\n", f"package.inc\n.include {ngspice.STATE_IC}\n", 1)
    assert "seed.spice" in first and "lane.spice" not in first and f"write {ngspice.STATE_RAW}\n.endc" in first
    assert re.search(r"^foreach code 0$", first, re.M) and re.search(r"^foreach code 0 15$", deck, re.M)


@pytest.mark.parametrize("bad", ["missing", "cut", "garbled", "no_lane_node", "nan"])
def test_handover_of_a_bad_state_is_an_error(tmp_path, bad):
    from dial_peak import ngspice
    text = {"missing": None, "cut": RAW[:RAW.index(" 1\t5.08e-08")], "garbled": RAW.replace("\t0.5", "\tx.5"),
            "no_lane_node": RAW.replace("v(xl.a)", "v(a)"), "nan": RAW.replace("\t0.5", "\tnan")}[bad]
    if text is not None:
        (tmp_path / ngspice.STATE_RAW).write_text(text)
    with pytest.raises(DialPeakError, match=ngspice.STATE_RAW):
        ngspice.handover(tmp_path, "xl.")
    assert not (tmp_path / ngspice.STATE_IC).exists()


def test_rusage_read_whole_or_an_error():
    """Every line of ngspice's accounting the benches read is there, or the reading is an error (never a zero)."""
    from dial_peak import ngspice
    from dial_peak.ngspice import RUSAGE
    text = "\n".join(f"{label} = {k + 1}.5" for k, label in enumerate(RUSAGE.values()))
    got = ngspice.Result(ngspice.Job("eye", "x"), text, 0.0).rusage()
    assert got == {key: k + 1.5 for k, key in enumerate(RUSAGE)}
    for label in RUSAGE.values():
        short = "\n".join(ln for ln in text.splitlines() if not ln.startswith(label + " "))
        with pytest.raises(DialPeakError, match="rusage"):
            ngspice.Result(ngspice.Job("eye", "x"), short, 0.0).rusage()
    garbled = text.replace("Transient timepoints = ", "Transient timepoints = n/a ")
    with pytest.raises(DialPeakError, match="Transient timepoints"):
        ngspice.Result(ngspice.Job("eye", "x"), garbled, 0.0).rusage()


@pytest.mark.parametrize("order", [+1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    """The summary's worst change keeps its sign and is the largest in size, whichever order the points come in."""
    vals = [0.10, -0.30, 0.25][::order]
    assert method.worst(vals) == -0.30 and method.worst([0.2, 0.1][::order]) == 0.2
    assert method.worst([]) is None


def test_summary_reads_each_corner_and_level_apart():
    """One corner's point moved while the rest stay: only that corner's row shows it, at its level."""
    got = _moved("eye_pct", "ss85", lambda v: v + 0.4)
    res = method.Result("b", [{"name": "reference"}, {"name": "x"}], {}, points=_ref() + got)
    rows = {(r[1], r[2]): r for r in method.summary(res)}
    assert rows[("extracted", "ss85")][4] == "+0.400" and rows[("schematic", "ss85")][4] == "+0.000"
    assert all(r[4] == "+0.000" for k, r in rows.items() if k[1] != "ss85")


# --- the model library read one section at a time (ngspice.model_library) --------------------------------------------

def test_model_library_is_the_kits_section_with_its_includes_made_absolute():
    from dial_peak import ngspice
    import re
    kit = config.pdk_file("model_lib")
    for section in ("tt", "ss", "ff", "tt_mm"):
        got = ngspice.model_library(section).read_text().splitlines()
        want = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", kit.read_text(), re.M | re.S).group(1)
        assert got[1] == f".lib {section}" and got[-1] == f".endl {section}", got[:2]
        body = got[2:-1]
        assert len(body) == len(want.splitlines())
        for a, b in zip(body, want.splitlines()):
            if b.startswith(".include "):
                assert a == f".include {kit.parent / b.split()[1]}" and Path(a.split()[1]).is_file(), (a, b)
            else:
                assert a == b
    with pytest.raises(DialPeakError, match="no section 'nokit'"):
        ngspice.model_library("nokit")
    with pytest.raises(DialPeakError, match="model_lib_read"):
        ngspice.corner_params(config.corners("tt")[0], "half")


@pytest.fixture(scope="module")
def lib_reads():
    """A short eye run (16 bits) at each section the benches use, with the kit's whole library and with its section;
    the mismatch section as the Monte Carlo runs it (a seeded die, mc.die_prefix)."""
    from dial_peak import ngspice
    from dial_peak.benches import eye, mc
    corners = config.corners("tt,ss85,ff-40")
    corners.append(mc.mc_corner(corners[0]))
    jobs = [eye.job(c, 7, 15, n_bits=16, how=eye.method(settle_bits=4, presettle_bits=0, model_lib_read=read),
                    extra={"MC_PREFIX": mc.die_prefix(25)} if c.lib.endswith("_mm") else {},
                    tag=f"lib-{c.name}-{read}") for c in corners for read in ("whole", "section")]
    res = ngspice.run_all(jobs)
    return list(zip(jobs[::2], res[::2], res[1::2]))


def test_a_section_read_alone_gives_the_same_run_as_the_whole_library(lib_reads):
    """The same waveform to the last printed digit and the same measures, at tt, ss85, ff-40 and the mismatch section;
    the section's deck reads less (ngspice's own loading time) and names the section's file."""
    for job, whole, section in lib_reads:
        assert (whole.out_dir / "eye.txt").read_bytes() == (section.out_dir / "eye.txt").read_bytes(), job.tag
        assert whole.scalars() == section.scalars(), job.tag
        if not job.corner.lib.endswith("_mm"):      # (mc_source reads the deck again: its loading time is the second's)
            assert section.rusage()["loading_s"] < whole.rusage()["loading_s"], job.tag
        assert ".lib " + str(config.pdk_file("model_lib")) in (whole.out_dir / "eye.cir").read_text()
        assert f"sky130.lib.{job.corner.lib}.spice" in (section.out_dir / "eye.cir").read_text()


def test_ngspice_nodeset_is_a_first_guess_never_a_constraint(tmp_path):
    """ngspice, as installed (docs/tools.md): `write` after `op` writes the operating point, every node by its
    hierarchical name, as one point; a `.nodeset` of a subcircuit's node starts Newton's iterations there and the
    operating point ends at a solution of the circuit, not at the nodeset's value: of a node with three solutions
    (0, 0.5 and 1 V), the one nearest the nodeset."""
    from dial_peak import ngspice
    from dial_peak.verify import runner
    sub = "* nodeset facts\n.subckt three\nB1 n 0 I=1e-3*v(n)*(v(n)-0.5)*(v(n)-1)\nR1 n 0 1e9\n.ends\nX1 three\n"
    got = {}
    for name, ns in (("low", ".nodeset v(x1.n)=0.1\n"), ("high", ".nodeset v(x1.n)=0.9\n"),
                     ("mid", ".nodeset v(x1.n)=0.45\n")):
        (tmp_path / f"{name}.cir").write_text(sub + ns + ".control\nop\nset filetype=ascii\n"
                                               f"write {name}.raw\n.endc\n.end\n")
        r = runner.run("ngspice", ["-b", f"{name}.cir"], tmp_path, log=tmp_path / f"{name}.log")
        assert not r.problem(), r.output[-2000:]
        names, vals = ngspice.read_ascii_raw(tmp_path / f"{name}.raw")
        assert len(vals) == 1 and "v(x1.n)" in names, names
        got[name] = vals[0, names.index("v(x1.n)")]
    assert abs(got["low"]) < 1e-3 and abs(got["high"] - 1.0) < 1e-3 and abs(got["mid"] - 0.5) < 1e-3, got


def test_ngspice_does_what_the_handover_relies_on(tmp_path):
    """ngspice, as installed (docs/tools.md): a transient's start time keeps only the points from it on; `write` with
    filetype ascii writes them with every node by its hierarchical name; `quit 0` ends a batch run there, exit 0;
    an `.ic` of a subcircuit's node, without uic, holds the node in the operating point and frees it at t = 0."""
    from dial_peak import ngspice
    from dial_peak.verify import runner
    sub = "* handover facts\n.subckt rc a\nR1 a n 1k\nC1 n 0 1p\n.ends\nV1 in 0 1\nX1 in rc\n"
    (tmp_path / "a.cir").write_text(sub + ".control\ntran 1p 5n 4.9n 10p\nset filetype=ascii\nwrite state.raw\n"
                                    "quit 0\necho after-quit\n.endc\n.end\n")
    r = runner.run("ngspice", ["-b", "a.cir"], tmp_path, log=tmp_path / "a.log")
    assert not r.problem() and "after-quit" not in r.output, r.output[-2000:]
    names, vals = ngspice.read_ascii_raw(tmp_path / "state.raw")
    assert "v(x1.n)" in names and len(vals) < 50 and vals[0, 0] >= 4.9e-9, (names, vals[:, 0])
    assert abs(vals[-1, names.index("v(x1.n)")] - 1.0) < 1e-6          # settled: five time constants and more
    (tmp_path / "b.cir").write_text(sub + ".ic v(x1.n)=0.25\n.control\ntran 1p 1n 0 10p\n"
                                    "print v(x1.n)[0] v(x1.n)[length(v(x1.n))-1]\n.endc\n.end\n")
    r = runner.run("ngspice", ["-b", "b.cir"], tmp_path, log=tmp_path / "b.log")
    got = [float(x) for x in re.findall(r"^v\(x1\.n\)\[\S+\] = (\S+)", r.output, re.M)]
    assert not r.problem() and len(got) == 2, r.output[-2000:]
    assert abs(got[0] - 0.25) < 1e-6 and abs(got[1] - (1 - 0.75 * np.exp(-1))) < 0.01, got
