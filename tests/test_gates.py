"""Every gate (each check of a figure against its limit), driven just inside and just past its limit, on each side
the row has and for every kind of failure. No simulator: synthetic figures, the limits read from spec/.

test_verdicts_forced_either_way_fail_this_module reruns this module with gates._verdict forced to pass and then
to fail (tests/cases/force_verdict.py): each run must fail, case by case, where a gate was bypassed."""
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import numpy as np
import pytest

from dial_peak import config, gates, open_list
from dial_peak.verify import extraction, lvs
from dial_peak.analysis import eye as eye_an
from dial_peak.benches import eye as eye_bench
from dial_peak.benches import supply_step

CASES_DIR = Path(__file__).parent / "cases"
EPS = 1e-6        # relative: "just" inside / past a limit
RATE = config.bit_rate()
IMOD = 8e-3


def lim(row, key):
    return config.spec_row(row)["limit"][key]


def glim(gate, key):
    return config.spec()["gates"][gate]["limit"][key]


def inside(limit, kind):
    """A value just on the passing side of a max or min limit."""
    return limit * (1 - EPS) if kind == "max" else limit * (1 + EPS)


def past(limit, kind):
    return limit * (1 + EPS) if kind == "max" else limit * (1 - EPS)


def only(checks, cond_part):
    """The one check of a list whose condition names cond_part."""
    got = [c for c in checks if cond_part in c.cond]
    assert len(got) == 1, [c.cond for c in checks]
    return got[0]


M34 = {"metal3", "metal4"}


def ext_held(problems=(), **less):
    """An R-C netlist held to its LVS netlist (verify.extraction.Held): 665 devices as the LVS netlist, resistors
    and capacitors at the gate's minimums, `less` subtracted per kind; `problems` as hold() names them."""
    lim_ = config.spec()["gates"]["extraction"]["limit"]
    counts = {"devices": 665, **{k: lim_[f"min_{k}"] + less.get(k, 0) for k in ("resistors", "capacitors")}}
    return extraction.Held(counts, 665, list(problems))


def mod_codes(imod_ma):
    """A clean 16-code modulation sweep from 2 to 8 mA (equal steps), in A."""
    return list(range(16)), np.asarray(imod_ma, dtype=float) * 1e-3


def vctrl_sweep(top, span):
    return list(range(16)), np.linspace(top, top - span, 16)


def eye_h(pct):
    """Eye height in A giving pct % of 2 x IMOD."""
    return pct / 100 * 2 * IMOD


def _sources(past_at=None, inside_v=False):
    """Five current sources 100 mV above the guard, but the one at past_at just past it (1 uV below)."""
    g = lim("supply", "tail_guard_v")
    out = [(f"dev{k}", 0.1 + g + 0.1, 0.1) for k in range(5)]
    if past_at is not None:
        k = past_at % 5
        out[k] = (f"dev{k}", 0.1 + g - 1e-6, 0.1)
    elif inside_v:
        out[2] = ("dev2", 0.1 + g + 1e-6, 0.1)
    return out


