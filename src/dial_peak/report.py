"""The closing table every long run prints: figure, requirement's figure, limit, measured, margin, verdict."""
from __future__ import annotations

import functools
import os
import threading

from rich.console import Console
from rich.table import Table

from . import open_list
from .config import DialPeakError
from .gates import Check

console = Console(width=160)


def verdict_text(c: Check) -> str:
    """pass, FAIL, or FAIL with the open-list entry that records it."""
    if c.ok:
        return "[green]pass[/green]"
    e = open_list.covering(c)
    return f"[red]FAIL[/red] (open: {e.id})" if e else "[red]FAIL[/red]"


def print_checks(title: str, checks: list[Check]) -> bool:
    """The closing table; True when every check passed."""
    t = Table(title=title)
    for col in ("figure", "requirement's figure", "limit", "measured", "margin", "verdict"):
        t.add_column(col)
    for c in checks:
        t.add_row(c.figure, c.requirement, c.limit, c.measured, c.margin, verdict_text(c))
    console.print(t)
    return all(c.ok for c in checks)


def print_open_list() -> None:
    """spec/open.yaml, one block an entry: every figure not yet met or not yet measured, every item of the
    requirement not yet built."""
    entries = open_list.entries()
    counts = ", ".join(f"{sum(e.state == s for e in entries)} {s}" for s in open_list.STATES)
    console.print(f"[bold]not yet met, measured or built: {len(entries)} entries ({counts}; spec/open.yaml)[/bold]")
    for e in entries:
        corners = ",".join(e.corners) or "all corners"
        console.print(f"  [bold]{e.id}[/bold]  ({e.state})  row {e.row or '-'}, bench {e.bench}, {corners}"
                      + (f", condition '{e.cond}...'" if e.cond else ""), soft_wrap=True)
        console.print(f"      {e.condition}", soft_wrap=True)
        console.print(f"      measured: {e.measured or '-'}   limit: {e.limit}   since {e.since}", soft_wrap=True)
        console.print(f"      where: {e.where}", soft_wrap=True)


def print_requirement_items() -> None:
    """The requirement's items (spec/requirement.yaml) any part of which the open list holds, in its words."""
    from . import requirement
    items = requirement.items()
    todo = requirement.not_built()
    console.print(f"[bold]items of the requirement not yet met, measured or built: {len(todo)} of {len(items)} "
                  "(spec/requirement.yaml)[/bold]")
    for i in todo:
        console.print(f"  [bold]{i.id}[/bold] ({i.kind}) \"{i.says}\" -> {', '.join(i.open)}"
                      + (f"; built: {len(i.built_by)} tests" if i.built_by else "; nothing built"), soft_wrap=True)


def plot_dir(bench: str):
    from .config import BUILD_DIR
    d = BUILD_DIR / "plots"
    d.mkdir(parents=True, exist_ok=True)
    return d / f"{bench}.png"


PLOT_LOCK = threading.RLock()
_drawing = threading.local()


def plotting(draw):
    """A bench's drawing function, run under PLOT_LOCK: matplotlib's text layout (its mathtext parser, the tick
    labels' cache) is shared by every figure of the process and not thread-safe, and ngspice.batch runs benches in
    threads side by side; two of them laying out log-axis tick labels at once failed to parse
    '$\\mathdefault{1.8\\times10^{2}}$' (CI of 612d73f). save_plot refuses a figure drawn outside one."""
    @functools.wraps(draw)
    def serial(*args, **kwargs):
        with PLOT_LOCK:
            _drawing.depth = getattr(_drawing, "depth", 0) + 1
            try:
                return draw(*args, **kwargs)
            finally:
                _drawing.depth -= 1
    return serial


def save_plot(fig, name: str, dpi: int = 110) -> None:
    """Write build/plots/<name>.png whole: drawn to a file of its own, then renamed into place, so benches running
    side by side (ngspice.batch) never leave a half-written picture. Only from a function under @plotting."""
    if not getattr(_drawing, "depth", 0):
        raise DialPeakError(f"plot '{name}' drawn outside report.plotting: matplotlib is not thread-safe")
    path = plot_dir(name)
    tmp = path.with_name(f".{path.stem}.{os.getpid()}.{threading.get_ident()}.png")
    fig.savefig(tmp, dpi=dpi)
    os.replace(tmp, path)
