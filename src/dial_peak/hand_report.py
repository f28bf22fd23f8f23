"""The first milestone's report (build/reports/hand-analysis.md; docs/hand-analysis.md with `dial-peak hand --docs`),
written from the figures `dial-peak hand` measured.

Every figure in the prose comes from figures(): the run's StagePoints, chain summaries, budgets and the device
sizes read from the LVS netlists. The hand notes of spec/spec.yaml are templates over the same dict ({name}
placeholders), filled by fill(), which refuses a name the dict does not provide.
"""
from __future__ import annotations

from pathlib import Path
from string import Formatter

import numpy as np

from . import config
from .hand import NF, StagePoint

DEFAULT_PATH = config.BUILD_DIR / "reports" / "hand-analysis.md"
DOCS_PATH = config.ROOT / "docs" / "hand-analysis.md"


def _rng(vals, nd: int = 2, scale: float = 1.0) -> str:
    """'a-b' over the values (one figure when both ends print the same)."""
    vals = [v * scale for v in vals if v is not None and np.isfinite(v)]
    if not vals:
        return "none"
    lo, hi = f"{min(vals):.{nd}f}", f"{max(vals):.{nd}f}"
    return lo if lo == hi else f"{lo}-{hi}"


def _by_corner(vals: dict, fmt: str) -> str:
    return ", ".join(f"{c} {format(v, fmt) if v is not None else 'none'}" for c, v in vals.items())


def _g(x: float) -> str:
    return f"{x:g}"


def _hand_vs_bench(summaries: dict, bench: dict | None) -> str:
    if not bench:
        return "not compared with (run without the bench)"
    ratios = []
    for c, s in summaries.items():
        b = bench.get(c)
        if not b:
            continue
        ratios.append(s["bw_nopeak"] / b["bw_nopeak"])
        if s["best"] and b["best"]:
            ratios.append(s["best"]["bw"] / b["best"]["bw"])
    if ratios and all(r > 1 for r in ratios):
        return "optimistic against"
    if ratios and all(r < 1 for r in ratios):
        return "pessimistic against"
    return "neither uniformly above nor below"


def load_z_figures(load_z: list[dict] | None) -> dict[str, str]:
    """The load-z bench's figures for the load_z row's revision: its error against Eq. 3 as printed and against
    the complete Fig. 1(b) form, and R / (1/gm) over the row's Vctrl span ('not run' without the bench)."""
    keys = ("load_z_eq3_err_pct_min", "load_z_eq3_err_pct_max", "load_z_err_pct_min", "load_z_err_pct_max",
            "load_z_eq3_worst", "load_z_r_over_requ_min", "load_z_r_over_requ_max")
    if not load_z:
        return {k: "(not run)" for k in keys}
    worst = max(load_z, key=lambda m: m["eq3_err_pct"])
    ratio = [m["r"] * m["gm"] for m in load_z]
    return dict(zip(keys, (f"{min(m['eq3_err_pct'] for m in load_z):.0f}", f"{worst['eq3_err_pct']:.0f}",
                           f"{min(m['max_err_pct'] for m in load_z):.0f}", f"{max(m['max_err_pct'] for m in load_z):.0f}",
                           f"{worst['corner']}, Vctrl {worst['vctrl']:g} V", f"{min(ratio):.1f}", f"{max(ratio):.1f}")))