# (id, thunk -> the one Check under test, expected verdict). Each gate: inside passes, past fails, per side/kind.
CASES = [
    # eye height (min, % of 2 x Imod); a closed eye
    ("eye_height inside", lambda: gates.eye_height(eye_h(inside(lim("eye_height", "min"), "min")), IMOD), True),
    ("eye_height past", lambda: gates.eye_height(eye_h(past(lim("eye_height", "min"), "min")), IMOD), False),
    ("eye_height no eye", lambda: gates.eye_height(float("-inf"), IMOD), False),
    # Dj (max, UI); no eye
    ("dj inside", lambda: gates.dj(inside(lim("dj", "max"), "max"), RATE), True),
    ("dj past", lambda: gates.dj(past(lim("dj", "max"), "max"), RATE), False),
    ("dj no eye", lambda: gates.dj(float("inf"), RATE), False),
    # power (max, mW)
    ("power inside", lambda: gates.power(inside(lim("power", "max"), "max") * 1e-3), True),
    ("power past", lambda: gates.power(past(lim("power", "max"), "max") * 1e-3), False),
    # area (max, mm2)
    ("area inside", lambda: gates.area(inside(lim("area", "max"), "max")), True),
    ("area past", lambda: gates.area(past(lim("area", "max"), "max")), False),
    # load Z (max, %)
    ("load_z inside", lambda: gates.load_z(inside(lim("load_z", "max"), "max")), True),
    ("load_z past", lambda: gates.load_z(past(lim("load_z", "max"), "max")), False),
    # modulation: code 0 at or below 2 mA, code 15 at or above 8 mA, steps positive, DNL within +/- LSB
    ("modulation code 0 inside", lambda: only(gates.modulation(*mod_codes(
        np.linspace(inside(lim("modulation", "max_at_code0"), "max"), 8.5, 16))), "code 0"), True),
    ("modulation code 0 past", lambda: only(gates.modulation(*mod_codes(
        np.linspace(past(lim("modulation", "max_at_code0"), "max"), 8.5, 16))), "code 0"), False),
    ("modulation code 15 inside", lambda: only(gates.modulation(*mod_codes(
        np.linspace(1.5, inside(lim("modulation", "min_at_code15"), "min"), 16))), "code 15"), True),
    ("modulation code 15 past", lambda: only(gates.modulation(*mod_codes(
        np.linspace(1.5, past(lim("modulation", "min_at_code15"), "min"), 16))), "code 15"), False),
    ("modulation steps monotonic", lambda: only(gates.modulation(*mod_codes(np.linspace(2, 8, 16))), "steps"), True),
    ("modulation steps one flat", lambda: only(gates.modulation(*mod_codes(
        np.r_[np.linspace(2, 5, 8), 5.0, np.linspace(5.4, 8, 7)])), "steps"), False),
    ("modulation steps one negative", lambda: only(gates.modulation(*mod_codes(
        np.r_[np.linspace(2, 5, 8), 4.99, np.linspace(5.4, 8, 7)])), "steps"), False),
]


def _dnl_sweep(dnl):
    """16 codes whose 15 steps are equal but one, sized so that its DNL (against the mean step) is exactly dnl;
    the other steps then sit a little on the other side of zero, well inside the limit."""
    n = 15
    k = n * dnl / (n - 1 - dnl)             # solves (1 + k) / (1 + k / n) - 1 = dnl
    steps = np.full(n, 0.4)
    steps[7] *= 1 + k
    return mod_codes(np.r_[2.0, 2.0 + np.cumsum(steps)])


