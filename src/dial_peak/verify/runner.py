"""Starting the EDA tools and judging each run whole: one place for every tool.

No tool reads a terminal (stdin is empty, so a tool that asks a question gets end-of-file and exits), and none is
timed as a verdict: runs are bounded by their own counts (bits, iterations, codes). A tool that has not exited
after process.yaml's tool_hang_guard_min is reported as hung: a failure, not a figure.

A run is judged by `ToolRun.problem()`: the exit code, then the first line of its output that is one of the tool's
error lines (ERROR_LINES), then the end marker the caller's script prints last (a run that ended early, e.g. Magic
ending in extresist, prints none), then the outputs the caller names (missing or empty). The answer quotes the
tool's own line, so a failed check says what the tool said."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..config import DialPeakError, process

TOOLS = ("ngspice", "xschem", "magic", "netgen", "klayout")

# Each tool's own error lines (checked on the clean runs of every cell, the lane and every bench: none of them
# prints one). Our Tcl scripts catch every error and print it behind MAGIC_ERROR / DRAW_ERROR / BUILD_ERROR.
ERROR_LINES = {
    # ngspice: its warnings ("Warning: singular matrix: check node ...", which gmin stepping then resolves) are
    # not errors; a singular matrix it cannot resolve ends in "doAnalyses:" / "Error:" lines, which are.
    "ngspice": re.compile(r"^\s*(Error\b|ERROR\b|Fatal\b|fatal error)|doAnalyses:|simulation\(s\) aborted|"
                          r"[Tt]imestep too small|Could not find|Unknown (model|subckt)"),
    "xschem": re.compile(r"IS MISSING|^\s*(Error|ERROR)\b|can't read \"|invalid command name"),
    "magic": re.compile(r"^(MAGIC_ERROR|DRAW_ERROR|BUILD_ERROR|PLANT_ERROR)\b|Segmentation fault|"
                        r"^Error while reading|^Error:"),
    "netgen": re.compile(r"^\s*(Error|ERROR)\b|[Ee]rror (in|reading)|couldn't (read|open)|No such file"),
    "klayout": re.compile(r"\bERROR\b|^\s*\*\*\* Error|^Error\b|\(RuntimeError\)|\(NameError\)|No such file"),
}


# Ctrl-C (ngspice.stop): no tool starts after it, and every running one is killed.
STOP = threading.Event()
_live: set[subprocess.Popen] = set()
_live_lock = threading.Lock()


def stop_all() -> None:
    STOP.set()
    with _live_lock:
        procs = list(_live)
    for p in procs:
        try:
            p.kill()
        except OSError:
            pass


def require(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise DialPeakError(f"{tool} not found on PATH: install it or add it to PATH")
    return path


@dataclass
class ToolRun:
    tool: str
    args: list[str]
    cwd: Path
    returncode: int
    output: str                       # stdout + stderr
    log: Path | None = None           # where the output was written, if anywhere
    done: str | None = None           # the end marker the script prints last, if it prints one
    outputs: list[Path] = field(default_factory=list)   # files the run must leave

    def error_line(self) -> str | None:
        pat = ERROR_LINES.get(self.tool)
        for line in self.output.splitlines():
            if pat and pat.search(line):
                return line.strip()
        return None

    def problem(self) -> str:
        """'' for a run that ended well; else what went wrong, with the tool's own line."""
        where = f" (log: {self.log})" if self.log else ""
        line = self.error_line()
        if self.returncode != 0:
            tail = line or _last_line(self.output) or "no output"
            return f"{self.tool} exited {self.returncode}: '{tail}'{where}"
        if line:
            return f"{self.tool}: '{line}'{where}"
        if self.done and not re.search(rf"^{re.escape(self.done)}\b", self.output, re.M):
            tail = _last_line(self.output) or "no output"
            return f"{self.tool} ended before '{self.done}' (last line: '{tail}'){where}"
        for p in self.outputs:
            if not p.is_file():
                return f"{self.tool} wrote no {p.name}{where}"
            if p.stat().st_size == 0:
                return f"{self.tool} wrote an empty {p.name}{where}"
        return ""

    @property
    def ok(self) -> bool:
        return not self.problem()

    def check(self) -> "ToolRun":
        """Raise the problem as a one-line error; the run itself when it ended well."""
        if p := self.problem():
            raise DialPeakError(p)
        return self


def _last_line(text: str) -> str:
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    return lines[-1] if lines else ""


def run(tool: str, args: list, cwd: Path, env: dict | None = None, log: Path | None = None,
        done: str | None = None, outputs: list[Path] = ()) -> ToolRun:
    """Run `tool args` in `cwd`; its output is written to `log` (if given) whatever happens. Never raises for
    the tool's own failure (see ToolRun.problem); raises only when the tool is missing or hung."""
    if tool not in TOOLS:
        raise DialPeakError(f"unknown tool {tool}")
    exe = require(tool)
    guard_min = float(process()["tool_hang_guard_min"])
    if STOP.is_set():
        raise DialPeakError(f"{tool}: interrupted, no new run starts")
    t0 = time.monotonic()
    try:
        proc = subprocess.Popen([exe, *map(str, args)], cwd=cwd, env=dict(os.environ, **(env or {})),
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                text=True, errors="replace")
    except OSError as e:            # on PATH but cannot start (a wrapper whose interpreter is gone, no exec bit)
        raise DialPeakError(f"{tool} ({exe}) cannot start: {e.strerror or e}")
    with _live_lock:
        _live.add(proc)
    if STOP.is_set():               # stopped while it was starting
        proc.kill()
    try:
        stdout, stderr = proc.communicate(timeout=guard_min * 60)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.communicate()
        raise DialPeakError(f"{tool} hung: no exit after {guard_min:g} min (run folder {cwd})")
    except BaseException:           # Ctrl-C while waiting: the tool does not outlive the command
        proc.kill()
        raise
    finally:
        with _live_lock:
            _live.discard(proc)
    res = subprocess.CompletedProcess(proc.args, proc.returncode, stdout, stderr)
    out = (res.stdout or "") + (res.stderr or "")
    record(tool, cwd, time.monotonic() - t0, args=args)
    if log is not None:
        Path(log).write_text(out)
    return ToolRun(tool, [str(a) for a in args], Path(cwd), res.returncode, out, Path(log) if log else None,
                   done, [Path(p) for p in outputs])


def record(tool: str, cwd, seconds: float, reused: bool = False, args=()) -> None:
    """One line in the run ledger, when DIAL_PEAK_RUN_LEDGER names one (`make bench-ci` sets it): the tool, its
    folder and arguments, its wall time, whether a stored result was reused, and the test that caused it (pytest's own
    PYTEST_CURRENT_TEST, inherited by the commands a test starts). A count for the profile; no verdict reads it."""
    path = os.environ.get("DIAL_PEAK_RUN_LEDGER")
    if not path:
        return
    line = json.dumps({"tool": tool, "cwd": str(cwd), "args": [str(a) for a in args], "s": round(seconds, 3),
                       "reused": reused,
                       "test": os.environ.get("PYTEST_CURRENT_TEST", "")})
    try:
        with open(path, "a") as f:
            f.write(line + "\n")
    except OSError as e:
        raise DialPeakError(f"cannot write the run ledger DIAL_PEAK_RUN_LEDGER={path}: {e.strerror or e}")
