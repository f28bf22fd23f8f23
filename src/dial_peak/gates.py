"""Gates: every check of a measured figure against its limit, in one place.

One function per kind of figure. Limits are read from spec/ (spec.yaml's rows and its `gates` section,
process.yaml's device rating), never typed here. Each gate returns a Check naming the row it holds (a spec row
or a bench figure of spec.yaml's `gates`), the bench, the corner and the condition, so that a failing check can
be matched against the list of figures not yet met (spec/open.yaml). Every verdict passes through _verdict();
tests/test_gates.py drives each gate just inside and just past its limit, and forces _verdict both ways.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import config


@dataclass
class Check:
    figure: str            # what was measured, where (printed)
    requirement: str       # the requirement's figure (printed beside the limit)
    limit: str             # the limit in force (printed)
    measured: str
    margin: str
    ok: bool
    row: str = ""          # spec row id, or a bench figure of spec.yaml's `gates`
    bench: str = ""        # the bench that measured it
    corner: str = ""       # corner name (tt, ss85, ff-40, tt-mm, ...), "" if none
    cond: str = ""         # condition within the bench (e.g. "8 mA", "down, during", "code 15")


def _verdict(ok) -> bool:
    """The one place a comparison becomes a pass or a fail."""
    return bool(ok)


def row_limit(row_id: str) -> dict:
    return config.spec_row(row_id)["limit"]


def gate_spec(gate_id: str) -> dict:
    """A bench figure's entry in spec.yaml's `gates` section (quantity, limit, reason)."""
    gates = config.spec().get("gates", {})
    if gate_id not in gates:
        raise KeyError(gate_id)
    return gates[gate_id]


def known_ids() -> set[str]:
    """Every id a check may name: the spec rows and the bench figures."""
    return {r["id"] for r in config.spec()["rows"]} | set(config.spec().get("gates", {}))


def _requirement(row_id: str) -> str:
    try:
        return config.spec_row(row_id)["requirement"]
    except KeyError:
        return gate_spec(row_id)["quantity"]


def _where(bench: str, corner: str, cond: str) -> str:
    return ", ".join(x for x in (bench, corner, cond) if x)


def _check(row, name, limit, measured, margin, ok, bench, corner, cond) -> Check:
    return Check(f"{name}, {_where(bench, corner, cond)}", _requirement(row), limit, measured, margin, _verdict(ok),
                 row, bench, corner, cond)


# --- the requirement's rows ------------------------------------------------------------------------------------

def eye_height(height_a: float, imod_a: float, bench: str = "eye", corner: str = "", cond: str = "") -> Check:
    """Eye height as % of the set modulation's peak-to-peak, 2 x Imod (row eye_height). -inf: no eye."""
    lim = row_limit("eye_height")["min"]
    pct = 100 * height_a / (2 * imod_a) if np.isfinite(height_a) else float("-inf")
    measured = f"{height_a*1e3:.2f} mA = {pct:.1f} % of 2 x {imod_a*1e3:.2f} mA" if np.isfinite(pct) else "no eye"
    return _check("eye_height", "eye height", f">= {lim:g} % of 2 x Imod", measured, f"{pct - lim:+.1f} %",
                  pct >= lim, bench, corner, cond)


def dj(dj_ui: float, rate: float, dcd_ui: float | None = None, bench: str = "eye", corner: str = "",
       cond: str = "") -> Check:
    """Deterministic jitter, peak-to-peak of the folded crossings, in UI (row dj). inf: no eye."""
    lim = row_limit("dj")["max"]
    if np.isfinite(dj_ui):
        measured = f"{dj_ui:.3f} UI ({dj_ui / rate * 1e12:.1f} ps)" + (f", DCD {dcd_ui:.3f} UI" if dcd_ui is not None else "")
    else:
        measured = "no eye"
    return _check("dj", "Dj", f"<= {lim:g} UI", measured, f"{lim - dj_ui:+.3f} UI", dj_ui <= lim, bench, corner, cond)


def power(watts: float, bench: str = "eye", corner: str = "", cond: str = "") -> Check:
    lim = row_limit("power")["max"]
    mw = watts * 1e3
    return _check("power", "power", f"<= {lim:g} mW", f"{mw:.2f} mW", f"{lim - mw:+.2f} mW", mw <= lim,
                  bench, corner, cond)


