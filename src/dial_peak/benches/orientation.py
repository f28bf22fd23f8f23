"""orientation: the triode pfets' source/drain orientation forced each way, on the schematic and the extracted lane.

Why it matters and how it is forced: netlist.py (oriented_text). Each lane (schematic; extracted at the corner's R-C
corner as the benches simulate it, spec/process.yaml extraction) runs as it is and forced each way:

  eye     8 mA, OSA load, the corner's peaking code, the offset code of the lane as it is (each level its own)
  chain   the chain inside the lane at every peaking code (chain_bw.lane_job, here without the small-signal
          benches' own forcing): bandwidth and |H| at 2.5 GHz at the corner's code, and the row's figure (the
          widest bandwidth among the codes within the peaking bound)

A table and each level's and corner's spread (gate high minus gate low), no verdict: the eye's spread is what
docs/extraction.md holds to extraction.hold; the chain's is why the small-signal benches force one way
(spec/design.yaml ac_triode_orientation). Report build/reports/orientation.md."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import config, netlist, ngspice, pex
from ..config import write_whole
from ..report import console
from . import chain_bw, eye, modulation, offset

BENCH = "orientation"
FORCE_A = netlist.TRIODE_FORCE_A
WAYS = {"as is": 0, "gate high": +1, "gate low": -1}
oriented, gate_nets = netlist.oriented_text, netlist.triode_gates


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
    lanes = {(lv, cn, w): p if s == 0 else
             netlist.oriented(p, s, lv, folder / f"{lv}_{cn}_{'up' if s > 0 else 'down'}.spice")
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
            jobs.append(chain_bw.lane_job(c, lane, range(16), tag=tag, orient=None))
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
    t = Table(title=f"triode pfets' orientation forced ({FORCE_A*1e9:g} nA each way while they conduct), 8 mA")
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
             f"{netlist.TRIODE_FORCE_V:g} V behind {netlist.TRIODE_FORCE_R/1e6:g} Mohm beside each triode pfet "
             f"({FORCE_A*1e9:g} nA while it conducts), output to follower gate ('gate high') or back "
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
