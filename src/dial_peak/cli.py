"""The dial-peak command."""
from __future__ import annotations

import sys
from pathlib import Path

import click
from rich.console import Console
from rich.table import Table

from . import config
from .report import print_checks

console = Console(width=160)
BENCHES = ("load-z", "chain-bw", "eye", "modulation", "peak-dac", "offset", "budget", "startup", "supply-step", "mc",
           "headroom", "attribution", "simplification", "orientation", "method")
PEX_BENCHES = ("load-z", "peak-dac", "modulation", "eye", "chain-bw", "headroom")


@click.group()
@click.version_option()
def main():
    """dial-peak: multi-lane CML laser and line drivers on SKY130."""


@main.command()
def spec():
    """Print the specification table: the required figure beside the limit in force, and each row's state
    (met / open / not measured / not built, with the open list's entries that name it) from spec/open.yaml."""
    t = Table(title="dial-peak specification (per lane, extracted)")
    for col in ("row", "quantity", "requirement's figure", "limit in force", "unit", "milestone", "state"):
        t.add_column(col)
    for r in config.spec()["rows"]:
        limit = ", ".join(f"{k} {v}" for k, v in r["limit"].items())
        t.add_row(r["id"], r["quantity"], r["requirement"], limit, r["unit"], r["status"], _state(r["id"]))
    console.print(t)
    t = Table(title="bench figures (spec.yaml gates)")
    for col in ("figure", "quantity", "limit", "state"):
        t.add_column(col)
    for gid, g in config.spec()["gates"].items():
        t.add_row(gid, g["quantity"], ", ".join(f"{k} {v}" for k, v in g["limit"].items()), _state(gid))
    console.print(t)


def _state(row_id: str) -> str:
    from . import open_list
    ids = [e.id for e in open_list.entries() if e.row == row_id]
    return open_list.row_state(row_id) + (f" ({', '.join(ids)})" if ids else "")


@main.command("signoff")
@click.option("--corners", "names", default=None, help="comma list, default: the sign-off corners")
def signoff_cmd(names):
    """The main job: every bench, the cells' DRC/LVS/extraction and the extracted benches, to the end; then the
    summary of every check and the open list. Non-zero exit only for a failing figure the open list lacks."""
    from . import flow
    config.pdk_root()
    for tool in ("ngspice", "xschem", "magic", "netgen", "klayout"):
        config.require_tool(tool)
    sys.exit(flow.run(names))


@main.command("open")
def open_cmd():
    """Print the list of what is not yet met, not yet measured or not yet built (spec/open.yaml)."""
    from .report import print_open_list, print_requirement_items
    print_open_list()
    print_requirement_items()


def _corners(names: str | None):
    config.pdk_root()
    config.require_tool("ngspice")
    return config.corners(names)


@main.command("hand")
@click.option("--corners", "names", default=None, help="comma list, default: the sign-off corners")
@click.option("--report/--no-report", default=True, help="write the report to build/reports/hand-analysis.md")
@click.option("--docs", "to_docs", is_flag=True, default=False, help="also write it to docs/hand-analysis.md (changes the checkout)")
@click.option("--bench/--no-bench", "with_bench", default=True, help="also run the chain and load-z benches")
@click.option("--build", "build_dir", default=None, type=click.Path(file_okay=False),
              help="a finished build: the chain with its wiring, for 2-5 stages, held against the model lane")
def hand_cmd(names, report, to_docs, with_bench, build_dir):
    """First milestone: Requ, Lequ, damping and chain bandwidth from ngspice .op values."""
    from . import hand_report, milestone
    corners = _corners(names)
    paths = ((hand_report.DEFAULT_PATH,) if report else ()) + ((hand_report.DOCS_PATH,) if to_docs else ())
    if build_dir is not None:
        from . import build as build_mod
        build_mod.load(Path(build_dir))                 # a finished build, or one clear line before any run
    if not print_checks("hand analysis against the table", milestone.run(corners, with_bench, paths, build_dir)):
        sys.exit(1)


def _codes(text: str) -> list[int]:
    if text == "all":
        return list(range(16))
    try:
        codes = sorted({int(c) for c in text.split(",") if c.strip()})
    except ValueError:
        raise config.DialPeakError(f"bad code list '{text}' (give e.g. 6,8,10 or all)")
    if not codes or not all(0 <= c <= 15 for c in codes):
        raise config.DialPeakError(f"codes must lie in 0-15: '{text}'")
    return codes


