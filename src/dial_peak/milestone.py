"""The first milestone as one step (`dial-peak hand`, and the main job's first step): the gain stage's .op values
give Eq. 3's Requ and Lequ, the damping, the chain bandwidth, the headroom and the power and area budgets; the
chain and load-z benches run beside them; the report is written from that run; the checks go through the gates."""
from __future__ import annotations

from pathlib import Path

from rich.table import Table

from . import config, gates, hand, hand_report
from .gates import Check
from .report import console


def stage_table(tied: dict) -> Table:
    t = Table(title="hand analysis (bodies tied, as drawn)")
    for col in ("corner", "Vctrl V", "Requ ohm", "Lequ Eq.3 nH", "L net nH", "zeta", "stage gain", "tail margin mV"):
        t.add_column(col)
    for c, pts in tied.items():
        for p in pts:
            t.add_row(c, f"{p.vctrl:g}", f"{p.requ:.0f}", f"{p.lequ_eq3*1e9:.2f}", f"{p.lequ*1e9:.2f}",
                      f"{p.zeta:.2f}", f"{p.gain:.2f}", f"{1e3*p.tail_margin:+.0f}")
    return t


def checks_for(tied: dict, summaries: dict, budgets: dict) -> list[Check]:
    """The hand figures against the table: the hand chain's peaking, each corner's headroom, the power budget at
    each corner and the area estimate."""
    out = [gates.chain_bw(s["best"]["bw"] if s["best"] else None, s["bw_nopeak"], "hand", c, "hand model")
           for c, s in summaries.items()]
    out += [pts[0].headroom_check("hand", "op") for pts in tied.values()]
    out += [gates.power(w, "hand", c, "budget") for c, w in budgets["power_w"].items()]
    out.append(gates.area(budgets["area_mm2"], "hand", "", "estimate from device sizes"))
    return out


WIRING_COUNTS = (2, 3, 4, 5)     # the stage counts the hand analysis with the layout's wiring predicts


def wiring(corners, build_dir: Path) -> tuple[list, list, list[Check]]:
    """The hand analysis with a build's wiring (hand_wiring.py): the stage's small-signal elements at each corner
    over spec/design.yaml vctrl_range, the chain of each of WIRING_COUNTS stages with the build's capacitance and
    resistance, and the chain of the design's count held against the model lane's .ac at the gate's corners."""
    from . import hand_wiring
    d = config.design()
    points = hand_wiring.run_points(corners, d["vctrl_range"])
    preds = hand_wiring.predict(points, build_dir, WIRING_COUNTS)
    at = [c for c in corners if c.name in gates.gate_spec("hand_wiring")["corners"]]
    held = hand_wiring.hold(points, build_dir, d["stages"], at)
    return preds, held, hand_wiring.checks(held)


def run(corners, with_bench: bool = True, paths: tuple[Path, ...] = (), build_dir: Path | None = None) -> list[Check]:
    """The milestone's checks, and with with_bench the chain-bw and load-z benches' own; with a build, the hand
    analysis with its wiring and its hold against the model lane (wiring())."""
    stages = config.design()["stages"]
    console.print(f"hand analysis: stage op at {len(corners)} corners x 2 body ties")
    res = hand.run(corners)
    max_pk = config.design()["max_inband_peaking_db"]
    summaries = {c: hand.chain_summary(pts, stages, max_pk) for c, pts in res["tied"].items()}
    console.print(stage_table(res["tied"]))
    b = hand.budgets(res["tied"], stages)
    bench_bw, load_z, bench_checks = None, None, []
    if with_bench:
        from .benches import chain_bw, load_z as load_z_bench
        console.print("chain and load-z benches for comparison")
        meas, bench_checks = chain_bw.run(corners, stages)
        bench_bw = {}
        for c in corners:
            ref = next(m for m in meas if m["corner"] == c.name and not m["peaked"])
            best = chain_bw.best_peaked(meas, c.name, max_pk)
            bench_bw[c.name] = {"bw_nopeak": ref["bw"], "gain_db": ref["gain_db"],
                                "best": {"bw": best["bw"], "vctrl": best["vctrl"]} if best else None}
        load_z, lz_checks = load_z_bench.run(corners)
        bench_checks += lz_checks
    wired, wire_checks = None, []
    if build_dir is not None:
        console.print(f"hand analysis with the wiring of the build in {build_dir}")
        preds, held, wire_checks = wiring(corners, Path(build_dir))
        wired = (preds, held, Path(build_dir))
    if paths:
        hand_report.write(list(paths), res["tied"], res["gndbody"], summaries, b, bench_bw, stages, load_z, wired)
        for path in paths:
            console.print(f"wrote {path}")
    return checks_for(res["tied"], summaries, b) + bench_checks + wire_checks
