"""orientation: the triode pfets' source/drain orientation forced each way, on the schematic and the extracted lane.

The triode pfet that sets a stage's peaking (triode_res: between the follower's gate g3/g4 and the stage output
sp/sn, gate on Vctrl) carries no DC current, so its Vds is 0 at the operating point. BSIM4 orders source and drain
by the sign of Vds, and its charge model splits the channel charge unevenly between them, so at Vds = 0 the side
that gets the larger share is set by the sign of a numerical residue of the operating point: the small-signal
response moves with the solver's tolerances (issue 35: 255 against 282 mS at 2.5 GHz, tt, code 5).

Here the orientation is forced: a constant current of `FORCE_A` through each triode pfet, from the stage output to
the follower's gate ('gate high': the gate side sits FORCE_A x R above the output) or the other way ('gate low'),
set by a current source in a copy of the lane netlist next to each triode pfet, in the benches' decks only. At
10 nA and the triode's few kohm that is tens of microvolts: far above the residue, far below any signal. Each lane
(schematic, extracted at the corner's R-C corner as the benches simulate it) runs as it is and forced each way:

  eye     8 mA, OSA load, the corner's peaking code, the offset code of the lane as it is (each level its own)
  chain   the chain inside the lane at every peaking code (chain_bw.lane_job): bandwidth and |H| at 2.5 GHz at the
          corner's code, and the row's figure (the widest bandwidth among the codes within the peaking bound)

A table, no verdict on the rows; the spread between the two forced orientations is held to spec/process.yaml
`extraction.hold` (eye, Dj) and `orientation_bw_pct` (bandwidth) by the caller. Report build/reports/orientation.md."""
from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import config, netlist, ngspice, pex
from ..config import DialPeakError, write_whole
from ..report import console
from . import chain_bw, eye, modulation, offset

BENCH = "orientation"
FORCE_A = 10e-9
WAYS = {"as is": 0, "gate high": +1, "gate low": -1}
FOLLOWER_GATE = re.compile(r"^(.*_)?g[34]$")     # the follower's gate net: g3/g4 in triode_res, x<k>_g3 in the lane


def _net(node: str) -> str:
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def oriented(text: str, sign: int, gates: set[str]) -> str:
    """The lane netlist with a current source beside each triode pfet (model sky130_fd_pr__pfet_01v8, gate on the
    vctrl net, drain or source on a follower's gate net): FORCE_A from the other terminal into the gate-side one
    (sign +1) or out of it (-1), one source a triode (its fingers, extracted one device line each, share it: placed
    at the first finger's nodes). Every follower gate net named in `gates` must have its triode found, and no other
    (else an error: a netlist whose triodes are not all seen is not measured). A pfet on vctrl with neither drain
    nor source on a follower gate (the MOS capacitors on vctrl) is no triode and is left alone."""
    out, done = [], {}
    statements: list[list[str]] = []            # each statement with its '+' continuation lines
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    for lines in statements:
        out += lines
        f = " ".join([lines[0]] + [ln[1:] for ln in lines[1:]]).split()
        if not f or f[0][0] not in "Xx" or "sky130_fd_pr__pfet_01v8" not in f:
            continue
        nodes = f[1:f.index("sky130_fd_pr__pfet_01v8")]
        if len(nodes) != 4 or _net(nodes[1]) != "vctrl":
            continue
        d, s = nodes[0], nodes[2]
        gate_side = [n for n in (d, s) if FOLLOWER_GATE.match(_net(n))]
        if not gate_side:
            continue
        if len(gate_side) != 1:
            raise DialPeakError(f"{BENCH}: triode {f[0]}: both its drain and source on a follower gate")
        g = gate_side[0]
        other = s if g == d else d
        key = (_net(g), _net(other))
        if key in done:
            continue
        done[key] = len(done) + 1
        out.append(f"Iorient{done[key]} {other} {g} {sign * FORCE_A:g}")
    found = {g for g, _ in done}
    if found != set(gates) or len(done) != len(gates):
        raise DialPeakError(f"{BENCH}: triodes found on {sorted(found)} ({len(done)}), expected one on each of "
                            f"{sorted(gates)}")
    return "\n".join(out) + "\n"


def gate_nets(level: str) -> set[str]:
    """The follower gate nets a lane netlist of that level holds: the schematic lane defines triode_res once."""
    if level == "schematic":
        return {"g3", "g4"}
    return {f"x{k}_g{j}" for k in range(1, config.design()["stages"] + 1) for j in (3, 4)}


def variant(lane: Path, sign: int, level: str, dst: Path) -> Path:
    if sign == 0:
        return lane
    dst.parent.mkdir(parents=True, exist_ok=True)
    return write_whole(dst, oriented(lane.read_text(), sign, gate_nets(level)))


@dataclass
class Row:
    level: str              # schematic / extracted
    corner: str
    way: str
    code: int
    ocode: int
    eye_pct: float
    dj_ui: float
    bw_hz: float            # chain bandwidth at the code
    h25_db: float           # chain |H| at 2.5 GHz, dB
    row_bw_hz: float        # the row's figure: widest bandwidth among the codes within the peaking bound
    row_code: int | None


def _at(f, mag, hz: float) -> float:
    return float(20 * np.log10(np.interp(np.log10(hz), np.log10(f), mag)))