def _codes_per_corner(text: str, corners) -> dict[str, int]:
    """One peaking code for every corner, or one a corner in the order of --corners (budget)."""
    codes = [int(c) for c in text.split(",")] if text != "all" else []
    if len(codes) == 1:
        codes *= len(corners)
    if len(codes) != len(corners) or not all(0 <= c <= 15 for c in codes):
        raise config.DialPeakError(f"--codes '{text}': give one peaking code 0-15, or one a corner in the order of "
                                   f"--corners ({len(corners)})")
    return {c.name: code for c, code in zip(corners, codes)}


@main.command()
@click.argument("name")
@click.option("--corners", "names", default=None, help="comma list, default: the sign-off corners")
@click.option("--lanes", default=1, show_default=True, help="lanes (the single-lane benches take 1)")
@click.option("--rate", default="5g", show_default=True, help="bit rate, e.g. 5g")
@click.option("--prbs", default=7, show_default=True, help="pattern order (PRBS-7)")
@click.option("--codes", default="all", show_default=True, help="peaking codes the eye sweep visits")
@click.option("--imod", type=click.Choice(["2", "8", "both"]), default="both", show_default=True,
              help="set modulation (mA) the eye bench is held at")
@click.option("--load", type=click.Choice(["osa", "vcsel"]), default="osa", show_default=True)
@click.option("--runs", default=30, show_default=True, help="Monte Carlo runs (bench mc)")
@click.option("--pex", is_flag=True, help="extracted netlists in place of the schematic ones: the leaf cells (load-z, "
              "peak-dac, modulation) or the whole built lane at each corner's paired R-C corner (eye; chain-bw: the "
              "chain inside the lane, beside the schematic lane's; headroom: the current sources' VDS - VDSAT and "
              "the power beside the schematic lane's)")
@click.option("--build", "build_dir", default=None, type=click.Path(file_okay=False),
              help="eye / chain-bw / headroom --pex: a finished build to extract from [default: build the lane into "
              "build/drv1 first]")
@click.option("--docs", "to_docs", is_flag=True, default=False,
              help="budget: also write the report to docs/gain-budget.md (changes the checkout)")
@click.option("--change-codes", "change_codes", default="",
              help="attribution: more codes for the design changes, per corner, e.g. 'ss85=2:4:5,tt=6'")
@click.option("--own-code", "own_code", default="",
              help="attribution: corners at which each netlist's eye is also run at its chain's best code")
@click.option("--settings", "settings", default="",
              help="simplification: the settings held to the unsimplified netlist, e.g. '0.3,0.3/vss+vdd,0.1' "
              "[default: spec/process.yaml's]")
@click.option("--dc-only", "dc_only", is_flag=True, default=False,
              help="simplification: the static Imod only, no eye runs")
@click.option("--methods", "methods", default="",
              help="method: the eye methods held to the reference, e.g. 'save,settle=127,step=6p,reduce=1p,spec'")
@click.option("--cost", "cost", is_flag=True, default=False,
              help="method: one 8 mA eye transient a level (the first code given, the first corner) in the reference "
              "and each method, run fresh side by side under GNU time: wall time and peak memory")