def area(mm2: float, bench: str = "layout", corner: str = "", cond: str = "") -> Check:
    lim = row_limit("area")["max"]
    return _check("area", "area per lane", f"<= {lim:g} mm2", f"{mm2:.5f} mm2", f"{lim - mm2:+.5f} mm2", mm2 <= lim,
                  bench, corner, cond)


def modulation(codes: list[int], imod_a: np.ndarray, bench: str = "modulation", corner: str = "",
               cond: str = "") -> list[Check]:
    """The modulation row as the requirement states it: code 0 at or below 2 mA, the top code at or above 8 mA (the 16
    codes cover 2 to 8 mA), every step positive, DNL within the row's +/- LSB (steps against their mean)."""
    lim = row_limit("modulation")
    by_code = dict(zip(codes, np.asarray(imod_a) * 1e3))
    out = []
    lo, hi = 0, lim["steps"] - 1
    if lo in by_code:
        i = by_code[lo]
        out.append(_check("modulation", "Imod", f"<= {lim['max_at_code0']:g} mA", f"{i:.3f} mA",
                          f"{lim['max_at_code0'] - i:+.3f} mA", i <= lim["max_at_code0"], bench, corner,
                          _join(cond, f"code {lo}")))
    if hi in by_code:
        i = by_code[hi]
        out.append(_check("modulation", "Imod", f">= {lim['min_at_code15']:g} mA", f"{i:.3f} mA",
                          f"{i - lim['min_at_code15']:+.3f} mA", i >= lim["min_at_code15"], bench, corner,
                          _join(cond, f"code {hi}")))
    steps = np.diff([by_code[c] for c in sorted(by_code)])
    if len(steps):
        out.append(_check("modulation", "Imod", "every step > 0 (monotonic)", f"min step {steps.min():.3f} mA",
                          f"{steps.min():+.3f} mA", (steps > 0).all(), bench, corner, _join(cond, "steps")))
    if len(steps) > 1:
        dnl = steps / steps.mean() - 1
        worst = float(np.abs(dnl).max())
        out.append(_check("modulation", "Imod", f"DNL within +/- {lim['dnl_lsb']:g} LSB",
                          f"{dnl.min():+.2f} / {dnl.max():+.2f} LSB", f"{lim['dnl_lsb'] - worst:+.2f} LSB",
                          worst <= lim["dnl_lsb"], bench, corner, _join(cond, "DNL")))
    return out


def load_z(err_pct: float, bench: str = "load-z", corner: str = "", cond: str = "") -> Check:
    lim = row_limit("load_z")["max"]
    return _check("load_z", "load Z vs Eq. 3", f"<= {lim:g} %", f"{err_pct:.1f} %", f"{lim - err_pct:+.1f} %",
                  err_pct <= lim, bench, corner, cond)


def tail_headroom(vds_tail: float, vdsat_tail: float, vds_pair: float, vdsat_pair: float, bench: str = "hand",
                  corner: str = "", cond: str = "") -> Check:
    """The supply row's headroom criterion: tail VDS >= VDSAT + guard and pair VDS >= VDSAT."""
    guard = row_limit("supply")["tail_guard_v"]
    margin = min(vds_tail - vdsat_tail - guard, vds_pair - vdsat_pair)
    return _check("supply", "tail headroom", f"tail VDS >= VDSAT + {guard*1e3:g} mV, pair VDS >= VDSAT",
                  f"tail {vds_tail:.3f} V vs {vdsat_tail:.3f} V, pair {vds_pair:.3f} V vs {vdsat_pair:.3f} V",
                  f"{margin*1e3:+.0f} mV", margin >= 0, bench, corner, cond)


# --- bench figures (spec.yaml `gates`) ---------------------------------------------------------------------------

def drain_soa(v_max: float, bench: str = "eye", corner: str = "", cond: str = "") -> Check:
    lim = config.process()["device_vds_max"]
    return _check("drain_soa", "drain SOA", f"<= {lim:g} V", f"{v_max:.3f} V max", f"{lim - v_max:+.3f} V",
                  v_max <= lim, bench, corner, cond)


