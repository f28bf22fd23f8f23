"""trim: null the lane's idle output with the crossing-point (offset) code, then sweep the peaking code at one
corner and pick the code with the least Dj that clears both rows."""
from __future__ import annotations

from dataclasses import dataclass

from rich.table import Table

from . import config, gates, ngspice
from .benches import eye, modulation, offset
from .gates import Check
from .report import console


@dataclass
class CodePoint:
    pcode: int
    run: eye.EyeRun
    imod: float          # set modulation at this corner and modulation code (static, modulation bench)

    @property
    def ocode(self) -> int:
        return self.run.ocode

    @property
    def height_pct(self) -> float:
        return eye.height_pct(self.run, self.imod)

    @property
    def dj(self) -> float:
        return eye.dj(self.run)

    def checks(self, cond: str = "", bench: str = "eye") -> list[Check]:
        """The eye height and Dj rows at this code, held by the gates."""
        run = self.run
        dcd = run.eye.dcd_ui if run is not None and run.eye else None
        corner, rate = (run.corner, run.rate) if run is not None else ("", config.bit_rate())
        return [gates.eye_height(self.height_pct / 100 * 2 * self.imod, self.imod, bench, corner, cond),
                gates.dj(self.dj, rate, dcd, bench, corner, cond)]

    @property
    def passes(self) -> bool:
        """Both rows at this code (the gates' verdicts)."""
        return all(c.ok for c in self.checks())

    @property
    def score(self) -> float:
        """The smaller of the two rows' relative margins (pick falls back to it when no code passes)."""
        hmin, jmax = config.spec_row("eye_height")["limit"]["min"], config.spec_row("dj")["limit"]["max"]
        return min((self.height_pct - hmin) / hmin, (jmax - self.dj) / jmax)


def sweep(corners, mcode: int, codes=range(16), load: str = "osa", rate: float | None = None, lane=None,
          tag: str = "", ocodes: dict[str, int] | None = None) -> dict[str, list[CodePoint]]:
    """Eye runs for every (corner, peaking code) plus one modulation run per corner, all in parallel.
    lane: another lane netlist (a planted fault's), its runs tagged with tag. ocodes: the offset code per corner
    (default 0: untrimmed)."""
    extra = {"LANE": lane} if lane is not None else None
    oc = ocodes or {}
    eye_jobs = [eye.job(c, p, mcode, load, rate, extra=extra, ocode=oc.get(c.name, 0),
                        tag=f"{c.name}-p{p}-m{mcode}-{load}{tag}" if tag else "") for c in corners for p in codes]
    mod_jobs = modulation.jobs(corners, codes=[mcode], lane=lane, tag=tag)
    results = ngspice.run_all(eye_jobs + mod_jobs)
    imod = {r.job.corner.name: modulation.measure(r)["imod"][0] for r in results[len(eye_jobs):]}
    out: dict[str, list[CodePoint]] = {c.name: [] for c in corners}
    for r in results[:len(eye_jobs)]:
        run = eye.measure(r)
        out[run.corner].append(CodePoint(run.pcode, run, imod[run.corner]))
    return out


# Codes whose Dj differ by less than this count as equal: 1 ps at 5 Gbps, 25 times the most the eye bench's 3 ps
# transient step moved Dj against a 1 ps step (0.0002 UI, seven runs, 2026-12-18; spec/design.yaml tran_max_step).
DJ_TIE_UI = 0.005


def pick(points: list[CodePoint]) -> CodePoint:
    """Among the codes that pass both rows, the one with the least Dj (near-ties: the larger eye).

    The peaking code sets the equalisation, so Dj is the figure it trades; across the passing codes the eye height
    moves by a few points only. Dj is also the margin that the trim at nominal VDD cannot see being spent: a supply
    step or a bias transient shifts the chain's delay, and mismatch adds offset. Picking by the smaller relative
    margin of the two rows chose, at ss/85 C and 8 mA, code 4 (Dj 0.094 UI, eye 92 %) over code 6 (0.017 UI, 89 %);
    code 4 failed the supply step (0.180 UI during the step down). Measured 2026-12-16 on the 224/0.25 tails before
    the 520 ohm pre-driver loads (docs/lane.md). If no code passes, the one that misses by least.
    """
    ok = [p for p in points if p.passes]
    if not ok:
        return max(points, key=lambda p: p.score)
    least = min(p.dj for p in ok)
    return max((p for p in ok if p.dj <= least + DJ_TIE_UI), key=lambda p: p.height_pct)


def search(run_codes, codes, start: int) -> list[CodePoint]:
    """The pick found by a walk instead of a sweep: run the start code and its neighbours, then the unvisited
    neighbours of whichever code `pick` prefers among those run so far, until both neighbours of the preferred code
    have run. Returns every point run (pick(points) is the choice). run_codes(list of codes) -> their CodePoints.

    It finds the sweep's own pick when Dj falls and then rises along the codes with the passing codes one run of
    codes (every measured sweep so far: tests/cases/trim_search.yaml). Where a sweep had two separate minima, the
    walk could stop in the worse one; its pick is then a code that was run and is held by the rows as measured, so
    a walk can only be stricter than the sweep, never looser."""
    allowed = sorted(set(codes))
    if not allowed:
        raise config.DialPeakError("trim search over no codes: a check over nothing is not a pass")
    start = min(allowed, key=lambda c: (abs(c - start), c))
    points: dict[int, CodePoint] = {}
    want = [c for c in (start - 1, start, start + 1) if c in allowed]
    while want:
        for p in run_codes(want):
            points[p.pcode] = p
        if not set(want) <= set(points):
            raise config.DialPeakError(f"trim search: codes {sorted(set(want) - set(points))} did not run")
        best = pick(list(points.values()))
        want = [c for c in (best.pcode - 1, best.pcode + 1) if c in allowed and c not in points]
    return [points[c] for c in sorted(points)]