def bench(name, names, lanes, rate, prbs, codes, imod, load, runs, pex, build_dir, to_docs, change_codes, own_code,
          settings, dc_only, methods, cost):
    """Run a bench over corners and hold it against the table: load-z, chain-bw, eye, modulation, peak-dac,
    offset, budget (--codes: one peaking code, or one a corner), startup, supply-step, mc. attribution (--codes as
    budget's): the extracted lane's eye with its parasitics taken out group by group, a table, no verdict.
    simplification (--codes 'tt=5:6,ss85=3:4'): the extraction settings against the unsimplified R-C netlist.
    orientation (--codes as budget's): the triode pfets' orientation forced each way, schematic and extracted.
    method (--codes 'pex:tt=5:6,...;sch:tt=7:8,...', --methods): the eye transient's method held to the reference."""
    if name not in BENCHES:
        raise config.DialPeakError(f"unknown bench '{name}' (known: {', '.join(BENCHES)})")
    if lanes != 1:
        raise config.DialPeakError(f"--lanes {lanes}: the lane benches run one lane; multi-lane runs come with the compiler")
    if prbs != 7:
        raise config.DialPeakError(f"--prbs {prbs}: only PRBS-7 (the requirement's pattern) is implemented")
    if pex and name not in PEX_BENCHES:
        raise config.DialPeakError(f"--pex: bench {name} has no extracted form yet (benches with one: "
                                   f"{', '.join(PEX_BENCHES)})")
    if (change_codes or own_code) and name != "attribution":
        raise config.DialPeakError("--change-codes, --own-code: only bench attribution takes them")
    if build_dir is not None and not (pex and name in ("eye", "chain-bw", "headroom")
                                      or name in ("attribution", "simplification", "orientation", "method")):
        raise config.DialPeakError("--build: only bench eye --pex, chain-bw --pex, headroom --pex, attribution, "
                                   "simplification, orientation and method read a build")
    if (methods or cost) and name != "method":
        raise config.DialPeakError("--methods, --cost: only bench method takes them")
    if (settings or dc_only) and name != "simplification":
        raise config.DialPeakError("--settings, --dc-only: only bench simplification takes them")
    from .benches.lane import parse_rate
    bit_rate = parse_rate(rate)
    corners = _corners(names)
    console.print(f"bench {name} at {', '.join(c.name for c in corners)}")
    if name == "eye" and pex:
        from . import trim
        from .benches import eye_pex
        checks = eye_pex.run(corners, _codes(codes), trim.imod_codes(imod), load, bit_rate,
                             Path(build_dir) if build_dir else None).checks
    elif name == "chain-bw" and pex:
        from . import pex as extracted
        from .benches import chain_bw
        _, lanes = extracted.built_lanes(corners, Path(build_dir) if build_dir else None)
        checks = chain_bw.lane_run(corners)[1] + chain_bw.lane_run(corners, lanes)[1]
    elif name == "headroom" and pex:
        from .benches import headroom
        checks = headroom.run_pex(corners, Path(build_dir) if build_dir else None).checks
    elif name == "attribution":
        from . import pex as extracted
        from .benches import attribution
        picks = _codes_per_corner(codes, corners)
        own = [c.strip() for c in own_code.split(",") if c.strip()]
        if not set(own) <= {c.name for c in corners}:
            raise config.DialPeakError(f"--own-code '{own_code}': name corners of --corners "
                                       f"({', '.join(c.name for c in corners)})")
        more = attribution.change_codes(change_codes, corners)      # refused before anything is built
        build, _ = extracted.built_lanes(corners, Path(build_dir) if build_dir else None)
        attribution.report(attribution.run(build, corners, picks, config.BUILD_DIR / "bench" / "attribution",
                                           change_codes=more,
                                           own_code=own),
                           [c.name for c in corners], build)
        return
    elif name == "simplification":
        from . import pex as extracted
        from .benches import attribution, simplification
        chosen = simplification.parse_settings(settings) if settings else [simplification.setting_of_spec()]
        picks = {} if dc_only else attribution.change_codes(codes if codes != "all" else "", corners, "--codes")
        if not dc_only and set(picks) != {c.name for c in corners}:
            raise config.DialPeakError(f"--codes '{codes}': give the eye runs' codes of every corner, e.g. "
                                       "'tt=5:6,ss85=3:4,ff-40=7:8' (or --dc-only)")
        build, _ = extracted.built_lanes(corners, Path(build_dir) if build_dir else None)
        res = simplification.run(build, corners, picks, chosen)
        if any(res.misses.values()):
            sys.exit(1)
        return
    elif name == "method":
        from . import pex as extracted
        from .benches import method
        chosen = method.parse(methods or "spec")
        levels = method.parse_codes(codes if codes != "all" else "", corners)
        from . import trim
        mcodes = [c for _, c in reversed(trim.imod_codes(imod))]       # 8 mA first
        build = None
        if "pex" in levels:
            build, _ = extracted.built_lanes(corners, Path(build_dir) if build_dir else None)
        if cost:
            method.cost(build, corners[0], {lv: cs[corners[0].name][0] for lv, cs in levels.items()},
                        [m for m in chosen])
            return
        res = method.run(build, corners, levels, chosen, mcodes=tuple(mcodes))
        if any(res.misses.values()):
            sys.exit(1)
        return
    elif name == "orientation":
        from .benches import orientation
        picks = _codes_per_corner(codes, corners)
        orientation.run(corners, picks, Path(build_dir) if build_dir else None)
        return
    elif name == "eye":
        from . import trim
        checks = trim.hold(corners, _codes(codes), trim.imod_codes(imod), load, bit_rate).checks
    elif name == "modulation":
        from .benches import modulation
        _, checks = modulation.run(corners, pex=pex)
    elif name == "peak-dac":
        from .benches import peak_dac
        _, checks = peak_dac.run(corners, pex=pex)
    elif name == "load-z":
        from .benches import load_z
        _, checks = load_z.run(corners, pex=pex)
    elif name == "startup":
        from .benches import startup
        _, checks = startup.run(corners)
    elif name == "budget":
        from .benches import budget
        checks = budget.report(corners, _codes_per_corner(codes, corners), to_docs)
    elif name == "supply-step":
        from .benches import supply_step
        _, checks = supply_step.run(corners, _codes(codes))
    elif name == "mc":
        from .benches import mc
        _, checks = mc.run(corners, runs, _codes(codes))
    else:
        mod = __import__(f"dial_peak.benches.{name.replace('-', '_')}", fromlist=["run"])
        _, checks = mod.run(corners)
    if not print_checks(f"bench {name}", checks):
        sys.exit(1)


