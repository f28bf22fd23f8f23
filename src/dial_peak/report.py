"""The closing table every long run prints: figure, brief's figure, limit, measured, margin, verdict."""
from __future__ import annotations

from rich.console import Console
from rich.table import Table

from . import open_list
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
    for col in ("figure", "brief's figure", "limit", "measured", "margin", "verdict"):
        t.add_column(col)
    for c in checks:
        t.add_row(c.figure, c.brief, c.limit, c.measured, c.margin, verdict_text(c))
    console.print(t)
    return all(c.ok for c in checks)


def print_open_list() -> None:
    """spec/open.yaml as a table: every figure not yet met or not yet measured."""
    t = Table(title=f"figures not yet met ({len(open_list.entries())} rows, spec/open.yaml)")
    for col in ("id", "row", "state", "bench", "corners", "condition", "measured", "where", "limit", "since"):
        t.add_column(col)
    for e in open_list.entries():
        t.add_row(e.id, e.row, e.state, e.bench, ",".join(e.corners) or "all", e.condition,
                  e.measured or "-", e.where, e.limit, e.since)
    console.print(t)


def plot_dir(bench: str):
    from .config import BUILD_DIR
    d = BUILD_DIR / "plots"
    d.mkdir(parents=True, exist_ok=True)
    return d / f"{bench}.png"
