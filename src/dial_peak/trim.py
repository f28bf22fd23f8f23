"""trim: sweep the peaking code at one corner and pick the code that best clears the eye and Dj rows."""
from __future__ import annotations

from dataclasses import dataclass

from rich.table import Table

from . import config, ngspice
from .benches import eye, modulation
from .report import console


@dataclass
class CodePoint:
    pcode: int
    run: eye.EyeRun
    imod: float          # set modulation at this corner and modulation code (static, modulation bench)

    @property
    def height_pct(self) -> float:
        return eye.height_pct(self.run, self.imod)

    @property
    def dj(self) -> float:
        return eye.dj(self.run)

    @property
    def passes(self) -> bool:
        return (self.height_pct >= config.spec_row("eye_height")["limit"]["min"]
                and self.dj <= config.spec_row("dj")["limit"]["max"])

    @property
    def score(self) -> float:
        """The smaller of the two rows' relative margins: the code that clears both by most wins."""
        hmin, jmax = config.spec_row("eye_height")["limit"]["min"], config.spec_row("dj")["limit"]["max"]
        return min((self.height_pct - hmin) / hmin, (jmax - self.dj) / jmax)


def sweep(corners, mcode: int, codes=range(16), load: str = "osa", rate: float | None = None,
          ) -> dict[str, list[CodePoint]]:
    """Eye runs for every (corner, peaking code) plus one modulation run per corner, all in parallel."""
    eye_jobs = [eye.job(c, p, mcode, load, rate) for c in corners for p in codes]
    mod_jobs = modulation.jobs(corners, codes=[mcode])
    results = ngspice.run_all(eye_jobs + mod_jobs)
    imod = {r.job.corner.name: modulation.measure(r)["imod"][0] for r in results[len(eye_jobs):]}
    out: dict[str, list[CodePoint]] = {c.name: [] for c in corners}
    for r in results[:len(eye_jobs)]:
        run = eye.measure(r)
        out[run.corner].append(CodePoint(run.pcode, run, imod[run.corner]))
    return out


def pick(points: list[CodePoint]) -> CodePoint:
    return max(points, key=lambda p: p.score)


def print_sweep(corner: str, points: list[CodePoint], chosen: CodePoint) -> None:
    t = Table(title=f"peaking-code sweep, {corner}, Imod {points[0].imod*1e3:.2f} mA (modulation code {points[0].run.mcode})")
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