@main.command("stages")
@click.option("--build", "build_dir", required=True, type=click.Path(file_okay=False),
              help="a finished build whose lumped wiring capacitance the model lanes carry (dial-peak build)")
@click.option("--candidates", "cand_file", default=None, type=click.Path(dir_okay=False),
              help="the candidates file [default: benches/sizing/candidates.yaml]")
@click.option("--only", default=None, help="comma list of candidate names (default: every one)")
@click.option("--corners", "names", default=None, help="comma list, default: the sign-off corners")
@click.option("--vctrl", "vctrl", default="0.3:0.8:0.025", show_default=True,
              help="the Vctrl grid the eye runs at: first:last:step, or a comma list (V)")
@click.option("--with-r", "with_r", is_flag=True, default=False,
              help="each candidate also with the build's drive-to-load resistance on its stage nets and bp / bn")
@click.option("--docs", "to_docs", is_flag=True, default=False, help="also write docs/stage-count-table.md")
def stages_cmd(build_dir, cand_file, only, names, vctrl, with_r, to_docs):
    """The chain's stage count and sizes side by side on the sizing model (a build's wiring C; --with-r: and R)."""
    from . import stage_count
    from .benches import sizing
    corners = _corners(names)
    vctrls = stage_count.parse_vctrls(vctrl)
    cands = sizing.load_candidates(Path(cand_file) if cand_file else sizing.CANDIDATES)
    if only:
        want = [x.strip() for x in only.split(",") if x.strip()]
        if unknown := [w for w in want if w not in {c.name for c in cands}]:
            raise config.DialPeakError(f"--only: no candidate {', '.join(unknown)} (known: "
                                       f"{', '.join(c.name for c in cands)})")
        cands = [c for c in cands if c.name in want]
    from . import build as build_mod
    build_mod.load(Path(build_dir))
    console.print(f"stage count: {len(cands)} candidates x {len(corners)} corners x {len(vctrls)} Vctrl x 2 Imod")
    rows = stage_count.run(cands, Path(build_dir), corners, vctrls, with_r=with_r)
    stage_count.print_table(rows)
    head = [f"# Stage count and sizes on the sizing model",
            "",
            f"Written by `dial-peak stages --build {build_dir} --vctrl {vctrl}" + (" --with-r" if with_r else "")
            + (f" --corners {names}" if names else "") + "` (benches/sizing.py, stage_count.py)."]
    for path in [stage_count.REPORT_PATH] + ([stage_count.DOCS_PATH] if to_docs else []):
        stage_count.report(rows, path, head)
        console.print(f"wrote {path}")


@main.command("trim")
@click.option("--corner", "lib", default="tt", show_default=True, help="model section: tt, ss, ff, sf, fs")
@click.option("--temp", default=27.0, show_default=True, help="temperature, deg C")
@click.option("--imod", type=click.Choice(["2", "8"]), default="8", show_default=True, help="set modulation, mA")
@click.option("--codes", default="all", show_default=True, help="peaking codes to visit")
@click.option("--load", type=click.Choice(["osa", "vcsel"]), default="osa", show_default=True)
def trim_cmd(lib, temp, imod, codes, load):
    """Sweep the peaking code at one corner, print the sweep and the code picked; non-zero exit on a fail."""
    config.pdk_root()
    config.require_tool("ngspice")
    corner = config.corner_by_lib_temp(lib, temp)
    from . import trim
    checks = trim.hold([corner], _codes(codes), trim.imod_codes(imod), load).checks
    if not print_checks(f"trim {corner.name}", checks):
        sys.exit(1)