def peak_dac(codes: list[int], vctrl: np.ndarray, bench: str = "peak-dac", corner: str = "",
             cond: str = "") -> list[Check]:
    """Each code lowers Vctrl (less peaking), and the codes span at least the gate's Vctrl range."""
    lim = gate_spec("peak_dac")["limit"]
    v = np.asarray(vctrl)[np.argsort(codes)]
    steps = -np.diff(v)
    span = float(v[0] - v[-1])
    return [_check("peak_dac", "Vctrl monotonic", "every code lowers Vctrl",
                   f"{v[0]:.3f} .. {v[-1]:.3f} V, step {steps.min()*1e3:.1f}-{steps.max()*1e3:.1f} mV",
                   f"{steps.min()*1e3:+.1f} mV", (steps > 0).all(), bench, corner, _join(cond, "monotonic")),
            _check("peak_dac", "Vctrl span", f">= {lim['min_span_v']:g} V", f"{span:.3f} V",
                   f"{span - lim['min_span_v']:+.3f} V", span >= lim["min_span_v"], bench, corner, _join(cond, "span"))]


def startup(rel_err: np.ndarray, settled: bool, names: tuple[str, ...], bench: str = "startup", corner: str = "",
            cond: str = "") -> Check:
    """After the ramp every watched signal ends within the gate's tolerance of its operating point, and it got
    there before the run ended (settled: the last excursion lies inside the simulated time)."""
    tol = gate_spec("startup")["limit"]["tolerance"]
    err = np.asarray(rel_err)
    worst = int(np.argmax(err))
    return _check("startup", "start-up", f"every signal within {tol:.1%} of its op, settled in the run",
                  f"worst {names[worst]} {err[worst]:.2%}" + ("" if settled else ", still moving at the end"),
                  f"{tol - err.max():+.2%}", (err <= tol).all() and settled, bench, corner, cond)


def chain_bw(bw_peaked: float | None, bw_nopeak: float, bench: str = "chain-bw", corner: str = "",
             cond: str = "") -> Check:
    """The peaked chain's -3 dB bandwidth (None: no Vctrl within the in-band peaking bound) against the
    unpeaked one's."""
    lim = gate_spec("chain_bw")["limit"]["min_ratio"]
    ratio = bw_peaked / bw_nopeak if bw_peaked else 0.0
    measured = (f"{bw_peaked/1e9:.2f} vs {bw_nopeak/1e9:.2f} GHz" if bw_peaked else
                f"no usable peaking vs {bw_nopeak/1e9:.2f} GHz")
    return _check("chain_bw", "chain bandwidth, peaked / unpeaked", f">= x{lim:g}", measured,
                  f"x{ratio:.2f} (limit x{lim:g})", ratio >= lim, bench, corner, cond)


def gate_resistance(ohm: float | None, bench: str = "layout", corner: str = "", cond: str = "",
                    problem: str = "") -> Check:
    """One signal device's gate resistance (verify.extraction.gate_resistance; None: not measured, the problem
    says why) under spec.yaml's limit."""
    lim = gate_spec("gate_resistance")["limit"]["max_ohm"]
    if ohm is None:
        return _check("gate_resistance", "gate resistance", f"<= {lim:g} ohm",
                      f"not measured{': ' + problem if problem else ''}", "-", False, bench, corner, cond)
    return _check("gate_resistance", "gate resistance", f"<= {lim:g} ohm", f"{ohm:.1f} ohm", f"{lim - ohm:+.1f} ohm",
                  ohm <= lim, bench, corner, cond)


def drc(count: int, deck: str, bench: str = "cells", corner: str = "", cond: str = "", problem: str = "") -> Check:
    """Errors on the kit's full deck (count < 0, or a problem: the deck did not run whole; the problem is shown)."""
    lim = gate_spec("drc")["limit"]["max"]
    ran = count >= 0 and not problem
    measured = f"{count} errors" if ran else f"did not run: {problem}" if problem else "did not run"
    return _check("drc", f"DRC ({deck})", f"<= {lim} errors", measured, f"{lim - count:+d}" if ran else "-",
                  ran and count <= lim, bench, corner, _join(cond, deck))


def lvs(verdict: str, bench: str = "cells", corner: str = "", cond: str = "") -> Check:
    """The verdict of verify.lvs (netgen's report read whole, then the pin order): only an exact match passes."""
    need = gate_spec("lvs")["limit"]["verdict"]
    return _check("lvs", "LVS", need, verdict, "-", verdict == need, bench, corner, cond)