def figures(tied: dict[str, list[StagePoint]], gnd: dict[str, list[StagePoint]], summaries: dict, budgets: dict,
            bench: dict | None, stages: int, load_z: list[dict] | None = None) -> dict[str, str]:
    """Every figure the report's prose and the spec's hand notes may quote, formatted, by name."""
    d = config.design()
    guard = config.spec_row("supply")["limit"]["tail_guard_v"]
    vin = config.spec_row("input")["requirement_value"]  # mVppd, the requirement's input
    p0 = {c: pts[0] for c, pts in tied.items()}    # lowest Vctrl: DC figures do not depend on Vctrl
    g0 = {c: pts[0] for c, pts in gnd.items()}
    all_pts = [p for pts in tied.values() for p in pts]
    gains = [s["gain_db"] for s in summaries.values()]
    best = {c: s["best"] for c, s in summaries.items()}
    peaked = [b["bw"] for b in best.values() if b]
    cur = budgets["currents_a"]
    sz = budgets["sizes"]
    return {
        "stages": f"{stages}",
        "corners": ", ".join(tied),
        "n_corners": f"{len(tied)}",
        "vdd_v": _g(config.supply()),
        "nf_model": NF.removeprefix("msky130_fd_pr__"),
        # the load and Eq. 3, at the lowest Vctrl of the sweep
        "vctrl_low_v": _g(min(p.vctrl for p in all_pts)),
        "r_over_requ_low": _rng([p.r_pfet / p.requ for p in p0.values()], 2),
        "lequ_eq3_low_nh": _rng([p.lequ_eq3 for p in p0.values()], 2, 1e9),
        "lequ_net_low_nh": _rng([p.lequ for p in p0.values()], 2, 1e9),
        # headroom
        "tail_guard_mv": f"{guard * 1e3:.0f}",
        "tail_margin_mv_by_corner": _by_corner({c: 1e3 * p.tail_margin for c, p in p0.items()}, "+.0f"),
        "headroom_ok_count": f"{sum(p.headroom_ok for p in p0.values())}",
        "headroom_fail_corners": ", ".join(c for c, p in p0.items() if not p.headroom_ok) or "none",
        "gndbody_margin_mv_by_corner": _by_corner({c: 1e3 * p.tail_margin for c, p in g0.items()}, "+.0f"),
        "gndbody_fail_corners": ", ".join(c for c, p in g0.items() if not p.headroom_ok) or "no corner",
        "vout_gnd_v": _rng([p.v_out for p in g0.values()], 2),
        "load_vgs_drop_mv": _rng([g0[c].vgs_load - p0[c].vgs_load for c in p0 if c in g0], 0, 1e3),
        "vdsat_tail_v": _rng([p.vdsat_tail for p in p0.values()], 2),
        "tail_vds_v_by_corner": _by_corner({c: p.vds_tail for c, p in p0.items()}, ".3f"),
        "replica_vds_v_by_corner": _by_corner({c: p.vds_replica for c, p in p0.items()}, ".3f"),
        "keepalive_pct": _rng([p.i_keepalive / p.i_tail for p in p0.values()], 0, 100),
        "i_tail_ma": _rng([p.i_tail for p in p0.values()], 2, 1e3),
        # device sizes (LVS netlists)
        "pair_w_um": _g(sz["pair"]["W"]), "pair_l_um": _g(sz["pair"]["L"]), "pair_nf": f"{sz['pair']['nf']}",
        "tail_w_um": _g(sz["tail"]["W"]), "tail_l_um": _g(sz["tail"]["L"]),
        "pre_tail_w_um": _g(sz["pre_tail"]["W"]), "pre_tail_l_um": _g(sz["pre_tail"]["L"]),
        # the chain
        "stage_gain_min": f"{min(p.gain for p in all_pts):.2f}",
        "stage_gain_max": f"{max(p.gain for p in all_pts):.2f}",
        "chain_gain_db_min": f"{min(gains):.1f}",
        "chain_gain_db_max": f"{max(gains):.1f}",
        "chain_out_mvppd_min": f"{vin * 10 ** (min(gains) / 20):.0f}",
        "chain_out_mvppd_max": f"{vin * 10 ** (max(gains) / 20):.0f}",
        "max_inband_peaking_db": _g(d["max_inband_peaking_db"]),
        "rate_gbps": _g(config.bit_rate() / 1e9),
        "bw_nopeak_ghz_min": f"{min(s['bw_nopeak'] for s in summaries.values()) / 1e9:.2f}",
        "bw_nopeak_ghz_max": f"{max(s['bw_nopeak'] for s in summaries.values()) / 1e9:.2f}",
        "bw_peak_ghz_min": f"{min(peaked) / 1e9:.2f}" if peaked else "none",
        "bw_peak_ghz_max": f"{max(peaked) / 1e9:.2f}" if peaked else "none",
        "bw_peak_rate_min": f"{min(peaked) / config.bit_rate():.2f}" if peaked else "none",
        "bw_peak_rate_max": f"{max(peaked) / config.bit_rate():.2f}" if peaked else "none",
        "bw_peak_vctrl_by_corner": ", ".join(f"{c} {_g(b['vctrl']) + ' V' if b else 'none'}" for c, b in best.items()),
        "hand_vs_bench": _hand_vs_bench(summaries, bench),
        # power and area
        "imod_ma": _g(budgets["imod_a"] * 1e3),
        "power_mw_min": f"{min(budgets['power_w'].values()) * 1e3:.1f}",
        "power_mw_max": f"{max(budgets['power_w'].values()) * 1e3:.1f}",
        "power_mw_by_corner": _by_corner({c: w * 1e3 for c, w in budgets["power_w"].items()}, ".1f"),
        "pre_driver_ratio": f"{budgets['pre_driver_ratio']:.2f}",
        "op_bench_stages": f"{budgets['op_bench_stages']}",
        "i_stage_ma": _rng([p.i_stage for p in p0.values()], 3, 1e3),
        "i_bias_ma_min": f"{min(i['bias'] for i in cur.values()) * 1e3:.2f}",
        "i_bias_ma_max": f"{max(i['bias'] for i in cur.values()) * 1e3:.2f}",
        "i_peak_dac_ma": _g(budgets["peak_dac_a"] * 1e3),
        "stage_area_um2": f"{budgets['stage_area_um2']:.0f}",
        "area_mm2": f"{budgets['area_mm2']:.4f}",
        "routing_factor": _g(budgets["routing_factor"]),
        **load_z_figures(load_z),
    }


