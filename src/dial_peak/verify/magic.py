"""Magic in batch: every script we run prints an end marker as its last line, and every Tcl error is caught and
printed behind MAGIC_ERROR / DRAW_ERROR / BUILD_ERROR / PLANT_ERROR (runner.ERROR_LINES), so a run that stopped
early or failed is never read as a result.

The sign-off script (verification/magic_check.tcl) prints, for DP_STEP=signoff: "LVS_NETLIST path", one
"DRC_RULE n why" line per rule that fired, "DRC_COUNT n", "AREA a", "BBOX x1 y1 x2 y2", then "CHECK_DONE signoff";
for DP_STEP=rc: "RC_NETLIST path", then "CHECK_DONE rc". drc_count() reads the DRC lines and refuses a log whose
count is missing, malformed, or not the sum of its rule lines."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..config import ROOT, DialPeakError, pdk_file
from . import runner

VERIFY_DIR = ROOT / "verification"
CHECK_SCRIPT = VERIFY_DIR / "magic_check.tcl"
DRAW_SCRIPT = VERIFY_DIR / "magic_draw.tcl"


def run(script: Path, cwd: Path, env: dict | None = None, log: Path | None = None, done: str | None = None,
        outputs: list[Path] = ()) -> runner.ToolRun:
    """Magic in batch with the kit's rc file, running `script` in `cwd`."""
    return runner.run("magic", ["-dnull", "-noconsole", "-rcfile", pdk_file("magicrc"), Path(script).resolve()],
                      cwd, env, log, done, outputs)


def draw(script: Path, cwd: Path, log: Path | None = None, extra_env: dict | None = None) -> runner.ToolRun:
    """A drawing script run through verification/magic_draw.tcl (prints DRAW_OK last, or DRAW_ERROR)."""
    return run(DRAW_SCRIPT, cwd, dict({"DP_SCRIPT": str(Path(script).resolve())}, **(extra_env or {})), log, "DRAW_OK")


def check_step(step: str, cell: str, out: Path, cwd: Path, log: Path, paths: list[Path] = (),
               style: str | None = None, drive: Path | None = None) -> runner.ToolRun:
    """One step of magic_check.tcl on <cwd>/<cell>.mag, outputs into `out`: 'signoff' or 'rc' (in the extraction
    style given, by default the nominal one: the style spec/process.yaml pairs with tt)."""
    env = {"DP_CELL": cell, "DP_OUT": str(Path(out).resolve()), "DP_STEP": step}
    if step == "rc":
        from ..config import corners, rc_style
        env["DP_STYLE"] = style or rc_style(corners("tt")[0])
        if drive is not None:
            env["DP_DRIVE"] = str(Path(drive).resolve())
    if paths:
        env["DP_PATHS"] = " ".join(str(Path(p).resolve()) for p in paths)
    return run(CHECK_SCRIPT, cwd, env, log, f"CHECK_DONE {step}")


@dataclass
class DrcCount:
    count: int                  # -1: no count could be read
    rules: list[str]            # "n why" per rule that fired
    problem: str = ""


DRC_LINE = re.compile(r"^DRC_(COUNT|RULE)\b(.*)$", re.M)


def drc_count(log: str) -> DrcCount:
    """The full-DRC count of a sign-off log and its rule lines. Exactly one DRC_COUNT line; every DRC_RULE line
    "n why" with n >= 1; the count equal to the rules' sum. Anything else: count -1 and the problem named."""
    counts, rules = [], []
    for kind, rest in DRC_LINE.findall(log):
        rest = rest.strip()
        if kind == "COUNT":
            if not re.fullmatch(r"\d+", rest):
                return DrcCount(-1, rules, f"Magic DRC: unreadable count line 'DRC_COUNT {rest}'")
            counts.append(int(rest))
        else:
            m = re.fullmatch(r"(\d+) (.+)", rest)
            if not m or int(m.group(1)) < 1:
                return DrcCount(-1, rules, f"Magic DRC: unreadable rule line 'DRC_RULE {rest}'")
            rules.append(rest)
    if len(counts) != 1:
        return DrcCount(-1, rules, "Magic DRC: no count in the log" if not counts else
                        f"Magic DRC: {len(counts)} count lines in the log")
    total = sum(int(r.split()[0]) for r in rules)
    if total != counts[0]:
        return DrcCount(-1, rules, f"Magic DRC: count {counts[0]} is not the sum of its rule lines ({total})")
    return DrcCount(counts[0], rules)


def area_bbox(log: str) -> tuple[float | None, tuple[float, float, float, float] | None]:
    a = re.search(r"^AREA ([\d.]+)\s*$", log, re.M)
    b = re.search(r"^BBOX (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    try:
        return (float(a.group(1)) if a else None), (tuple(float(v) for v in b.groups()) if b else None)
    except ValueError:
        raise DialPeakError(f"Magic: unreadable BBOX line '{b.group(0)}'")