def extraction(held, bench: str = "layout", corner: str = "", cond: str = "", problem: str = "") -> Check:
    """The R-C netlist held to the layout's LVS netlist (verify.extraction.hold; None: no R-C netlist): the same
    device count, every net (netgen match with the parasitic R shorted), the reference's port order, and at least
    the resistors and capacitors spec.yaml asks."""
    lim = gate_spec("extraction")["limit"]
    limit = (f"devices {lim['devices']}, nets {lim['nets']}, ports {lim['ports']}, resistors >= "
             f"{lim['min_resistors']}, capacitors >= {lim['min_capacitors']}")
    if held is None:
        return _check("extraction", "R-C extraction", limit, f"no R-C netlist{': ' + problem if problem else ''}",
                      "-", False, bench, corner, cond)
    n = held.counts
    short = list(held.problems)
    for k in ("resistors", "capacitors"):
        if n.get(k, 0) < lim[f"min_{k}"]:
            short.append(f"{k} {n.get(k, 0)} < {lim[f'min_{k}']}")
    measured = (f"{n.get('devices', 0)} devices (LVS netlist {held.lvs_devices}), {n.get('resistors', 0)} resistors, "
                f"{n.get('capacitors', 0)} capacitors")
    return _check("extraction", "R-C extraction", limit, measured + ("; " + "; ".join(short) if short else
                  "; nets and ports as the LVS netlist"), "-", not short, bench, corner, cond)


def diff_routes(len_p: float, len_n: float, layers_p: set, layers_n: set, bench: str = "layout", corner: str = "",
                cond: str = "") -> Check:
    """One differential pair of straps: |length p - length n| within the limit, and the same layers."""
    lim = gate_spec("diff_routes")["limit"]["max_mismatch_um"]
    d = abs(len_p - len_n)
    same = set(layers_p) == set(layers_n)
    return _check("diff_routes", "differential straps", f"length mismatch <= {lim:g} um, same layers",
                  f"{len_p:.1f} / {len_n:.1f} um ({d:.1f} um)" + ("" if same else
                  f"; layers {'+'.join(sorted(layers_p))} / {'+'.join(sorted(layers_n))}"),
                  f"{lim - d:+.1f} um", d <= lim and same, bench, corner, cond)


def stage_net(net: str, role: str, c_f: float | None, r_ohm: float | None, length_um: float | None = None,
              bench: str = "layout", corner: str = "", cond: str = "", problem: str = "") -> Check:
    """One stage net's wiring at the gate's corner: its lumped capacitance (F) and drive-to-load resistance (ohm)
    each under its role's (inner / last) and side's (p / n) limit; both terms must hold. None, or a problem: not
    measured, a failed check."""
    g = gate_spec("stage_nets")["limit"]
    side = net[-1]
    cmax, rmax = g["max_ff"][role][side], g["max_ohm"][role][side]
    limit = f"<= {cmax:g} fF and <= {rmax:g} ohm ({role} stage net)"
    where = cond or f"{net} ({role})"
    if c_f is None or r_ohm is None or problem or not (np.isfinite(c_f) and np.isfinite(r_ohm)):
        return _check("stage_nets", "stage net wiring", limit, f"not measured: {problem or 'no figure'}", "-", False,
                      bench, corner, where)
    cff = c_f * 1e15
    measured = f"{cff:.1f} fF, {r_ohm:.1f} ohm" + (f" ({length_um:.1f} um routed)" if length_um is not None else "")
    return _check("stage_nets", "stage net wiring", limit, measured, f"{cmax - cff:+.1f} fF, {rmax - r_ohm:+.1f} ohm",
                  cff <= cmax and r_ohm <= rmax, bench, corner, where)


def out_switching(share_on: float, bench: str = "budget", corner: str = "", cond: str = "") -> Check:
    """The output pair steers the modulation current: the share that flows on the on side with the input held at
    one of its two levels (I(on) / (I(on) + I(off)))."""
    lim = gate_spec("out_switching")["limit"]["min_share"]
    return _check("out_switching", "output pair switching", f">= {lim:.0%} of Imod on the on side",
                  f"{share_on:.2%}", f"{100 * (share_on - lim):+.2f} points", share_on >= lim, bench, corner, cond)


