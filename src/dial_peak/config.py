"""Paths and the project's data files: the spec table, the process facts and the design point."""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import click
import yaml

ROOT = Path(__file__).resolve().parents[2]
SPEC_DIR = ROOT / "spec"
CELLS_DIR = ROOT / "cells"
BENCH_DIR = ROOT / "benches"
BUILD_DIR = Path(os.environ.get("DIAL_PEAK_BUILD", ROOT / "build"))


class DialPeakError(click.ClickException):
    """A user-facing error: click prints it as one line and exits 1."""


@cache
def _load(name: str) -> dict:
    return yaml.safe_load((SPEC_DIR / name).read_text())


def spec() -> dict:
    return _load("spec.yaml")


def spec_row(row_id: str) -> dict:
    for row in spec()["rows"]:
        if row["id"] == row_id:
            return row
    raise KeyError(row_id)


def process() -> dict:
    return _load("process.yaml")


def design() -> dict:
    return _load("design.yaml")


def supply() -> float:
    return float(spec_row("supply")["limit"]["nominal"])


def bit_rate() -> float:
    """bit/s, the input row's 5 Gbps."""
    return float(spec_row("input")["limit"]["rate_bps"])


def device(key: str) -> str:
    return process()["devices"][key]


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str
    temp: float


def corners(names: str | list[str] | None = None) -> list[Corner]:
    """Parse 'tt,ss85,ff-40'; None gives the sign-off corners."""
    table = process()["corners"]
    if names is None:
        names = process()["signoff_corners"]
    if isinstance(names, str):
        names = [n.strip() for n in names.split(",") if n.strip()]
    if not names:
        raise DialPeakError("no corners given: a check over no corner is not a pass (known: "
                            f"{', '.join(table)})")
    out = []
    for n in names:
        if n not in table:
            raise DialPeakError(f"unknown corner '{n}' (known: {', '.join(table)})")
        out.append(Corner(n, table[n]["lib"], float(table[n]["temp"])))
    return out


def rc_style(corner: Corner) -> str:
    """The R-C extraction style paired with a device corner (process.yaml rc_styles, by its model section)."""
    styles = process()["rc_styles"]
    if corner.lib not in styles:
        raise DialPeakError(f"corner {corner.name}: model section '{corner.lib}' has no R-C extraction corner in "
                            f"spec/process.yaml rc_styles (paired: {', '.join(styles)})")
    return styles[corner.lib]


def rc_tag(style: str) -> str:
    """A style's short name for folders: ngspice() -> nom, ngspice(hrhc) -> hrhc."""
    import re
    m = re.fullmatch(r"ngspice\((\w*)\)", style)
    if not m:
        raise DialPeakError(f"R-C extraction style '{style}' is not one of Magic's ngspice(...) styles")
    return m.group(1) or "nom"


def kit() -> str:
    """The kit the cells are drawn for (process.yaml); an environment's PDK naming another one is an error."""
    drawn_for = process()["pdk"]
    asked = os.environ.get("PDK", drawn_for)
    if asked != drawn_for:
        raise DialPeakError(f"kit '{asked}' (PDK): dial-peak's cells are drawn for {drawn_for} only")
    return drawn_for


def pdk_root() -> Path:
    """$PDK_ROOT, checked to hold the kit's model library."""
    name = kit()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DialPeakError(f"PDK_ROOT is not set: point it at the folder holding {name}")
    lib = Path(root) / name / process()["model_lib"]
    if not lib.is_file():
        raise DialPeakError(f"PDK not found: {lib} is missing (check PDK_ROOT={root})")
    return Path(root)


def pdk_file(key: str) -> Path:
    return pdk_root() / kit() / process()[key]


def write_whole(path: Path, text: str) -> Path:
    """Write a file whole: into a file of its own beside it, then renamed into place, so a bench reading it from
    another thread (ngspice.batch) sees the old file or the new one, never half of one."""
    import threading
    path = Path(path)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def usable_cores() -> int:
    """Cores this process may run on: its affinity mask, so taskset and CI's pinning are honoured."""
    return len(os.sched_getaffinity(0))


def require_tool(name: str) -> str:
    from .verify import runner
    return runner.require(name)


def corner_by_lib_temp(lib: str, temp: float) -> Corner:
    """The named corner with this model section and temperature, or an unnamed one (e.g. ss at 100 C)."""
    libs = {v["lib"] for v in process()["corners"].values()}
    if lib not in libs:
        raise DialPeakError(f"unknown corner '{lib}' (known model sections: {', '.join(sorted(libs))})")
    if not -55 <= temp <= 150:
        raise DialPeakError(f"temperature {temp:g} C is outside the models' -55..150 C")
    for name, v in process()["corners"].items():
        if v["lib"] == lib and float(v["temp"]) == float(temp):
            return Corner(name, lib, float(temp))
    return Corner(f"{lib}{temp:g}", lib, float(temp))