CASES += [
    ("modulation DNL + inside", lambda: only(gates.modulation(*_dnl_sweep(inside(lim("modulation", "dnl_lsb"), "max"))),
                                             "DNL"), True),
    ("modulation DNL + past", lambda: only(gates.modulation(*_dnl_sweep(past(lim("modulation", "dnl_lsb"), "max"))),
                                           "DNL"), False),
    ("modulation DNL - inside", lambda: only(gates.modulation(*_dnl_sweep(-inside(lim("modulation", "dnl_lsb"), "max"))),
                                             "DNL"), True),
    ("modulation DNL - past", lambda: only(gates.modulation(*_dnl_sweep(-past(lim("modulation", "dnl_lsb"), "max"))),
                                           "DNL"), False),
    # peaking DAC: every code lowers Vctrl; span at least the gate's
    ("peak_dac monotonic", lambda: only(gates.peak_dac(*vctrl_sweep(0.8, 0.4)), "monotonic"), True),
    ("peak_dac one step up", lambda: only(gates.peak_dac(list(range(16)), np.r_[np.linspace(0.8, 0.6, 8), 0.61,
                                                                               np.linspace(0.58, 0.4, 7)]),
                                          "monotonic"), False),
    ("peak_dac span inside", lambda: only(gates.peak_dac(*vctrl_sweep(0.8, inside(glim("peak_dac", "min_span_v"),
                                                                                   "min"))), "span"), True),
    ("peak_dac span past", lambda: only(gates.peak_dac(*vctrl_sweep(0.8, past(glim("peak_dac", "min_span_v"), "min"))),
                                        "span"), False),
    # start-up: every signal within the tolerance, and settled inside the run
    ("startup inside", lambda: gates.startup(np.array([0, 0, inside(glim("startup", "tolerance"), "max"), 0]), True,
                                             ("a", "b", "c", "d")), True),
    ("startup past", lambda: gates.startup(np.array([0, 0, past(glim("startup", "tolerance"), "max"), 0]), True,
                                           ("a", "b", "c", "d")), False),
    ("startup not settled", lambda: gates.startup(np.zeros(4), False, ("a", "b", "c", "d")), False),
    # chain bandwidth: peaked / unpeaked at least the gate's ratio; no usable peaking
    ("chain_bw inside", lambda: gates.chain_bw(inside(glim("chain_bw", "min_ratio"), "min") * 1e9, 1e9), True),
    ("chain_bw past", lambda: gates.chain_bw(past(glim("chain_bw", "min_ratio"), "min") * 1e9, 1e9), False),
    ("chain_bw none usable", lambda: gates.chain_bw(None, 1e9), False),
    # tail headroom (supply row): the tail's guard, and the pair's own VDS >= VDSAT
    ("tail headroom inside", lambda: gates.tail_headroom(0.1 + lim("supply", "tail_guard_v") + 1e-6, 0.1, 0.6, 0.08), True),
    ("tail headroom past", lambda: gates.tail_headroom(0.1 + lim("supply", "tail_guard_v") - 1e-6, 0.1, 0.6, 0.08), False),
    ("pair headroom inside", lambda: gates.tail_headroom(0.3, 0.1, 0.08 + 1e-6, 0.08), True),
    ("pair headroom past", lambda: gates.tail_headroom(0.3, 0.1, 0.08 - 1e-6, 0.08), False),
    # drain SOA (max, the device rating)
    ("drain_soa inside", lambda: gates.drain_soa(inside(config.process()["device_vds_max"], "max")), True),
    ("drain_soa past", lambda: gates.drain_soa(past(config.process()["device_vds_max"], "max")), False),
    # DRC: zero errors; one error; a deck that did not run
    ("drc clean", lambda: gates.drc(0, "Magic"), True),
    ("drc one error", lambda: gates.drc(1, "KLayout"), False),
    ("drc did not run", lambda: gates.drc(-1, "Magic"), False),
    ("drc count 0 from a run that failed", lambda: gates.drc(0, "KLayout", problem="klayout exited 1: 'ERROR'"), False),
    # R-C extraction held to the LVS netlist: R and C at their minimum counts, and one short of each; each term
    # hold() judges failing alone (devices, nets, ports: tests/test_extraction.py makes them from real netlists)
    ("extraction at minimum", lambda: gates.extraction(ext_held()), True),
    ("extraction no resistors", lambda: gates.extraction(ext_held(resistors=-1)), False),
    ("extraction no capacitors", lambda: gates.extraction(ext_held(capacitors=-1)), False),
    ("extraction devices differ", lambda: gates.extraction(ext_held(["R-C netlist has 664 devices, the LVS netlist 665"])), False),
    ("extraction nets differ", lambda: gates.extraction(ext_held(["R-C netlist, resistors shorted, against the LVS netlist: netlists do not match"])), False),
    ("extraction ports out of order", lambda: gates.extraction(ext_held(["pin order: position 1 of lane is inn, the reference has inp"])), False),
    ("extraction no netlist", lambda: gates.extraction(None), False),
    # differential straps: mismatch just inside / past, p longer and n longer; different layers
    ("diff_routes p longer inside", lambda: gates.diff_routes(50 + inside(glim("diff_routes", "max_mismatch_um"), "max"), 50, M34, M34), True),
    ("diff_routes p longer past", lambda: gates.diff_routes(50 + past(glim("diff_routes", "max_mismatch_um"), "max"), 50, M34, M34), False),
    ("diff_routes n longer inside", lambda: gates.diff_routes(50, 50 + inside(glim("diff_routes", "max_mismatch_um"), "max"), M34, M34), True),
    ("diff_routes n longer past", lambda: gates.diff_routes(50, 50 + past(glim("diff_routes", "max_mismatch_um"), "max"), M34, M34), False),
    ("diff_routes other layers", lambda: gates.diff_routes(50, 50, M34, {"metal3"}), False),
    # stage nets: capacitance and resistance under their role's and side's limits, each term past alone, each role
    # and side; not measured
    *[(f"stage_nets {role} {side} {term} {how}", (lambda role=role, side=side, term=term, how=how: gates.stage_net(
        f"a1{side}", role,
        (past if term == "C" and how == "past" else inside)(glim("stage_nets", "max_ff")[role][side], "max") * 1e-15,
        (past if term == "R" and how == "past" else inside)(glim("stage_nets", "max_ohm")[role][side], "max"))),
       how == "inside")
      for role in ("inner", "last") for side in "pn" for term in "CR" for how in ("inside", "past")],
    ("stage_nets not measured", lambda: gates.stage_net("a1p", "inner", None, None, problem="no R-C netlist"), False),
    # gate resistance of a signal device (max); not measured
    ("gate_resistance inside", lambda: gates.gate_resistance(inside(glim("gate_resistance", "max_ohm"), "max")), True),
    ("gate_resistance past", lambda: gates.gate_resistance(past(glim("gate_resistance", "max_ohm"), "max")), False),
    ("gate_resistance not measured", lambda: gates.gate_resistance(None, problem="no R-C netlist"), False),
    # output pair switching (min share on the on side)
    ("out_switching inside", lambda: gates.out_switching(inside(glim("out_switching", "min_share"), "min")), True),
    ("out_switching past", lambda: gates.out_switching(past(glim("out_switching", "min_share"), "min")), False),
    # offset trim: the picked code inside its range, on the positive and the negative side
    ("offset_trim + inside", lambda: gates.offset_trim(glim("offset_trim", "max_abs_code"), 1e-5, 3e-3), True),
    ("offset_trim + past", lambda: gates.offset_trim(glim("offset_trim", "max_abs_code") + 1, 1e-5, 3e-3), False),
    ("offset_trim - inside", lambda: gates.offset_trim(-glim("offset_trim", "max_abs_code"), -1e-5, -3e-3), True),
    ("offset_trim - past", lambda: gates.offset_trim(-glim("offset_trim", "max_abs_code") - 1, -1e-5, -3e-3), False),
    # current-source headroom (min |VDS| - |VDSAT| - the supply row's guard over every device): one device just past
    # among passing ones, in either place of the list; a pfet (negative VDS, VDSAT) held in magnitude; none measured
    ("headroom all inside", lambda: gates.headroom(_sources(inside_v=True)), True),
    ("headroom first past", lambda: gates.headroom(_sources(past_at=0)), False),
    ("headroom last past", lambda: gates.headroom(_sources(past_at=-1)), False),
    ("headroom pfet inside", lambda: gates.headroom([("pm", -(0.1 + lim("supply", "tail_guard_v") + 1e-6), -0.1)]), True),
    ("headroom pfet past", lambda: gates.headroom([("pm", -(0.1 + lim("supply", "tail_guard_v") - 1e-6), -0.1)]), False),
    # the hand chain against the model's bandwidth: just inside / past the limit above and below; no bandwidth
    ("hand_wiring above inside", lambda: gates.hand_wiring(1e9 * (1 + inside(glim("hand_wiring", "max_err_pct"), "max") / 100), 1e9), True),
    ("hand_wiring above past", lambda: gates.hand_wiring(1e9 * (1 + past(glim("hand_wiring", "max_err_pct"), "max") / 100), 1e9), False),
    ("hand_wiring below inside", lambda: gates.hand_wiring(1e9 * (1 - inside(glim("hand_wiring", "max_err_pct"), "max") / 100), 1e9), True),
    ("hand_wiring below past", lambda: gates.hand_wiring(1e9 * (1 - past(glim("hand_wiring", "max_err_pct"), "max") / 100), 1e9), False),
    ("hand_wiring no bandwidth", lambda: gates.hand_wiring(float("nan"), 1e9), False),
    # the sizing model against the build's lumped extraction: just inside / past, above and below; no eye
    ("sizing_model above inside", lambda: gates.sizing_model(50 + inside(glim("sizing_model", "max_eye_pts"), "max"), 50), True),
    ("sizing_model above past", lambda: gates.sizing_model(50 + past(glim("sizing_model", "max_eye_pts"), "max"), 50), False),
    ("sizing_model below inside", lambda: gates.sizing_model(50 - inside(glim("sizing_model", "max_eye_pts"), "max"), 50), True),
    ("sizing_model below past", lambda: gates.sizing_model(50 - past(glim("sizing_model", "max_eye_pts"), "max"), 50), False),
    ("sizing_model no eye", lambda: gates.sizing_model(float("-inf"), 50), False),
    ("sizing_model no extracted eye", lambda: gates.sizing_model(50, float("nan")), False),
    ("headroom a vdsat not read", lambda: gates.headroom([("a", 0.5, 0.1), ("b", 0.5, float("nan")), ("c", 0.5, 0.1)]), False),
    # Monte Carlo: the row held in every run
    ("mc dj every run inside", lambda: gates.every_run(np.full(30, inside(lim("dj", "max"), "max")),
                                                       lambda v: gates.dj(v, RATE, bench="mc")), True),
    ("mc dj one run past", lambda: gates.every_run(np.r_[np.full(29, 0.01), past(lim("dj", "max"), "max")],
                                                   lambda v: gates.dj(v, RATE, bench="mc")), False),
    ("mc eye one run past", lambda: gates.every_run(np.r_[np.full(29, eye_h(95)), eye_h(past(lim("eye_height", "min"), "min"))],
                                                    lambda v: gates.eye_height(v, IMOD, bench="mc"), np.argmin), False),
    ("mc eye every run inside", lambda: gates.every_run(np.full(30, eye_h(inside(lim("eye_height", "min"), "min"))),
                                                        lambda v: gates.eye_height(v, IMOD, bench="mc"), np.argmin), True),
]

