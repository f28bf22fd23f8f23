"""The CI profile behind `make bench-ci`: wall time per test module, test and fixture, and the tool runs each one
caused (ngspice, Magic, netgen, KLayout, xschem; reused results counted apart), read from the runner's ledger
(DIAL_PEAK_RUN_LEDGER). A benchmark printed as a table: no test reads it and nothing fails on seconds."""
from __future__ import annotations

import json
import os
import platform
import subprocess
import time
from collections import defaultdict
from datetime import date
from pathlib import Path

import pytest

TOOLS = ("ngspice", "magic", "netgen", "klayout", "xschem")


def _module(nodeid: str) -> str:
    return nodeid.split("::")[0]


class Profile:
    def __init__(self, out: Path):
        self.out = Path(out).resolve()      # the commands a test starts run in other folders
        self.ledger = self.out.with_suffix(".ledger.jsonl")
        self.phases: dict[str, dict[str, float]] = defaultdict(dict)     # nodeid -> {setup, call, teardown}
        self.fixtures: list[tuple[str, str, str, float]] = []            # (fixture, scope, first test, seconds)
        self.t0 = 0.0

    def pytest_sessionstart(self, session):
        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.ledger.write_text("")
        os.environ["DIAL_PEAK_RUN_LEDGER"] = str(self.ledger)
        self.t0 = time.monotonic()

    @pytest.hookimpl(hookwrapper=True)
    def pytest_fixture_setup(self, fixturedef, request):
        t = time.monotonic()
        yield
        self.fixtures.append((fixturedef.argname, fixturedef.scope, request.node.nodeid, time.monotonic() - t))

    def pytest_runtest_logreport(self, report):
        self.phases[report.nodeid][report.when] = report.duration

    def runs(self) -> list[dict]:
        return [json.loads(ln) for ln in self.ledger.read_text().splitlines() if ln.strip()]

    def pytest_terminal_summary(self, terminalreporter):
        wall = time.monotonic() - self.t0
        runs = self.runs()
        per_test: dict[str, dict] = defaultdict(lambda: defaultdict(float))
        for r in runs:
            test = r["test"].rsplit(" (", 1)[0] or "(outside a test)"
            key = "reused" if r.get("reused") else r["tool"]
            per_test[test][key] += 1
            per_test[test][key + "_s"] += r["s"]
        mods: dict[str, dict] = defaultdict(lambda: defaultdict(float))
        for nodeid, ph in self.phases.items():
            mods[_module(nodeid)]["wall"] += sum(ph.values())
            mods[_module(nodeid)]["tests"] += 1
        for test, counts in per_test.items():
            for k, v in counts.items():
                mods[_module(test)][k] += v
        try:
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                    cwd=Path(__file__).parents[1]).stdout.strip() or "unknown"
        except OSError:
            commit = "unknown"
        cores = len(os.sched_getaffinity(0))
        lines = [f"# CI profile: commit {commit}, {date.today().isoformat()}, {cores} cores "
                 f"({platform.node()}), pytest wall {wall:.0f} s", "",
                 "## Per module", "",
                 "| module | tests | wall s | " + " | ".join(TOOLS) + " | reused | tool s | tools at once |",
                 "|---|---:|---:|" + "---:|" * (len(TOOLS) + 3)]
        tot = defaultdict(float)
        for m in sorted(mods, key=lambda m: -mods[m]["wall"]):
            d = mods[m]
            tool_s = sum(d.get(t + "_s", 0) for t in TOOLS)
            lines.append(f"| {m} | {d['tests']:.0f} | {d['wall']:.0f} | "
                         + " | ".join(f"{d.get(t, 0):.0f}" for t in TOOLS) + f" | {d.get('reused', 0):.0f} | {tool_s:.0f} | "
                         f"{tool_s / d['wall'] if d['wall'] else 0:.2f} |")
            for k, v in d.items():
                tot[k] += v
        lines.append(f"| **all** | {tot['tests']:.0f} | {tot['wall']:.0f} | "
                     + " | ".join(f"{tot.get(t, 0):.0f}" for t in TOOLS)
                     + f" | {tot.get('reused', 0):.0f} | {sum(tot.get(t + '_s', 0) for t in TOOLS):.0f} | "
                     f"{sum(tot.get(t + '_s', 0) for t in TOOLS) / tot['wall'] if tot['wall'] else 0:.2f} |")
        lines += ["", f"'tools at once': tool seconds over wall seconds, the mean number of tool processes running "
                  f"(at most {cores} keeps every core busy; less leaves a core idle).", "",
                  "## Slowest tests (setup + call + teardown; setup holds the fixtures first used there)", "",
                  "| test | wall s | setup s | " + " | ".join(TOOLS) + " | reused |",
                  "|---|---:|---:|" + "---:|" * (len(TOOLS) + 1)]
        for nodeid in sorted(self.phases, key=lambda n: -sum(self.phases[n].values()))[:25]:
            ph, c = self.phases[nodeid], per_test.get(nodeid, {})
            lines.append(f"| {nodeid} | {sum(ph.values()):.0f} | {ph.get('setup', 0):.0f} | "
                         + " | ".join(f"{c.get(t, 0):.0f}" for t in TOOLS) + f" | {c.get('reused', 0):.0f} |")
        lines += ["", "## Slowest fixtures (wall time of their setup, with the test that first asked)", "",
                  "| fixture | scope | first asked by | wall s |", "|---|---|---|---:|"]
        for name, scope, node, s in sorted(self.fixtures, key=lambda f: -f[3])[:20]:
            lines.append(f"| {name} | {scope} | {node} | {s:.0f} |")
        text = "\n".join(lines) + "\n"
        self.out.write_text(text)
        terminalreporter.write_line("")
        for ln in text.splitlines():
            terminalreporter.write_line(ln)
