"""The closing table every long run prints: figure, brief's figure, limit, measured, margin, verdict."""
from __future__ import annotations

from dataclasses import dataclass

from rich.console import Console
from rich.table import Table

console = Console(width=160)


@dataclass
class Check:
    figure: str
    brief: str
    limit: str
    measured: str
    margin: str
    ok: bool


def print_checks(title: str, checks: list[Check]) -> bool:
    t = Table(title=title)
    for col in ("figure", "brief's figure", "limit", "measured", "margin", "verdict"):
        t.add_column(col)
    for c in checks:
        t.add_row(c.figure, c.brief, c.limit, c.measured, c.margin,
                  "[green]pass[/green]" if c.ok else "[red]FAIL[/red]")
    console.print(t)
    return all(c.ok for c in checks)


def plot_dir(bench: str):
    from .config import BUILD_DIR
    d = BUILD_DIR / "plots"
    d.mkdir(parents=True, exist_ok=True)
    return d / f"{bench}.png"