@main.command("build")
@click.option("--lanes", default=1, show_default=True, help="lanes (the compiler builds 1)")
@click.option("--stages", default=None, type=int, help="gain stages [default: spec/design.yaml's, the chosen lane]")
@click.option("--imod-bits", default=4, show_default=True, help="modulation DAC bits")
@click.option("--out", "out", default=None, help="out folder: new, empty or a finished build [default: build/drv1]")
def build_cmd(lanes, stages, imod_bits, out):
    """Lay out the lane whole from the committed leaf cells and sign it off: Magic and KLayout DRC, LVS of the
    layout against the generated top and of the top against the xschem lane, R-C extraction, area. Writes the
    placement, the Magic script, the SPICE top, a report and a picture into the out folder."""
    from . import build, open_list
    out = Path(out) if out else config.BUILD_DIR / "drv1"
    res = build.run(out, lanes, stages, imod_bits)
    print_checks(f"build {out}", res.checks)
    console.print(f"report: {out / 'report.md'}; picture: {out / 'lane.png'}")
    s = open_list.sort(res.checks)
    for c in s.new_fails:
        console.print(f"[red]not on the open list:[/red] {c.figure}: {c.measured} (limit {c.limit})")
    if s.new_fails:
        sys.exit(1)


@main.command("cells")
@click.option("--check", is_flag=True, help="Magic DRC, KLayout DRC, netgen LVS and R-C extraction of each cell")
@click.option("--draw", is_flag=True, help="rerun each cell's drawing script (cells/<cell>/<cell>.tcl) first")
@click.option("--only", default=None, help="comma list of cells (default: every leaf cell)")
def cells_cmd(check, draw, only):
    """The leaf cells drawn in Magic: redraw them and/or sign them off; non-zero exit on any failure."""
    from . import cells
    config.pdk_root()
    names = cells.LEAF_CELLS if only is None else [c.strip() for c in only.split(",") if c.strip()]
    if not names:
        raise config.DialPeakError(f"--only '{only}' names no cell: a check over no cell is not a pass "
                                   f"(leaf cells: {', '.join(cells.LEAF_CELLS)})")
    for n in names:
        if n not in cells.LEAF_CELLS:
            raise config.DialPeakError(f"unknown cell '{n}' (leaf cells: {', '.join(cells.LEAF_CELLS)})")
    if draw:
        for n in names:
            if n in cells.drawn_cells():
                cells.draw(n)
                console.print(f"drew {n}")
    if not check:
        if not draw:
            console.print("nothing to do: give --check and/or --draw")
        return
    for tool in ("magic", "klayout", "netgen", "xschem"):
        config.require_tool(tool)

    def progress(i, n, r):
        console.print(f"  [{i}/{n}] {r.cell}: {'pass' if r.ok else 'FAIL'} ({r.seconds:.1f} s)")
    console.print(f"cells --check: {len(names)} cells")
    results = cells.check_all(list(names), progress=progress)
    t = Table(title="leaf cells: DRC, LVS, extraction")
    for col in ("cell", "area (um2)", "Magic DRC", "KLayout DRC", "LVS", "extracted", "gate R (ohm, nominal R-C)",
                "seconds",
                "verdict"):
        t.add_column(col)
    for r in results:
        t.add_row(r.cell, f"{r.area_um2:.1f}", str(r.magic_drc) if r.magic_drc >= 0 else "-",
                  str(r.klayout_drc) if r.klayout_drc >= 0 else "-", r.lvs,
                  "yes" if r.extracted else "no", " / ".join(c.measured.removesuffix(" ohm") for c in r.gate_r) or "-",
                  f"{r.seconds:.1f}", "[green]pass[/green]" if r.ok else "[red]FAIL[/red]")
    console.print(t)
    for r in results:
        for rule in r.drc_rules:
            console.print(f"  {r.cell}: {rule}")
        if r.error:
            console.print(f"  [red]{r.cell}: {r.error}[/red]", soft_wrap=True)
    console.print(f"pictures: {config.BUILD_DIR / 'plots' / 'cells'}/<cell>.png; reports: {config.BUILD_DIR / 'cells'}/<cell>/")
    if not all(r.ok for r in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
