"""Starting the EDA tools (ngspice, xschem, Magic, netgen, KLayout): one place for how a tool is run.

No tool reads a terminal (stdin is empty, so a tool that asks a question gets end-of-file and exits), and
none is timed as a verdict: runs are bounded by their own counts (bits, iterations, codes). A tool that has
not exited after process.yaml's tool_hang_guard_min is reported as hung: a clear error, not a figure."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from .config import DialPeakError, process, require_tool


def run(tool: str, args: list[str], cwd: Path, env: dict | None = None) -> subprocess.CompletedProcess:
    exe = require_tool(tool)
    guard_min = float(process()["tool_hang_guard_min"])
    try:
        return subprocess.run([exe, *map(str, args)], cwd=cwd, env=dict(os.environ, **(env or {})),
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=guard_min * 60)
    except subprocess.TimeoutExpired:
        raise DialPeakError(f"{tool} hung: no exit after {guard_min:g} min (run folder {cwd})")