def print_sweep(corner: str, points: list[CodePoint], chosen: CodePoint) -> None:
    t = Table(title=f"peaking-code sweep, {corner}, Imod {points[0].imod*1e3:.2f} mA (modulation code "
                    f"{points[0].run.mcode}, offset code {points[0].ocode:+d})")
    for col in ("code", "Dj (ps)", "Dj (UI)", "eye (mA)", "eye (% of 2 Imod)", "Dj row", "eye row", ""):
        t.add_column(col)
    jmax, hmin = config.spec_row("dj")["limit"]["max"], config.spec_row("eye_height")["limit"]["min"]
    for p in sorted(points, key=lambda p: p.pcode):
        ok = lambda b: "[green]pass[/green]" if b else "[red]FAIL[/red]"
        ui_ps = 1e12 / p.run.rate
        t.add_row(str(p.pcode), f"{p.dj*ui_ps:.1f}" if p.run.eye else "-", f"{p.dj:.3f}" if p.run.eye else "no eye",
                  f"{p.run.eye.height*1e3:.2f}" if p.run.eye else "-", f"{p.height_pct:.0f}" if p.run.eye else "-",
                  ok(p.dj <= jmax), ok(p.height_pct >= hmin), "<- picked" if p is chosen else "")
    console.print(t)


def imod_codes(which: str) -> list[tuple[str, int]]:
    """The set modulations the eye rows are held at: '2', '8' or 'both' -> [(label, modulation code)]."""
    m = config.design()["mod_codes"]
    table = {"2": [("2 mA", m["imod_2ma"])], "8": [("8 mA", m["imod_8ma"])],
             "both": [("2 mA", m["imod_2ma"]), ("8 mA", m["imod_8ma"])]}
    return table[which]


@dataclass
class Trimmed:
    sweeps: dict[tuple[str, str], list[CodePoint]]     # by (corner, Imod label)
    picks: dict[tuple[str, str], CodePoint]
    checks: list[Check]
    offsets: dict[str, offset.OffsetTrim] | None = None   # the crossing-point trim per corner


def trim_offsets(corners) -> tuple[dict[str, offset.OffsetTrim], list[Check]]:
    """The crossing-point trim at each corner (idle input, every offset code): the code nearest a zero idle output."""
    trims, checks = offset.run(corners)
    for t in trims:
        console.print(f"offset trim, {t.corner}: code {t.code:+d} (idle output {t.untrimmed_a*1e3:+.3f} mA at code 0, "
                      f"{t.residual_a*1e3:+.3f} mA at the pick)")
    return {t.corner: t for t in trims}, checks


def hold(corners, codes, imods, load: str = "osa", rate: float | None = None,
         starts: dict[tuple[str, str], int | list[int]] | None = None) -> Trimmed:
    """Trim each corner: the offset code first, then the peaking code at each set Imod; print the sweeps, and hold
    the picked codes against the rows (eye height, Dj; power at the top modulation code with the OSA load; the
    drain SOA) and the offset trim's range. starts: instead of sweeping `codes` at every corner, per (corner, Imod
    label) either a code to walk `codes` from (search), or the list of codes to run as they are."""
    rate = rate or config.bit_rate()
    offsets, offset_checks = trim_offsets(corners)
    out = Trimmed({}, {}, list(offset_checks), offsets)
    picks, checks = out.picks, out.checks
    ocodes = {name: t.code for name, t in offsets.items()}
    for label, mcode in imods:
        how = "a walk over" if starts else f"{len(corners)} corners x"
        console.print(f"eye at Imod {label} (modulation code {mcode}): {how} {len(list(codes))} peaking codes")
    # every Imod's sweep (or every corner's walk) asked for at once: the workers stay busy across them
    if starts is None:
        by_imod = ngspice.batch({label: (lambda m=mcode: sweep(corners, m, codes, load, rate, ocodes=ocodes))
                                 for label, mcode in imods})
    else:
        def walk(c, m, start):
            run_codes = lambda cs: sweep([c], m, cs, load, rate, ocodes=ocodes)[c.name]
            return run_codes(list(start)) if isinstance(start, (list, tuple)) else search(run_codes, codes, start)
        walks = ngspice.batch({(c.name, label): (lambda c=c, m=mcode, s=starts[(c.name, label)]: walk(c, m, s))
                               for label, mcode in imods for c in corners})
        by_imod = {label: {c.name: walks[(c.name, label)] for c in corners} for label, _ in imods}
    for label, mcode in imods:
        sweeps = by_imod[label]
        for c in corners:
            best = pick(sweeps[c.name])
            print_sweep(c.name, sweeps[c.name], best)
            picks[(c.name, label)] = best
            out.sweeps[(c.name, label)] = sweeps[c.name]
            cond = f"{label}, {load}, modulation code {mcode}, peaking code {best.pcode}, offset code {best.ocode:+d}"
            checks += best.checks(cond)
            if mcode == config.design()["mod_codes"]["imod_8ma"] and load == "osa":
                checks.append(eye.power_check(best.run, cond))
            checks.append(eye.soa_check(best.run, cond))
    eye.plot_eyes([p.run for p in picks.values()], f"eye_{load}")
    console.print(f"eye diagrams: {config.BUILD_DIR / 'plots' / f'eye_{load}.png'}")
    return out
