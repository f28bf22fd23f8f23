"""The main job (`dial-peak signoff`, run by `make demo`): every bench at the sign-off corners, the leaf cells'
DRC/LVS/extraction, the lane built and its extracted benches (the eye included), one after the other to the end,
then one summary of every check and the open list. A step that fails to run is a failing check of its own; the job exits non-zero only for a
failing figure that spec/open.yaml does not list."""
from __future__ import annotations

from dataclasses import dataclass

from . import config, open_list, trim
from .gates import Check
from .report import console, print_checks, print_open_list

MC_RUNS = 30


@dataclass
class Step:
    name: str
    run: object          # () -> list[Check]


def steps(corners) -> list[Step]:
    """The main job's steps, in order. Later steps reuse the eye step's trimmed codes (no sweep run twice)."""
    from .benches import budget, headroom, load_z, mc, modulation, peak_dac, startup, supply_step
    picks: dict = {}

    def eye_step():
        t = trim.hold(corners, range(16), trim.imod_codes("both"))
        picks.update(t.picks)
        return t.checks

    def picked_8ma(names):
        if not picks:
            raise config.DialPeakError("the eye step did not finish: no trimmed code to run at")
        return {c: picks[(c, "8 mA")] for c in names}

    def cells_step():
        from . import cells
        results = cells.check_all(list(cells.LEAF_CELLS))
        return [c for r in results for c in r.checks()]

    def build_step():
        from . import build
        return build.run(config.BUILD_DIR / "drv1", 1, None, 4, corners).checks

    tt = [c for c in corners if c.name == "tt"] or corners[:1]
    return [
        Step("hand analysis, with the load-z and chain-bw benches", lambda: _hand(corners)),
        Step("modulation", lambda: modulation.run(corners)[1]),
        Step("peak-dac", lambda: peak_dac.run(corners)[1]),
        Step("startup", lambda: startup.run(corners)[1]),
        Step("headroom (every current source above VDSAT + 50 mV)", lambda: headroom.run(corners)[1]),
        Step("eye and trim (16 codes, 2 and 8 mA)", eye_step),
        Step("supply-step", lambda: supply_step.run(corners, range(16), picked=picked_8ma([c.name for c in corners]))[1]),
        Step("budget (gain and swing, VDD and VDD - 5 %)",
             lambda: budget.run(corners, {n: p.pcode for n, p in picked_8ma([c.name for c in corners]).items()})[1]),
        Step(f"mc ({MC_RUNS} runs)", lambda: mc.run(tt, MC_RUNS, range(16), picked=picked_8ma([c.name for c in tt]))[1]),
        Step("cells --check", cells_step),
        Step("build --lanes 1 (the lane laid out whole: DRC, both LVS compares, R-C extraction, area)", build_step),
        Step("hand analysis with the built lane's wiring, held against the model lane",
             lambda: _hand_wiring(corners)),
        Step("load-z --pex", lambda: load_z.run(corners, pex=True)[1]),
        Step("peak-dac --pex", lambda: peak_dac.run(corners, pex=True)[1]),
        Step("modulation --pex", lambda: modulation.run(corners, pex=True)[1]),
        Step("headroom --pex (every current source of the built lane's R-C netlist above VDSAT + 50 mV; the power)",
             lambda: [c for c in headroom.run_pex(corners, config.BUILD_DIR / "drv1").checks
                      if c.bench == headroom.BENCH_PEX]),
        Step("eye --pex (the built lane's R-C netlist at each corner's paired R-C corner, beside the schematic lane)",
             lambda: _eye_pex(corners)),
    ]


def _eye_pex(corners) -> list[Check]:
    from .benches import eye_pex
    return eye_pex.run(corners, range(16), trim.imod_codes("both"), build_dir=config.BUILD_DIR / "drv1").checks


def _hand_wiring(corners) -> list[Check]:
    from . import milestone
    return milestone.wiring(corners, config.BUILD_DIR / "drv1")[2]


def _hand(corners) -> list[Check]:
    from . import hand_report, milestone
    return milestone.run(corners, with_bench=True, paths=(hand_report.DEFAULT_PATH,))


def _error(what: str, bench: str) -> Check:
    return Check(f"{what}: did not run", "-", "runs to the end", "error", "-", False, "step", bench)


def run(corner_names: str | None = None) -> int:
    """Run every step; print the summary and the open list; return the exit code."""
    corners = config.corners(corner_names)
    todo = steps(corners)
    checks: list[Check] = []
    for i, step in enumerate(todo, 1):
        console.rule(f"[{i}/{len(todo)}] {step.name}")
        try:
            got = step.run()
        except config.DialPeakError as e:
            console.print(f"[red]{step.name} failed to run:[/red] {e.message}")
            got = [_error(step.name, step.name)]
        except Exception as e:        # a fault in our own code: name it, and still run the remaining steps
            console.print(f"[red]{step.name} failed to run:[/red] {type(e).__name__}: {e}")
            got = [_error(step.name, step.name)]
        print_checks(step.name, got)
        checks += got
    return summarise(checks)


def summarise(checks: list[Check]) -> int:
    s = open_list.sort(checks)
    print_checks("summary: every check of the main job", checks)
    print_open_list()
    console.print(f"{len(s.passed)} passed, {len(s.open_fails)} failed on the open list, "
                  f"{len(s.new_fails)} failed and not on it")
    for e in s.stale:
        console.print(f"[yellow]open-list entry {e.id} is met on this run: remove it from spec/open.yaml[/yellow]")
    for c in s.new_fails:
        console.print(f"[red]not on the open list:[/red] {c.figure}: {c.measured} (limit {c.limit})")
    return 1 if s.new_fails else 0