# LVS: each kind of netgen outcome, from real netgen reports (tests/cases/lvs/, make_cases.sh)
LVS_CASES = {"match": True, "property": False, "mismatch": False, "mismatch_source": False,
             "pins_missing": False, "pins_extra": False, "pins_renamed": False}
CASES += [(f"lvs {name}", (lambda n=name: gates.lvs(lvs.top_verdict((CASES_DIR / "lvs" / f"{n}.out").read_text()))),
           ok) for name, ok in LVS_CASES.items()]
CASES += [("lvs no report", lambda: gates.lvs(lvs.top_verdict("")), False)]


@pytest.mark.parametrize("make, expect", [c[1:] for c in CASES], ids=[c[0] for c in CASES])
def test_gate(make, expect):
    check = make()
    assert check.ok is expect, f"{check.figure}: {check.measured} against {check.limit}"


def test_every_row_and_bench_figure_with_a_limit_has_a_gate_case():
    """Each spec row held by a gate and each bench figure of spec.yaml's gates appears in CASES, both ways."""
    held = {"eye_height", "dj", "power", "area", "load_z", "modulation", "supply", "peak_dac", "startup",
            "chain_bw", "drain_soa", "drc", "lvs", "offset_trim", "out_switching", "extraction", "diff_routes",
            "stage_nets", "gate_resistance", "headroom", "hand_wiring", "sizing_model"}
    rows = {}
    for _, make, expect in CASES:
        rows.setdefault(make().row, set()).add(expect)
    for r in held:
        assert rows.get(r) == {True, False}, f"{r}: needs a passing and a failing case"
    assert set(config.spec()["gates"]) - {"views"} <= held     # views: no figure yet (spec/open.yaml)