def fill(template: str, figs: dict[str, str]) -> str:
    """A hand note with its {name} placeholders replaced by the run's figures; an unknown name, a positional or
    indexed field or a format spec is an error (the template must name a figure figures() provides)."""
    try:
        fields = [(name, spec, conv) for _, name, spec, conv in Formatter().parse(template) if name is not None]
    except ValueError as e:
        raise config.DialPeakError(f"hand note template is malformed ({e}): {template!r}")
    unknown = sorted({name for name, _, _ in fields if name not in figs})
    if unknown:
        raise config.DialPeakError(f"hand note names unknown figure(s) {', '.join(repr(u) for u in unknown)}: "
                                   f"{template!r} (known: {', '.join(sorted(figs))})")
    if any(spec or conv for _, spec, conv in fields):
        raise config.DialPeakError(f"hand note placeholders take no format spec or conversion: {template!r}")
    return template.format_map(figs)


def stage_table(points: dict[str, list[StagePoint]]) -> list[str]:
    out = ["| corner | Vctrl (V) | gm load (mS) | Requ = 1/gm (ohm) | Cgs+Cgso (fF) | R pfet (ohm) | "
           "Lequ Eq. 3 (nH) | L net (nH) | C load (fF) | zeta | m = L/(R^2 C) | stage gain |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, pts in points.items():
        for p in pts:
            out.append(f"| {c} | {p.vctrl:g} | {p.gm_load*1e3:.2f} | {p.requ:.0f} | {p.cgs_load*1e15:.1f} | "
                       f"{p.r_pfet:.0f} | {p.lequ_eq3*1e9:.2f} | {p.lequ*1e9:.2f} | {p.c_load*1e15:.1f} | "
                       f"{p.zeta:.2f} | {p.m:.2f} | {p.gain:.2f} |")
    return out


def headroom_table(tied: dict, gnd: dict) -> list[str]:
    vdd = config.supply()
    out = ["| corner | bodies | VGS load (V) | VGS pair (V) | VDS pair / VDSAT (V) | VDS tail (V) | VDSAT tail (V) | "
           "tail margin (mV) | I tail (mA) | output CM (V) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for label, pts_by in (("tied to source (as drawn)", tied), ("on ground (reference)", gnd)):
        for c, pts in pts_by.items():
            p = pts[0]
            out.append(f"| {c} | {label} | {p.vgs_load:.3f} | {p.vgs_pair:.3f} | {p.vds_pair:.3f} / {p.vdsat_pair:.3f} | "
                       f"{p.vds_tail:.3f} | {p.vdsat_tail:.3f} | {1e3*p.tail_margin:+.0f} | {p.i_tail*1e3:.2f} | {p.v_out:.3f} |")
    out.append(f"\nStack at VDD = {vdd:g} V: VGS(load) + VDS(pair) + VDS(tail) = VDD (the load's gate sits at VDD: no DC "
               "current flows in the triode pfet).")
    return out


def chain_table(summaries: dict, bench: dict | None) -> list[str]:
    out = ["| corner | chain DC gain (dB) | hand BW no peaking (GHz) | hand BW best peaking (GHz) @ Vctrl | "
           "bench gain (dB) | bench BW no peaking (GHz) | bench BW best peaking (GHz) @ Vctrl |",
           "|---|---|---|---|---|---|---|"]
    for c, s in summaries.items():
        best = s["best"]
        hb = f"{best['bw']/1e9:.2f} @ {best['vctrl']:g} V" if best else "none within limit"
        b = (bench or {}).get(c)
        if b:
            bb = f"{b['best']['bw']/1e9:.2f} @ {b['best']['vctrl']:g} V" if b["best"] else "none within limit"
            bcols = f"{b['gain_db']:.1f} | {b['bw_nopeak']/1e9:.2f} | {bb}"
        else:
            bcols = "- | - | -"
        out.append(f"| {c} | {s['gain_db']:.1f} | {s['bw_nopeak']/1e9:.2f} | {hb} | {bcols} |")
    return out


def rows_table(figs: dict[str, str]) -> list[str]:
    out = ["| row | requirement's figure | limit in force | status | reason |", "|---|---|---|---|---|"]
    for r in config.spec()["rows"]:
        if r["status"] == "revised":
            rev = r.get("revision") or {}
            reason = f"{fill(rev.get('reason', ''), figs)} {fill(rev.get('hand_figure', ''), figs)}"
        else:
            reason = fill(r.get("hand_note", ""), figs)
        out.append(f"| {r['id']} | {r['requirement']} | {r['limit']} | {r['status']} | {reason} |".replace("\n", " "))
    return out


def _headroom_prose(tied: dict, gnd: dict, f: dict) -> list[str]:
    failing = [c for c, pts in gnd.items() if not pts[0].headroom_ok]
    higher = all(gnd[c][0].vgs_load > tied[c][0].vgs_load for c in tied if c in gnd)
    body = (f"With the pair and load bodies on ground the load's VGS carries the body effect (its source, the output "
            f"node, sits at {f['vout_gnd_v']} V; the load's VGS is "
            + (f"{f['load_vgs_drop_mv']} mV higher than with bodies tied)" if higher else
               f"{f['load_vgs_drop_mv']} mV from its value with bodies tied)"))
    lines = []
    if failing:
        detail = "; ".join(
            f"{c}: tail margin {1e3*gnd[c][0].tail_margin:+.0f} mV, tail current {tied[c][0].i_tail*1e3:.2f} -> "
            f"{gnd[c][0].i_tail*1e3:.2f} mA, stage gain {tied[c][0].gain:.2f} -> {gnd[c][0].gain:.2f}"
            for c in failing if c in tied)
        lines.append(
            f"{body} and at {f['gndbody_fail_corners']} the stage fails the supply row's headroom criterion "
            f"(tail VDS >= VDSAT + {f['tail_guard_mv']} mV, pair in saturation), bodies tied against bodies on ground: "
            f"{detail}. The remedy chosen, keeping the requirement's {f['vdd_v']} V:")
    else:
        lines.append(
            f"{body}, but in this run no corner fails the headroom criterion with bodies on ground. The design as "
            f"drawn, keeping the requirement's {f['vdd_v']} V:")
    return lines


def _largest_stack_term(tied: dict) -> bool:
    return all(p[0].vgs_load >= max(p[0].vds_pair, p[0].vds_tail) for p in tied.values())


def _chain_prose(summaries: dict, bench: dict | None, f: dict) -> str:
    hand_widens = [c for c, s in summaries.items() if s["best"] and s["best"]["bw"] > s["bw_nopeak"]]
    if not bench:
        text = "The chain bench was not run (--no-bench)"
    elif f["hand_vs_bench"] in ("optimistic against", "pessimistic against"):
        text = f"The hand model is {f['hand_vs_bench']} the bench at every corner"
    else:
        text = f"The hand model is {f['hand_vs_bench']} the bench"
    text += (" (it leaves out the pair's intrinsic Miller charge and the distributed wiring of the chain): the bench "
             "figure is the one the table is held to. ") if bench else ". "
    def where(widens: list[str], of: dict) -> str:
        if len(widens) == len(of):
            return "at every corner"
        return f"only at {', '.join(widens)}" if widens else "at no corner"
    d = config.design()
    text += (f"Within {d['max_inband_peaking_db']:g} dB of in-band peaking, peaking widens the bandwidth in the hand "
             f"model (Vctrl over design.yaml vctrl_sweep) {where(hand_widens, summaries)}")
    if bench:
        bench_widens = [c for c, b in bench.items() if b["best"] and b["best"]["bw"] > b["bw_nopeak"]]
        text += (f"; on the bench (Vctrl over vctrl_range, the peaking DAC's span) it does so "
                 f"{where(bench_widens, bench)}")
    return text + "."


def _power_lines(budgets: dict, f: dict) -> list[str]:
    lines = [
        f"Power at Imod = {f['imod_ma']} mA, from {f['vdd_v']} V: VDD x (N x I stage + k x I tail + Imod + I bias + "
        f"I peak DAC), with I stage = I tail + two keep-alive sinks = {f['i_stage_ma']} mA (measured), "
        f"k = {f['pre_driver_ratio']} the W/L of the pre-driver's tail ({f['pre_tail_w_um']} um / "
        f"{f['pre_tail_l_um']} um) over a stage tail's ({f['tail_w_um']} um / {f['tail_l_um']} um), "
        f"both on the same vtb (LVS netlists; the pre-driver tail's own VDS is not simulated here), I bias = the op "
        f"bench's supply current less its {f['op_bench_stages']} stages' = {f['i_bias_ma_min']}-{f['i_bias_ma_max']} mA "
        f"(measured: the bias cell and its external resistor), I peak DAC = {f['i_peak_dac_ma']} mA (the DAC's "
        f"largest current, spec/design.yaml peak_dac_current_max):",
        "",
    ]
    for c, i in budgets["currents_a"].items():
        parts = ", ".join(f"{k.replace('_', ' ')} {v*1e3:.2f}" for k, v in i.items())
        lines.append(f"- {c}: {budgets['power_w'][c]*1e3:.1f} mW ({parts} mA)")
    return lines


def wiring_lines(wired) -> list[str]:
    """The section of the hand analysis with a build's wiring (hand_wiring.report_lines), or a line saying it was
    not run."""
    from . import hand_wiring
    if not wired:
        return ["Not run: `dial-peak hand --build <a finished build>` adds it."]
    preds, held, build_dir = wired
    return hand_wiring.report_lines(preds, held, build_dir, config.design()["max_inband_peaking_db"])


def render(tied, gnd, summaries, budgets, bench, stages, load_z=None, wired=None) -> str:
    f = figures(tied, gnd, summaries, budgets, bench, stages, load_z)
    lines = [
        "# Hand analysis: the first milestone",
        "",
        "Written by `dial-peak hand --docs` from ngspice .op values of the gain stage (cells/gain_stage) inside its "
        "chain (benches/stage_op: a driver stage in front, the next stage as load). Every figure below was measured "
        "by that run or read from the cells' LVS netlists and spec/design.yaml; rerun it to regenerate this file.",
        "",
        "## The load, Eq. 3, and what Eq. 3 leaves out",
        "",
        "Eq. 3 of *All-transistor active inductor shunt peaking in an 8-Gbps VCSEL driver* (section 2) gives "
        "ZL = 1/gm + j w Cgs R / gm: Requ = 1/gm and "
        "Lequ = Cgs R / gm. Solving the same Fig. 1(b) circuit without dropping the current through Cgs gives "
        "ZL = (1 + s R Cgs) / (gm + s Cgs), whose net inductance is Cgs (R - 1/gm) / gm: the load is inductive only "
        "where R > 1/gm, and Eq. 3 overstates L by the factor R / (R - 1/gm). With our pfet at Vctrl = "
        f"{f['vctrl_low_v']} V, R is {f['r_over_requ_low']} x 1/gm over the corners, "
        f"so Eq. 3 puts {f['lequ_eq3_low_nh']} nH there against a net {f['lequ_net_low_nh']} nH; the column "
        "'L net' is what the RLC below uses.",
        "",
        *stage_table(tied),
        "",
        f"## Headroom at {f['vdd_v']} V: the crux",
        "",
        *headroom_table(tied, gnd),
        "",
        *_headroom_prose(tied, gnd, f),
        "",
        f"1. **Bodies tied to sources** for the load followers and the input pair, each in an isolated p-well in deep "
        f"n-well (SKY130 offers it for {f['nf_model']}). This removes the body effect from the load's VGS"
        + (", the largest single term in the stack at every corner," if _largest_stack_term(tied) else "")
        + " and also removes the load's source-body junction from the output node.",
        "2. **No bleeders.** The milestone's PMOS bleeders raised the small-signal gain but wrecked the large-signal "
        "eye (the off side's bleeder current has nowhere to go once the pair switches fully, and that node runs up "
        f"towards VDD). Small nfet keep-alive sinks (cells/keepalive, {f['keepalive_pct']} % of the tail each) replace "
        f"them; the stage gain is now about gm(pair)/gm(load), {f['stage_gain_min']}-{f['stage_gain_max']}, and the "
        "pre-driver (cells/pre_driver) supplies the swing.",
        f"3. **Low current density** in the pair ({f['pair_w_um']} um / {f['pair_l_um']} um, {f['pair_nf']} fingers) "
        f"and a tail of {f['tail_w_um']} um / {f['tail_l_um']} um: tail VDSAT {f['vdsat_tail_v']} V with little "
        "drain and gate capacitance, so the tail node and the shared vtb line stay fast. The on-chip bias "
        f"(cells/bias_mirror) holds its tail replica at VDS {f['replica_vds_v_by_corner']} V against the stage "
        f"tail's {f['tail_vds_v_by_corner']} V.",
        "",
        f"## The {stages}-stage chain with and without peaking",
        "",
        "Hand model: each stage is gm(pair) x [(Requ + s L net) || C load || other output conductances], C load the "
        "next pair's gate (with Miller on its overlap) and the drain junctions; chain = stage^N. Best peaking = widest "
        f"bandwidth with in-band peaking within {f['max_inband_peaking_db']} dB. Bench: benches/chain_bw "
        "(transistor level, same cell).",
        "",
        *chain_table(summaries, bench),
        "",
        _chain_prose(summaries, bench, f),
        "",
        "## The chain with the layout's wiring (any stage count)",
        "",
        "The same stage's elements, now every device's whole .op model (BSIM4's charge derivatives, overlap and "
        "junction capacitances: hand_wiring.py), each stage net carrying a build's wiring, the chain solved as a "
        "differential half circuit for each stage count; the pre-driver and the output pair load the last stage.",
        "",
        *wiring_lines(wired),
        "",
        "## Power and area budgets",
        "",
        *_power_lines(budgets, f),
        "",
        f"Area: drawn area of one gain stage's devices {f['stage_area_um2']} um2 (fingers, contacts and a "
        f"guard ring per device, sizes from the LVS netlist); x {stages} stages plus the pre-driver, output stage, "
        f"both DACs and the bias cell, x {f['routing_factor']} for routing: {f['area_mm2']} mm2 per lane.",
        "",
        "## Rows of the table",
        "",
        *rows_table(f),
        "",
    ]
    return "\n".join(lines)


def write(paths: list[Path], tied, gnd, summaries, budgets, bench, stages, load_z=None, wired=None) -> None:
    text = render(tied, gnd, summaries, budgets, bench, stages, load_z, wired)
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