def run(corners, codes: dict[str, int], build_dir: Path | None, levels=("schematic", "extracted")) -> list[Row]:
    rate = config.bit_rate()
    m15 = config.design()["mod_codes"]["imod_8ma"]
    folder = config.BUILD_DIR / "netlist" / "orientation"
    base = {}
    if "extracted" in levels:
        _, ext = pex.built_lanes(corners, build_dir)
        base.update({("extracted", c.name): ext[c.name] for c in corners})
    if "schematic" in levels:
        base.update({("schematic", c.name): netlist.netlist_cell("lane") for c in corners})
    lanes = {(lv, cn, w): variant(p, s, lv, folder / f"{lv}_{cn}_{'up' if s > 0 else 'down'}.spice")
             for (lv, cn), p in base.items() for w, s in WAYS.items()}
    # each level's crossing-point trim as it is, for its three ways
    keys = [(lv, c) for lv in levels for c in corners]
    trims = ngspice.run_all([offset.job(c, f"{c.name}-orient-{lv}", lane=base[(lv, c.name)]) for lv, c in keys])
    ocodes = {(lv, c.name): offset.measure(r).code for (lv, c), r in zip(keys, trims)}
    jobs, tags = [], []
    for lv, c in keys:
        for w, s in WAYS.items():
            tag = f"{c.name}-orient-{lv}-{w.replace(' ', '')}"
            lane = lanes[(lv, c.name, w)]
            jobs.append(eye.job(c, codes[c.name], m15, "osa", rate, extra={"LANE": lane}, ocode=ocodes[(lv, c.name)],
                                tag=f"{c.name}-p{codes[c.name]}-m{m15}-osa-{tag}"))
            jobs += modulation.jobs([c], codes=[m15], lane=lane, tag=f"-{tag}")
            jobs.append(chain_bw.lane_job(c, lane, range(16), tag=tag))
            tags.append((lv, c, w))
    results = ngspice.run_all(jobs)
    d = config.design()
    rows = []
    for i, (lv, c, w) in enumerate(tags):
        er, mr, cr = results[3 * i: 3 * i + 3]
        run_ = eye.measure(er)
        imod = modulation.measure(mr)["imod"][0]
        meas = chain_bw.lane_measure(cr)
        at = next(m for m in meas if m["code"] == codes[c.name])
        best = chain_bw.best_peaked(meas, c.name, d["max_inband_peaking_db"])
        rows.append(Row(lv, c.name, w, codes[c.name], ocodes[(lv, c.name)], eye.height_pct(run_, imod), eye.dj(run_),
                        at["bw"], _at(at["f"], at["mag"], 2.5e9), best["bw"] if best else float("nan"),
                        best["code"] if best else None))
    print_table(rows)
    write_report(rows)
    return rows


def spreads(rows: list[Row]) -> list[dict]:
    """Per level and corner: the two forced orientations' difference in each figure (gate high minus gate low)."""
    out = []
    for lv in dict.fromkeys(r.level for r in rows):
        for cn in dict.fromkeys(r.corner for r in rows):
            hi = next((r for r in rows if (r.level, r.corner, r.way) == (lv, cn, "gate high")), None)
            lo = next((r for r in rows if (r.level, r.corner, r.way) == (lv, cn, "gate low")), None)
            if hi is None or lo is None:
                continue
            out.append({"level": lv, "corner": cn, "eye_pct": hi.eye_pct - lo.eye_pct, "dj_ui": hi.dj_ui - lo.dj_ui,
                        "bw_pct": (hi.bw_hz / lo.bw_hz - 1) * 100, "h25_db": hi.h25_db - lo.h25_db,
                        "row_bw_pct": (hi.row_bw_hz / lo.row_bw_hz - 1) * 100})
    return out


COLUMNS = ("level", "corner", "orientation", "code", "offset", "eye %", "Dj UI", "chain BW GHz", "|H| 2.5 GHz dB",
           "row BW GHz (code)")


def _cells(r: Row) -> list[str]:
    return [r.level, r.corner, r.way, str(r.code), f"{r.ocode:+d}", f"{r.eye_pct:.2f}", f"{r.dj_ui:.4f}",
            f"{r.bw_hz/1e9:.3f}", f"{r.h25_db:.3f}", f"{r.row_bw_hz/1e9:.3f} ({r.row_code})"]


def print_table(rows: list[Row]) -> None:
    from rich.table import Table
    t = Table(title=f"triode pfets' orientation forced ({FORCE_A*1e9:g} nA each way), 8 mA")
    for col in COLUMNS:
        t.add_column(col)
    for r in rows:
        t.add_row(*_cells(r))
    console.print(t)
    for s in spreads(rows):
        console.print(f"{s['level']} {s['corner']}: gate high - gate low: eye {s['eye_pct']:+.3f} points, Dj "
                      f"{s['dj_ui']:+.4f} UI, chain BW {s['bw_pct']:+.2f} %, |H| at 2.5 GHz {s['h25_db']:+.3f} dB, "
                      f"row BW {s['row_bw_pct']:+.2f} %")


def write_report(rows: list[Row]) -> Path:
    lines = [f"# triode pfets' orientation forced each way (dial-peak bench orientation)", "",
             f"A constant {FORCE_A*1e9:g} nA through each triode pfet, output to follower gate ('gate high') or back "
             "('gate low'); 'as is' has none. Eye at 8 mA, OSA load; chain bandwidth at the code, and the row's "
             "figure over all codes.", "", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(_cells(r)) + " |" for r in rows]
    lines += ["", "| level | corner | eye (points) | Dj (UI) | chain BW | abs H at 2.5 GHz | row BW |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {s['level']} | {s['corner']} | {s['eye_pct']:+.3f} | {s['dj_ui']:+.4f} | {s['bw_pct']:+.2f} % | "
              f"{s['h25_db']:+.3f} dB | {s['row_bw_pct']:+.2f} % |" for s in spreads(rows)]
    path = config.BUILD_DIR / "reports" / "orientation.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, "\n".join(lines) + "\n")
    write_whole(path.with_suffix(".json"), json.dumps([asdict(r) for r in rows], indent=1) + "\n")
    console.print(f"report: {path}")
    return path