def hand_wiring(hand_bw: float, model_bw: float, bench: str = "hand", corner: str = "", cond: str = "") -> Check:
    """The hand chain's -3 dB bandwidth against the model lane's own .ac (hand_wiring.py), within max_err_pct."""
    lim = gate_spec("hand_wiring")["limit"]["max_err_pct"]
    if not (np.isfinite(hand_bw) and np.isfinite(model_bw)) or model_bw <= 0 or hand_bw <= 0:
        return _check("hand_wiring", "hand chain bandwidth vs the model", f"within {lim:g} %",
                      f"no bandwidth (hand {hand_bw}, model {model_bw})", "-", False, bench, corner, cond)
    err = 100 * (hand_bw / model_bw - 1)
    return _check("hand_wiring", "hand chain bandwidth vs the model", f"within {lim:g} %",
                  f"{hand_bw / 1e9:.2f} vs {model_bw / 1e9:.2f} GHz ({err:+.1f} %)", f"{lim - abs(err):+.1f} %",
                  abs(err) <= lim, bench, corner, cond)


def sizing_model(model_pct: float, lumped_pct: float, bench: str = "sizing", corner: str = "",
                 cond: str = "") -> Check:
    """The sizing model's eye (schematic cells plus a build's lumped capacitance) against the build's own lumped
    extraction in the same deck, both in % of the same 2 x Imod: within max_eye_pts points."""
    lim = gate_spec("sizing_model")["limit"]["max_eye_pts"]
    if not (np.isfinite(model_pct) and np.isfinite(lumped_pct)):
        return _check("sizing_model", "sizing model vs lumped extraction", f"within {lim:g} points of eye",
                      f"no eye (model {model_pct}, extraction {lumped_pct})", "-", False, bench, corner, cond)
    d = model_pct - lumped_pct
    return _check("sizing_model", "sizing model vs lumped extraction", f"within {lim:g} points of eye",
                  f"{model_pct:.1f} vs {lumped_pct:.1f} % ({d:+.1f} points)", f"{lim - abs(d):+.1f} points",
                  abs(d) <= lim, bench, corner, cond)


def headroom(devices: list[tuple[str, float, float]], bench: str = "headroom", corner: str = "",
             cond: str = "") -> Check:
    """Every current source above its saturation voltage by the supply row's guard: devices is [(name, VDS, VDSAT)]
    (pfets negative, held in magnitude); the check names the device of the least margin and counts those that
    pass. No device is no check passed: an error."""
    if not devices:
        raise config.DialPeakError("headroom: no current source measured")
    guard = row_limit("supply")["tail_guard_v"]
    margins = [abs(vds) - abs(vdsat) - guard for _, vds, vdsat in devices]
    i = int(np.argmin(margins))
    name, vds, vdsat = devices[i]
    fails = sum(m < 0 for m in margins)
    return _check("headroom", "current-source headroom", f"|VDS| >= |VDSAT| + {guard * 1e3:g} mV, every source",
                  f"least: {name} {abs(vds):.3f} V vs {abs(vdsat):.3f} V; {len(devices) - fails} of {len(devices)} pass",
                  f"{margins[i] * 1e3:+.0f} mV", fails == 0 and margins[i] >= 0, bench, corner, cond)


def offset_trim(code: int, residual_a: float, untrimmed_a: float, bench: str = "offset", corner: str = "",
                cond: str = "") -> Check:
    """The crossing-point trim's pick lies inside its range: a pick at the end of the range (the gate's
    max_abs_code + 1) says the die may need more correction than the trim holds."""
    lim = gate_spec("offset_trim")["limit"]["max_abs_code"]
    return _check("offset_trim", "offset trim code", f"|code| <= {lim}",
                  f"code {code:+d}: idle {untrimmed_a*1e3:+.3f} -> {residual_a*1e3:+.3f} mA",
                  f"{lim - abs(code):+d} codes", abs(code) <= lim, bench, corner, cond)


def every_run(values, gate, worst_of=np.argmax) -> Check:
    """A gate held in every Monte Carlo run (one die each): the worst run's check (worst_of picks its index:
    argmax for a maximum row, argmin for a minimum row), with the count of runs that pass."""
    checks = [gate(v) for v in values]
    worst = checks[int(worst_of(np.asarray(values, dtype=float)))]
    fails = sum(not c.ok for c in checks)
    return Check(worst.figure, worst.requirement, worst.limit + " in every run",
                 f"{len(checks) - fails} of {len(checks)} runs pass; " + worst.measured, worst.margin,
                 _verdict(fails == 0), worst.row, worst.bench, worst.corner, worst.cond)


def _join(*parts: str) -> str:
    return ", ".join(p for p in parts if p)