def test_lvs_cases_read_as_their_kind():
    kinds = {name: lvs.top_verdict((CASES_DIR / "lvs" / f"{name}.out").read_text()) for name in LVS_CASES}
    assert kinds["match"] == "match" and kinds["property"] == "property errors"
    assert kinds["mismatch"] == kinds["mismatch_source"] == "netlists do not match"
    assert kinds["pins_missing"] == kinds["pins_extra"] == kinds["pins_renamed"] == "pins do not match"


# --- the supply step's two windows: a delay excursion during the step, a clean eye after it -------------------

def _stepped_nrz(shift_ui: float):
    """PRBS-7 over the supply step's bits (settling and two periods), 1 ps steps, 10 ps edges; 60 bits from the step
    on delayed by shift_ui (a supply step's excursion)."""
    ui, dt = 1 / RATE, 1e-12
    _, _, total = supply_step.bits_at()
    bits = eye_an.prbs7(total)
    t = np.arange(int(total * ui / dt)) * dt
    idx = t / ui
    step_at = supply_step.bits_at()[0]
    shift = np.where((idx >= step_at) & (idx < step_at + 60), shift_ui, 0.0)
    k = np.clip(np.floor(idx - shift).astype(int), 0, total - 1)
    frac = (idx - shift) - np.floor(idx - shift)
    prev = np.clip(k - 1, 0, total - 1)
    level = lambda b: 2.0 * b - 1
    ramp = np.clip(frac / (10e-12 / ui), 0, 1)
    y = IMOD * (level(bits[prev]) + (level(bits[k]) - level(bits[prev])) * ramp)
    return eye_bench.EyeRun("tt", 9, 15, 0, "osa", t, y, None, 0.0, 0.0, 0.0, RATE, config.design()["settle_bits"])


@pytest.mark.parametrize("shift_ui, during_ok", [(0.05, True), (0.3, False)])
def test_supply_step_windows(shift_ui, during_ok):
    run = _stepped_nrz(shift_ui)
    settle = config.design()["settle_bits"]
    _, after_from, total = supply_step.bits_at()
    during = supply_step.window(run, settle, after_from)
    after = supply_step.window(run, after_from, total)
    d = eye_bench.row_checks(during, IMOD, "down, during", "supply-step")
    a = eye_bench.row_checks(after, IMOD, "down, after", "supply-step")
    assert all(c.ok for c in a), [c.measured for c in a]
    assert d[1].ok is during_ok, d[1].measured            # Dj row: the excursion is jitter in the 'during' window


