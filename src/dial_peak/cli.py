"""The dial-peak command."""
from __future__ import annotations

import sys

import click
from rich.console import Console
from rich.table import Table

from . import config, hand, hand_report
from .report import Check, print_checks

console = Console(width=160)
BENCHES = ("load-z", "chain-bw")


@click.group()
@click.version_option()
def main():
    """dial-peak: multi-lane CML laser and line drivers on SKY130."""


@main.command()
def spec():
    """Print the specification table: the brief's figure beside the limit in force."""
    t = Table(title="dial-peak specification (per lane, extracted)")
    for col in ("row", "quantity", "brief's figure", "limit in force", "unit", "status"):
        t.add_column(col)
    for r in config.spec()["rows"]:
        limit = ", ".join(f"{k} {v}" for k, v in r["limit"].items())
        t.add_row(r["id"], r["quantity"], r["brief"], limit, r["unit"], r["status"])
    console.print(t)


def _corners(names: str | None):
    config.pdk_root()
    config.require_tool("ngspice")
    return config.corners(names)


@main.command("hand")
@click.option("--corners", "names", default=None, help="comma list, default: the sign-off corners")
@click.option("--report/--no-report", default=True, help="write docs/hand-analysis.md")
@click.option("--bench/--no-bench", "with_bench", default=True, help="also run the chain bench for comparison")
def hand_cmd(names, report, with_bench):
    """First milestone: Requ, Lequ, damping and chain bandwidth from ngspice .op values."""
    corners = _corners(names)
    stages = config.design()["stages"]
    console.print(f"hand analysis: stage op at {len(corners)} corners x 2 body ties")
    res = hand.run(corners)
    max_pk = config.design()["max_inband_peaking_db"]
    summaries = {c: hand.chain_summary(pts, stages, max_pk) for c, pts in res["tied"].items()}
    t = Table(title="hand analysis (bodies tied, as drawn)")
    for col in ("corner", "Vctrl V", "Requ ohm", "Lequ Eq.3 nH", "L net nH", "zeta", "stage gain",
                "tail margin mV"):
        t.add_column(col)
    for c, pts in res["tied"].items():
        for p in pts:
            t.add_row(c, f"{p.vctrl:g}", f"{p.requ:.0f}", f"{p.lequ_eq3*1e9:.2f}", f"{p.lequ*1e9:.2f}",
                      f"{p.zeta:.2f}", f"{p.gain:.2f}", f"{1e3*p.tail_margin:+.0f}")
    console.print(t)
    checks = []
    for c, s in summaries.items():
        best = s["best"]
        bw = best["bw"] if best else float("nan")
        checks.append(Check(f"hand chain BW {c}", "bandwidth with and without peaking", "peaked > unpeaked",
                            f"{bw/1e9:.2f} vs {s['bw_nopeak']/1e9:.2f} GHz" + (f" @ {best['vctrl']:g} V" if best else ""),
                            f"x{bw/s['bw_nopeak']:.2f}", bool(best) and bw > s["bw_nopeak"]))
    for c, pts in res["tied"].items():
        p = pts[0]
        guard = config.spec_row("supply")["limit"]["tail_guard_v"]
        checks.append(Check(f"tail headroom {c}", "supply 1.5 V", f"VDS tail >= VDSAT + {guard*1e3:.0f} mV",
                            f"{p.vds_tail:.3f} V vs {p.vdsat_tail:.3f} V", f"{1e3*(p.tail_margin - guard):+.0f} mV",
                            p.headroom_ok))
    b = hand.budgets(res["tied"], stages)
    prow, arow = config.spec_row("power"), config.spec_row("area")
    for c, w in b["power_w"].items():
        checks.append(Check(f"power budget {c}", prow["brief"], f"<= {prow['limit']['max']} mW", f"{w*1e3:.1f} mW",
                            f"{prow['limit']['max'] - w*1e3:.1f} mW", w * 1e3 <= prow["limit"]["max"]))
    checks.append(Check("area estimate", arow["brief"], f"<= {arow['limit']['max']} mm2", f"{b['area_mm2']:.4f} mm2",
                        f"{arow['limit']['max'] - b['area_mm2']:.4f} mm2", b["area_mm2"] <= arow["limit"]["max"]))
    bench_bw = None
    if with_bench:
        from .benches import chain_bw
        console.print("chain bench for comparison")
        meas, _ = chain_bw.run(corners, stages)
        bench_bw = {}
        for c in corners:
            ref = next(m for m in meas if m["corner"] == c.name and not m["peaked"])
            best = chain_bw.best_peaked(meas, c.name, max_pk)
            bench_bw[c.name] = (f"{ref['bw']/1e9:.2f}", f"{best['bw']/1e9:.2f} @ {best['vctrl']:g} V" if best else "none")
    if report:
        path = config.ROOT / "docs" / "hand-analysis.md"
        hand_report.write(path, res["tied"], res["gndbody"], summaries, b, bench_bw, stages)
        console.print(f"wrote {path.relative_to(config.ROOT)}")
    if not print_checks("hand analysis against the table", checks):
        sys.exit(1)


@main.command()
@click.argument("name")
@click.option("--corners", "names", default=None, help="comma list, default: the sign-off corners")
def bench(name, names):
    """Run a bench (load-z, chain-bw) over corners and hold it against the table."""
    if name not in BENCHES:
        raise config.DialPeakError(f"unknown bench '{name}' (known: {', '.join(BENCHES)})")
    corners = _corners(names)
    if name == "load-z":
        from .benches import load_z as mod
    else:
        from .benches import chain_bw as mod
    console.print(f"bench {name} at {', '.join(c.name for c in corners)}")
    _, checks = mod.run(corners)
    console.print(f"plot: {(config.BUILD_DIR / 'plots' / (mod.__name__.rsplit('.', 1)[1] + '.png'))}")
    if not print_checks(f"bench {name}", checks):
        sys.exit(1)


if __name__ == "__main__":
    main()
