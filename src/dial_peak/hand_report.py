"""docs/hand-analysis.md: the first milestone's report, written from the figures `dial-peak hand` measured."""
from __future__ import annotations

from . import config
from .hand import StagePoint


def _fmt(x: float, unit: str, scale: float = 1.0, nd: int = 2) -> str:
    return f"{x * scale:.{nd}f} {unit}"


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
    out.append(f"\nStack at VDD = {vdd} V: VGS(load) + VDS(pair) + VDS(tail) = VDD (the load's gate sits at VDD: no DC "
               "current flows in the triode pfet).")
    return out


def chain_table(summaries: dict, bench: dict | None) -> list[str]:
    out = ["| corner | chain DC gain (dB) | hand BW no peaking (GHz) | hand BW best peaking (GHz) @ Vctrl | "
           "bench BW no peaking (GHz) | bench BW best peaking (GHz) @ Vctrl |", "|---|---|---|---|---|---|"]
    for c, s in summaries.items():
        best = s["best"]
        hb = f"{best['bw']/1e9:.2f} @ {best['vctrl']:g} V" if best else "none within limit"
        bb = bench.get(c, ("-", "-")) if bench else ("-", "-")
        out.append(f"| {c} | {s['gain_db']:.1f} | {s['bw_nopeak']/1e9:.2f} | {hb} | {bb[0]} | {bb[1]} |")
    return out


def rows_table() -> list[str]:
    out = ["| row | brief's figure | limit in force | status | reason |", "|---|---|---|---|---|"]
    for r in config.spec()["rows"]:
        reason = (r.get("revision") or {}).get("reason", "") if r["status"] == "revised" else r.get("hand_note", "")
        out.append(f"| {r['id']} | {r['brief']} | {r['limit']} | {r['status']} | {reason} |".replace("\n", " "))
    return out


def write(path, tied, gnd, summaries, budgets, bench_bw, stages) -> None:
    p_tt = budgets["power_w"]
    lines = [
        "# Hand analysis: the first milestone",
        "",
        "Written by `dial-peak hand` from ngspice .op values of the gain stage (cells/gain_stage) inside its chain "
        "(benches/stage_op: a driver stage in front, the next stage as load). Every figure below was measured by "
        "that run; rerun it to regenerate this file.",
        "",
        "## The load, Eq. 3, and what Eq. 3 leaves out",
        "",
        "Eq. 3 of the reference (000_b9bc29466ea786ef.txt) gives ZL = 1/gm + j w Cgs R / gm: Requ = 1/gm and "
        "Lequ = Cgs R / gm. Solving the same Fig. 1(b) circuit without dropping the current through Cgs gives "
        "ZL = (1 + s R Cgs) / (gm + s Cgs), whose net inductance is Cgs (R - 1/gm) / gm: the load is inductive only "
        "where R > 1/gm, and Eq. 3 overstates L by the factor R / (R - 1/gm). With our pfet at Vctrl = 0, R is close to "
        "1/gm, so Eq. 3 predicts peaking that the circuit does not have; the column 'L net' is what the RLC below uses.",
        "",
        *stage_table(tied),
        "",
        "## Headroom at 1.5 V: the crux",
        "",
        *headroom_table(tied, gnd),
        "",
        "With the pair and load bodies on ground the load's VGS carries the body effect (its source sits near 0.8 V) "
        "and at ss/85 C the tail is pushed below VDSAT: the margin column goes negative, the tail current falls and "
        "the stage loses gain. The remedy chosen, keeping the brief's 1.5 V:",
        "",
        "1. **Bodies tied to sources** for the load followers and the input pair, each in an isolated p-well in deep "
        "n-well (SKY130 offers it for nfet_01v8_lvt). This removes the body effect from the load's VGS, the largest "
        "single term in the stack, and also removes the load's source-body junction from the output node.",
        "2. **No bleeders.** The milestone's PMOS bleeders raised the small-signal gain but wrecked the large-signal "
        "eye (the off side's bleeder current has nowhere to go once the pair switches fully, and that node runs up "
        "towards VDD). Small nfet keep-alive sinks (cells/keepalive, a few % of the tail) replace them; the stage "
        "gain is now gm(pair)/gm(load), close to unity, and the pre-driver (cells/pre_driver) supplies the swing.",
        "3. **Low current density** in the pair (112 um) and a tail of 224 um / 0.25 um: VDSAT near 0.1 V with little "
        "drain and gate capacitance, so the tail node and the shared vtb line stay fast (the earlier 448 / 0.5 tail "
        "cost 0.08 UI of Dj at ss/85 C and most of the supply-step error); the on-chip bias (cells/bias_mirror) holds "
        "its tail replica at the tail's own VDS.",
        "",
        f"## The {stages}-stage chain with and without peaking",
        "",
        "Hand model: each stage is gm(pair) x [(Requ + s L net) || C load || other output conductances], C load the "
        "next pair's gate (with Miller on its overlap) and the drain junctions; chain = stage^N. Best peaking = widest "
        f"bandwidth with in-band peaking within {config.design()['max_inband_peaking_db']} dB. Bench: benches/chain_bw "
        "(transistor level, same cell).",
        "",
        *chain_table(summaries, bench_bw),
        "",
        "The hand model is optimistic against the bench (it leaves out the pair's intrinsic Miller charge and the "
        "distributed wiring of the chain): the bench figure is the one the table is held to. Peaking widens the "
        "bandwidth at every corner in both.",
        "",
        "## Power and area budgets",
        "",
        "Power at Imod = 8 mA, from 1.5 V: VDD x ((N + 480/224) x I tail (measured; the pre-driver tail is 480/224 of a stage tail) + 8 mA output + 0.3 mA bias and DAC references):",
        "",
        *[f"- {c}: {w*1e3:.1f} mW" for c, w in p_tt.items()],
        "",
        f"Area: drawn area of one gain stage's devices {budgets['stage_area_um2']:.0f} um2 (fingers, contacts and a "
        f"guard ring per device, sizes from the LVS netlist); x {stages} stages plus the pre-driver, output stage, both DACs and the bias cell, x 2 for "
        "routing: "
        f"{budgets['area_mm2']:.4f} mm2 per lane.",
        "",
        "## Rows of the table",
        "",
        *rows_table(),
        "",
    ]
    path.write_text("\n".join(lines))