# --- the open list's verdict: only a failure it does not list fails a run -----------------------------------

def test_open_list_sorts_listed_and_new_failures(monkeypatch):
    """An open entry (made here: the list may hold none) covers its own failure and no other bench's."""
    e = open_list.Entry("x", "dj", "mc", "open", "c", "0.2 UI", "w", "l", "s", ("tt",), "modulation code 15")
    monkeypatch.setattr(open_list, "entries", lambda: (e,))
    corner = e.corners[0]
    listed = gates.Check("x", "-", "-", "-", "-", False, e.row, e.bench, corner, e.cond)
    new = gates.Check("x", "-", "-", "-", "-", False, e.row, e.bench + "-elsewhere", corner, e.cond)
    s = open_list.sort([listed, new])
    assert [c for c, _ in s.open_fails] == [listed] and s.new_fails == [new]


# --- the module itself must fail when the verdicts are bypassed ------------------------------------------------

def _forced_outcomes(mode: str, tmp_path) -> dict[str, str]:
    xml = tmp_path / f"forced_{mode}.xml"
    env = dict(os.environ, DIAL_PEAK_FORCE_VERDICT=mode,
               PYTHONPATH=os.pathsep.join([str(CASES_DIR), os.environ.get("PYTHONPATH", "")]))
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "force_verdict", __file__, "-k", "test_gate[",
                        f"--junitxml={xml}", "-p", "no:cacheprovider"], capture_output=True, text=True, env=env,
                       cwd=Path(__file__).parents[1], stdin=subprocess.DEVNULL)
    assert r.returncode != 0, f"forced {mode}: the module still passed\n{r.stdout[-2000:]}"
    out = {}
    for case in ET.parse(xml).getroot().iter("testcase"):
        name = case.get("name")
        out[name[name.index("[") + 1:-1]] = "failed" if case.find("failure") is not None else "passed"
    return out


@pytest.mark.parametrize("mode", ["pass", "fail"])
def test_verdicts_forced_either_way_fail_this_module(mode, tmp_path):
    """Forced to pass, every case that must fail fails; forced to fail, every case that must pass fails."""
    outcomes = _forced_outcomes(mode, tmp_path)
    assert len(outcomes) == len(CASES)
    for name, _, expect in CASES:
        should_fail = (not expect) if mode == "pass" else expect
        assert outcomes[name] == ("failed" if should_fail else "passed"), (mode, name)


def _scaled(tree, factor, skip=("steps", "prbs", "max_at_code0_count")):
    """A copy of a spec/process tree with every float limit scaled (integers such as code counts kept)."""
    if isinstance(tree, dict):
        return {k: (v if k in skip else _scaled(v, factor, skip)) for k, v in tree.items()}
    if isinstance(tree, list):
        return [_scaled(v, factor, skip) for v in tree]
    return tree * factor if isinstance(tree, float) else tree


def test_gates_read_their_limits_from_spec(monkeypatch):
    """Every limit of spec.yaml and the device rating of process.yaml moved by 10 %: each case, built from the moved
    limits, must keep its verdict. A gate with a limit typed into the code would disagree."""
    spec, proc = _scaled(config.spec(), 1.1), _scaled(config.process(), 1.1)
    assert spec["rows"] != config.spec()["rows"]
    monkeypatch.setattr(config, "spec", lambda: spec)
    monkeypatch.setattr(config, "process", lambda: proc)
    for name, make, expect in CASES:
        assert make().ok is expect, name


@pytest.mark.parametrize("sign", [+1, -1])
def test_dnl_sweep_puts_the_named_step_at_the_named_dnl(sign):
    """The DNL cases above test the gate only if their sweep has the DNL they claim (and no larger one)."""
    codes, imod = _dnl_sweep(sign * 0.5)
    steps = np.diff(imod)
    dnl = steps / steps.mean() - 1
    assert dnl[np.argmax(np.abs(dnl))] == pytest.approx(sign * 0.5) and np.sort(np.abs(dnl))[-2] < 0.1


def test_headroom_over_no_source_is_an_error_not_a_pass():
    with pytest.raises(config.DialPeakError, match="no current source measured"):
        gates.headroom([])
