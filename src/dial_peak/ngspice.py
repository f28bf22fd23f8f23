"""Fill ngspice deck templates, run them in parallel over corners, read the results back.

A template is a plain ngspice deck with @NAME@ markers; the filled deck is written beside a .spiceinit
under build/bench/<bench>/<tag>/ so a designer can rerun it by hand with `ngspice <deck>.cir`. Every file a
deck includes (netlists, the package model) is copied into that folder, so each run folder is self-contained:
a later netlisting or another run cannot change what a finished run read.
"""
from __future__ import annotations

import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from rich.console import Console

from .config import BUILD_DIR, BENCH_DIR, Corner, DialPeakError, pdk_file, usable_cores
from .verify import runner

console = Console(stderr=True)
MARKER = re.compile(r"@([A-Z0-9_]+)@")
ASSIGN = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@()#-]*)\s*=\s*([-+0-9.eE]+|-?nan|-?inf)(?:\s+(?:at|from)=.*)?\s*$")


@dataclass
class Job:
    bench: str                 # folder under benches/ holding <bench>.cir
    tag: str                   # run label, e.g. the corner name
    params: dict = field(default_factory=dict)
    corner: Corner | None = None

    @property
    def run_dir(self) -> Path:
        return BUILD_DIR / "bench" / self.bench / self.tag


@dataclass
class Result:
    job: Job
    stdout: str
    seconds: float

    def scalars(self) -> dict[str, float]:
        """Every `name = value` line ngspice printed (print / meas), last one wins."""
        out = {}
        for line in self.stdout.splitlines():
            m = ASSIGN.match(line)
            if m:
                out[m.group(1).lower()] = float(m.group(2))
        return out

    def blocks(self, key: str = "point") -> list[dict[str, float]]:
        """Split the printed values into blocks, each opened by an `echo <key> ...` line."""
        blocks: list[dict[str, float]] = []
        for line in self.stdout.splitlines():
            if line.startswith(key + " "):
                blocks.append({"_label": line[len(key) + 1:].strip()})
            elif blocks and (m := ASSIGN.match(line)):
                blocks[-1][m.group(1).lower()] = float(m.group(2))
        return blocks

    def table(self, name: str) -> np.ndarray:
        """A wrdata file written by the deck (wr_singlescale, wr_vecnames): a 2-D array, header dropped."""
        path = self.job.run_dir / name
        if not path.is_file():
            raise DialPeakError(f"{self.job.bench}/{self.job.tag}: ngspice wrote no {name} (see {self.job.run_dir})")
        return np.loadtxt(path, skiprows=1, ndmin=2)


def corner_params(corner: Corner) -> dict:
    return {"MODEL_LIB": str(pdk_file("model_lib")), "CORNER": corner.lib, "TEMP": f"{corner.temp:g}"}


def fill(template: str, params: dict) -> str:
    def sub(m):
        key = m.group(1)
        if key not in params:
            raise DialPeakError(f"deck template needs @{key}@ but no value was given")
        return str(params[key])
    return MARKER.sub(sub, template)


def copy_inputs(params: dict, run_dir: Path) -> dict:
    """Every file-valued parameter (a netlist, the package model) copied into the run folder, by its name."""
    out, taken = dict(params), {}
    for key, value in params.items():
        if isinstance(value, Path) and value.is_file():
            if taken.get(value.name, value) != value:
                raise DialPeakError(f"two deck inputs share the name {value.name}: {taken[value.name]} and {value}")
            taken[value.name] = value
            shutil.copyfile(value, run_dir / value.name)
            out[key] = value.name
    return out


def write_deck(job: Job) -> Path:
    template = (BENCH_DIR / job.bench / f"{job.bench}.cir").read_text()
    if job.run_dir.exists():
        shutil.rmtree(job.run_dir)
    job.run_dir.mkdir(parents=True)
    params = copy_inputs(job.params, job.run_dir)
    if job.corner is not None:
        params.update(corner_params(job.corner))
    spinit = pdk_file("spinit").read_text()
    # ngspice's own threading slows parallel runs badly (TOOLNOTES): one thread per process.
    (job.run_dir / ".spiceinit").write_text(spinit + "\nset num_threads=1\n")
    deck = job.run_dir / f"{job.bench}.cir"
    deck.write_text(fill(template, params))
    return deck


def run_one(job: Job) -> Result:
    deck = write_deck(job)
    t0 = time.monotonic()       # reported beside the progress line only; no verdict reads it
    res = runner.run("ngspice", ["-b", deck.name], job.run_dir, log=job.run_dir / "ngspice.log")
    if p := res.problem():
        raise DialPeakError(f"{job.bench}/{job.tag}: {p}")
    return Result(job, res.output, time.monotonic() - t0)


def run_all(jobs: list[Job], workers: int | None = None) -> list[Result]:
    """Run jobs in parallel, one ngspice process each, printing progress; results in job order. No jobs is an
    error: a bench over no corner, code or die has checked nothing."""
    if not jobs:
        raise DialPeakError("no simulation to run: a check over no corner, code or die is not a pass")
    workers = workers or max(1, min(len(jobs), usable_cores()))
    results: dict[int, Result] = {}
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(run_one, job): i for i, job in enumerate(jobs)}
        for n, fut in enumerate(as_completed(futures), 1):
            i = futures[fut]
            results[i] = fut.result()
            console.print(f"  [{n}/{len(jobs)}] {jobs[i].bench} {jobs[i].tag} ({results[i].seconds:.1f} s)")
    return [results[i] for i in range(len(jobs))]
