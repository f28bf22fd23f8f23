"""Fill ngspice deck templates, run them on every allowed core, read the results back; no simulation runs twice.

A template is a plain ngspice deck with @NAME@ markers; the filled deck is written beside a .spiceinit and a copy
of every file it includes (netlists, the package model), so each run folder is self-contained: a later netlisting
or another run cannot change what a finished run read.

A run is known by its content: the filled deck, its .spiceinit, every file it includes, followed down through the
kit's model library (.include and .lib, as ngspice reads them), and the ngspice executable itself. A finished,
judged run is stored once under build/runs/<key>/ (its folder whole: deck, inputs, outputs, log); a later request
for the same content, in the same command or a later one on the same build folder, reuses it and starts no
simulator; any change of content runs again. Only a run that ended well is stored. The designer's view stays
build/bench/<bench>/<tag>/, a copy of the stored folder, so `ngspice <bench>.cir` there reruns it by hand.

All runs of the process share one pool of workers, one per core the process may use (its affinity mask), and one
thread per ngspice; independent benches can ask for their runs at the same time (`batch`) so no core idles while
another finishes. Ctrl-C stops it all at once: nothing queued starts, the running simulators are killed, and the
interrupted runs leave no folder behind.
"""
from __future__ import annotations

import fcntl
import hashlib
import itertools
import os
import queue
import re
import shutil
import threading
import time
import uuid
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from rich.console import Console

from .config import BUILD_DIR, BENCH_DIR, Corner, DialPeakError, pdk_file, process, usable_cores, write_whole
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
    # A settling run that goes first, in the same folder, from the same template (its parameters), and hands its
    # final state over: the node voltages whose names start with settle_nodes become the .ic lines this run's deck
    # includes (STATE_IC), so this run starts where the settling run ended (handover()).
    # settle_card: '.ic' for a transient that continues the settling run; '.nodeset' for an operating point that
    # starts its Newton iterations from the settling run's (another netlist of the same circuit: its solution is a
    # first guess there, never a constraint).
    settle: dict | None = None
    settle_nodes: str = ""
    settle_card: str = ".ic"

    @property
    def run_dir(self) -> Path:
        return BUILD_DIR / "bench" / self.bench / self.tag


@dataclass
class Result:
    job: Job
    stdout: str
    seconds: float             # the simulation's wall time (0 when reused); progress only, no verdict reads it
    dir: Path | None = None    # the stored run folder the outputs are read from (never rewritten once stored)
    reused: bool = False

    @property
    def out_dir(self) -> Path:
        return self.dir or self.job.run_dir

    @property
    def ran_seconds(self) -> float | None:
        """The wall time of the simulation when it ran, reused or not (None for a run stored before it was kept):
        a cost, never a verdict."""
        p = self.out_dir / WALL
        return float(p.read_text()) if p.is_file() else None

    def scalars(self) -> dict[str, float]:
        """Every `name = value` line ngspice printed (print / meas), last one wins."""
        out = {}
        for line in self.stdout.splitlines():
            m = ASSIGN.match(line)
            if m:
                out[m.group(1).lower()] = float(m.group(2))
        return out

    def rusage(self) -> dict[str, float]:
        """ngspice's own accounting of the run (`rusage all` in the deck; RUSAGE names what is read), with its
        settling run's added when it had one (times, time points and iterations summed; size and equations the
        larger): a missing or unparsed line is an error, never a zero."""
        logs = [self.stdout]
        if self.job.settle is not None:
            log = self.out_dir / SETTLE_LOG
            if not log.is_file():
                raise DialPeakError(f"{self.job.bench}/{self.job.tag}: its settling run left no {SETTLE_LOG}")
            logs.insert(0, log.read_text())
        out = {}
        for text in logs:
            for key, label in RUSAGE.items():
                m = re.search(rf"^{re.escape(label)} =\s*([-+0-9.eE]+)", text, re.M)
                if not m:
                    raise DialPeakError(f"{self.job.bench}/{self.job.tag}: ngspice printed no '{label}' (rusage all)")
                v = float(m.group(1))
                out[key] = max(out.get(key, v), v) if key in RUSAGE_LARGEST else out.get(key, 0.0) + v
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
        path = self.out_dir / name
        if not path.is_file():
            raise DialPeakError(f"{self.job.bench}/{self.job.tag}: ngspice wrote no {name} (see {self.job.run_dir})")
        return np.loadtxt(path, skiprows=1, ndmin=2)


# What `rusage all` prints, read by Result.rusage (seconds unless named; the program's size in MB).
RUSAGE = {"elapsed_s": "Total elapsed time (seconds)", "peak_mb": "Maximum ngspice program size",
          "loading_s": "Netlist loading time", "expansion_s": "Subckt and Param expansion time",
          "parsing_s": "Netlist parsing time", "equations": "Circuit Equations",
          "iterations": "Transient iterations", "timepoints": "Transient timepoints",
          "rejected": "Rejected timepoints", "analysis_s": "Transient analysis time",
          "load_s": "Transient load time", "factor_s": "Transient factor time", "solve_s": "Transient solve time",
          "trunc_s": "Transient trunc time"}


RUSAGE_LARGEST = ("peak_mb", "equations")     # of a run and its settling run together: the larger, not the sum


# --- the settling run's handover ------------------------------------------------------------------------------------

SETTLE_DECK = "settle.cir"      # the settling run's deck, beside the run's own
SETTLE_LOG = "settle.log"
STATE_RAW = "state.raw"         # its final time points, every node (ngspice ASCII raw), written by its deck
STATE_IC = "state.ic"           # the .ic lines the run's deck includes


def read_ascii_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """An ngspice ASCII raw file of one real plot: (vector names, points x vectors)."""
    if not path.is_file():
        raise DialPeakError(f"{path}: missing (the settling run wrote no state)")
    lines = path.read_text(errors="replace").splitlines()
    try:
        nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
        names = [lines[iv + 1 + k].split()[1] for k in range(nv)]
        nums = " ".join(lines[ival + 1:]).split()
        if len(nums) != npts * (nv + 1) or nv < 1 or npts < 1:
            raise ValueError
        vals = np.array([float(x) for x in nums], dtype=float).reshape(npts, nv + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError):
        raise DialPeakError(f"{path}: not a whole ngspice ASCII raw file of real values") from None
    return names, vals


def decks(folder: Path, deck: str) -> list[tuple[str, str]]:
    """The decks of a filled run folder in the order they run, each with its log: the settling run's first when
    there is one, then the run's own."""
    return ([(SETTLE_DECK, SETTLE_LOG)] if (folder / SETTLE_DECK).is_file() else []) + [(deck, "ngspice.log")]


HANDOVER_CARDS = (".ic", ".nodeset")


def handover(folder: Path, prefix: str, card: str = ".ic") -> int:
    """The settling run's last point (a transient's last time point, or an operating point) turned into the `card`
    lines (.ic or .nodeset) of the run that follows: one per node whose name starts with `prefix` (the lane's nodes;
    devices' own inner nodes, with '#', are left to the operating point, as are the bench's). Returns the number of
    lines; none is an error."""
    if card not in HANDOVER_CARDS:
        raise DialPeakError(f"handover: card '{card}' is not one of {', '.join(HANDOVER_CARDS)}")
    names, vals = read_ascii_raw(folder / STATE_RAW)
    last = vals[-1]
    lines = [f"{card} v({n[2:-1]})={last[k]:.12g}" for k, n in enumerate(names)
             if n.lower().startswith(f"v({prefix.lower()}") and n.endswith(")") and "#" not in n]
    if not lines:
        raise DialPeakError(f"{folder / STATE_RAW}: no node of '{prefix}' in the settling run's state")
    if not np.all(np.isfinite(last)):
        raise DialPeakError(f"{folder / STATE_RAW}: the settling run's state is not finite")
    write_whole(folder / STATE_IC, "* the settling run's final state (ngspice.handover)\n" + "\n".join(lines) + "\n")
    return len(lines)


LIB_READS = ("section", "whole")


def corner_params(corner: Corner, read: str | None = None) -> dict:
    """The deck's `.lib @MODEL_LIB@ @CORNER@` and temperature. read (default spec/process.yaml model_lib_read):
    'whole', the kit's library file itself; 'section', a file of the corner's section alone (model_library)."""
    read = read or process()["model_lib_read"]
    if read not in LIB_READS:
        raise DialPeakError(f"model_lib_read '{read}': one of {', '.join(LIB_READS)}")
    lib = pdk_file("model_lib") if read == "whole" else model_library(corner.lib)
    return {"MODEL_LIB": str(lib), "CORNER": corner.lib, "TEMP": f"{corner.temp:g}"}


SECTION_INCLUDE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?', re.I | re.M)


def model_library(section: str) -> Path:
    """The kit's model library cut to one section: `.lib <section>` ... `.endl <section>` of spec/process.yaml
    model_lib, its includes made absolute (they name the kit's own files, which go on including theirs), written once
    into the build folder. ngspice reads the files of every section of a library it is given (10-13 s a run for
    sky130.lib.spice), the one section's in 0.3-0.5 s; the models a deck gets are the same text
    (docs/eye-method.md, 'The model library')."""
    kit = pdk_file("model_lib")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl\s+{re.escape(section)}\s*$", kit.read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise DialPeakError(f"{kit} has no section '{section}'")
    body = m.group(1)
    if re.search(r"^\s*\.lib\s", body, re.M | re.I):
        raise DialPeakError(f"{kit} section '{section}' calls another library section: not cut")
    body = SECTION_INCLUDE.sub(lambda x: x.group(1) + str(Path(x.group(2)) if Path(x.group(2)).is_absolute()
                                                         else kit.parent / x.group(2)), body)
    text = (f"* Section '{section}' of {kit}, cut out by dial-peak (ngspice.model_library): its includes made "
            f"absolute.\n.lib {section}\n{body}.endl {section}\n")
    out = BUILD_DIR / "models" / f"{kit.stem}.{section}.spice"
    with _path_lock(out):
        if not out.is_file() or out.read_text() != text:
            out.parent.mkdir(parents=True, exist_ok=True)
            write_whole(out, text)
    return out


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


DONE = ".stored"        # written last into a stored run folder: its content key
WALL = "wall_seconds"   # the simulation's wall time when it ran (one thread; the machine's load moves it)


def store_dir() -> Path:
    return BUILD_DIR / "runs"


def fill_deck(job: Job, folder: Path) -> Path:
    """The filled deck, its .spiceinit and a copy of every file-valued input, written into an empty folder."""
    template = (BENCH_DIR / job.bench / f"{job.bench}.cir").read_text()
    folder.mkdir(parents=True)
    params = copy_inputs(job.params, folder)
    if job.corner is not None:
        params.update(corner_params(job.corner, job.params.get("_LIB_READ")))
    spinit = pdk_file("spinit").read_text()
    # ngspice's own threading slows runs side by side badly: one thread per process.
    (folder / ".spiceinit").write_text(spinit + "\nset num_threads=1\n")
    deck = folder / f"{job.bench}.cir"
    deck.write_text(fill(template, params))
    if job.settle is not None:
        if not job.settle_nodes:
            raise DialPeakError(f"{job.bench}/{job.tag}: a settling run needs the nodes it hands over")
        sp = copy_inputs(job.settle, folder)
        if job.corner is not None:
            sp.update(corner_params(job.corner, job.settle.get("_LIB_READ")))
        (folder / SETTLE_DECK).write_text(fill(template, sp))
    return deck


def write_deck(job: Job) -> Path:
    """The filled deck in the job's own run folder (emptied first), for a designer to read or rerun by hand."""
    if job.run_dir.exists():
        shutil.rmtree(job.run_dir)
    return fill_deck(job, job.run_dir)


# --- the content key ----------------------------------------------------------------------------------------------

INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', re.I | re.M)
LIB_CALL = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+\S+', re.I | re.M)      # .lib <file> <section>; not a section header
_digests: dict[tuple, tuple[str, list[str]]] = {}
_digest_lock = threading.Lock()


def _file_entry(path: Path) -> tuple[str, list[str]]:
    """(sha256 of the file, the files it includes as written), memoised by path, size and modification time."""
    st = path.stat()
    memo = (str(path), st.st_size, st.st_mtime_ns)
    with _digest_lock:
        if memo in _digests:
            return _digests[memo]
    data = path.read_bytes()
    text = data.decode("utf-8", "replace")
    entry = (hashlib.sha256(data).hexdigest(), INCLUDE.findall(text) + LIB_CALL.findall(text))
    with _digest_lock:
        _digests[memo] = entry
    return entry


def _walk(path: Path, h, seen: set) -> None:
    """Hash a file and, depth first, every file it includes (relative names resolved from its own folder, as
    ngspice resolves them); a missing file is hashed as missing, so it keys apart from any present one."""
    path = path.resolve()
    h.update(f"\0file {path.name}\0".encode())
    if path in seen:
        h.update(b"seen")
        return
    seen.add(path)
    if not path.is_file():
        h.update(b"missing")
        return
    digest, includes = _file_entry(path)
    h.update(digest.encode())
    for name in includes:
        inc = Path(os.path.expanduser(name))
        _walk(inc if inc.is_absolute() else path.parent / inc, h, seen)


def simulator_identity() -> str:
    exe = Path(runner.require("ngspice")).resolve()
    st = exe.stat()
    return f"{exe} {st.st_size} {st.st_mtime_ns}"


def content_key(deck: Path) -> str:
    """The run's content: ngspice itself, the .spiceinit beside the deck, the deck and all it includes, and the
    settling run's deck beside it when there is one (with all it includes)."""
    h = hashlib.sha256(simulator_identity().encode())
    spiceinit = deck.parent / ".spiceinit"
    h.update(spiceinit.read_bytes() if spiceinit.is_file() else b"no .spiceinit")
    _walk(deck, h, set())
    settle = deck.parent / SETTLE_DECK
    if settle.is_file():
        h.update(b"\0settling run")
        _walk(settle, h, set())
    return h.hexdigest()


# --- running, storing, reusing --------------------------------------------------------------------------------------

_path_locks: dict[Path, threading.Lock] = {}
_path_locks_lock = threading.Lock()


def _path_lock(path: Path) -> threading.Lock:
    with _path_locks_lock:
        return _path_locks.setdefault(path, threading.Lock())


class _KeyLock:
    """One run of a given content at a time, across threads and processes sharing the build folder."""
    def __init__(self, key: str):
        self.path = store_dir() / ".locks" / f"{key}.lock"

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.f = open(self.path, "w")
        fcntl.flock(self.f, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.f, fcntl.LOCK_UN)
        self.f.close()


def stage(job: Job) -> tuple[str, Path]:
    """The job's deck filled in a private folder of the store; its content key."""
    folder = store_dir() / ".stage" / uuid.uuid4().hex
    deck = fill_deck(job, folder)
    return content_key(deck), folder


def _execute(job: Job, key: str, folder: Path) -> tuple[Path, float, bool]:
    """Run the staged deck unless its content is stored already; store it if it ended well."""
    stored = store_dir() / key
    with _KeyLock(key):
        if (stored / DONE).is_file():
            shutil.rmtree(folder, ignore_errors=True)
            runner.record("ngspice", stored, 0.0, reused=True, args=["-b", f"{job.bench}.cir"])
            return stored, 0.0, True
        t0 = time.monotonic()       # reported beside the progress line only; no verdict reads it
        for deck, log in decks(folder, f"{job.bench}.cir"):
            try:
                res = runner.run("ngspice", ["-b", deck], folder, log=folder / log)
            except BaseException:
                shutil.rmtree(folder, ignore_errors=True)
                raise
            if runner.STOP.is_set():            # killed by Ctrl-C: its output is partial
                shutil.rmtree(folder, ignore_errors=True)
                raise Interrupted(f"{job.bench}/{job.tag}: interrupted")
            p = res.problem()
            if not p and deck == SETTLE_DECK:
                try:
                    handover(folder, job.settle_nodes, job.settle_card)
                except DialPeakError as e:
                    p = f"settling run: {e}"
            if p:
                with _path_lock(job.run_dir):   # the failed run kept where the designer looks
                    if job.run_dir.exists():
                        shutil.rmtree(job.run_dir)
                    job.run_dir.parent.mkdir(parents=True, exist_ok=True)
                    shutil.move(str(folder), job.run_dir)
                raise DialPeakError(f"{job.bench}/{job.tag}: {p.replace(str(folder), str(job.run_dir))}")
        seconds = time.monotonic() - t0
        (folder / WALL).write_text(f"{seconds:.1f}\n")     # the run's cost, read back by reports of cost only
        (folder / DONE).write_text(key + "\n")
        if stored.exists():                     # an earlier folder that never got its DONE
            shutil.rmtree(stored)
        os.rename(folder, stored)
        return stored, seconds, False


def _publish(job: Job, stored: Path) -> None:
    """The designer's copy of the stored run in build/bench/<bench>/<tag>/."""
    with _path_lock(job.run_dir):
        if job.run_dir.exists():
            shutil.rmtree(job.run_dir)
        shutil.copytree(stored, job.run_dir, ignore=shutil.ignore_patterns(DONE))


class Interrupted(DialPeakError):
    """Ctrl-C: the batch was stopped; no result of it stands."""


class Workers:
    """The process's thread pool with the queued runs taken largest first: a run's weight is the size of its staged
    folder (deck and netlists), so an extracted lane's runs, each tens of times a schematic one, start as soon as a
    worker is free instead of behind every short run asked for before them, and the short runs fill the other workers
    meanwhile. Equal weights run in the order asked. Each submit queues the run and one turn on the pool; a turn runs
    whichever queued run is heaviest then. A cancelled run never starts (a turn that finds it cancelled ends)."""

    def __init__(self, n: int):
        self._pool = ThreadPoolExecutor(n, thread_name_prefix="ngspice")
        self._queue: queue.PriorityQueue = queue.PriorityQueue()
        self._order = itertools.count()

    def submit(self, fn, *args, weight: float = 0.0) -> Future:
        fut: Future = Future()
        self._queue.put((-weight, next(self._order), fut, fn, args))
        self._pool.submit(self._turn)
        return fut

    def _turn(self) -> None:
        _, _, fut, fn, args = self._queue.get_nowait()
        if not fut.set_running_or_notify_cancel():
            return
        try:
            fut.set_result(fn(*args))
        except BaseException as e:              # handed to whoever waits on the run
            fut.set_exception(e)


_pool: Workers | None = None
_pool_lock = threading.Lock()


def pool() -> Workers:
    """The process's workers, one per core it may use; every run of every batch goes through them."""
    global _pool
    with _pool_lock:
        if _pool is None:
            _pool = Workers(max(1, usable_cores()))
        return _pool


def weight(folder: Path) -> int:
    """A staged run's expected cost: the bytes of its folder (the deck and every netlist it includes)."""
    return sum(f.stat().st_size for f in folder.rglob("*") if f.is_file())


def stop(futures=()) -> None:
    """Stop everything: no queued run starts, every running tool is killed."""
    runner.stop_all()
    for f in futures:
        f.cancel()


def run_one(job: Job) -> Result:
    return run_all([job])[0]


def run_all(jobs: list[Job]) -> list[Result]:
    """Run jobs on the shared workers, one ngspice process each, printing progress; results in job order.
    Identical content runs once; stored content is reused. No jobs is an error: a bench over no corner, code or
    die has checked nothing."""
    if not jobs:
        raise DialPeakError("no simulation to run: a check over no corner, code or die is not a pass")
    dirs = {}
    for j in jobs:
        if j.run_dir in dirs and dirs[j.run_dir].params != j.params:
            raise DialPeakError(f"two runs of one batch share the folder {j.run_dir} with different decks")
        dirs[j.run_dir] = j
    staged = [stage(j) for j in jobs]
    first: dict[str, int] = {}
    for i, (key, folder) in enumerate(staged):
        if key in first:
            shutil.rmtree(folder, ignore_errors=True)
        else:
            first[key] = i
    futures = {pool().submit(_execute, jobs[i], key, staged[i][1], weight=weight(staged[i][1])): key
               for key, i in first.items()}
    done: dict[str, tuple[Path, float, bool]] = {}
    pending = set(futures)
    try:
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)   # progress as each ends; an error
            # raised by fut.result() below stops the batch as before
            for fut in finished:
                key = futures[fut]
                done[key] = fut.result()
                j = jobs[first[key]]
                how = "reused" if done[key][2] else f"{done[key][1]:.1f} s"
                console.print(f"  [{len(done)}/{len(futures)}] {j.bench} {j.tag} ({how})")
    except KeyboardInterrupt:
        stop(futures)
        for j, (_, folder) in zip(jobs, staged):   # no folder of the stopped batch stays to be read as its result
            shutil.rmtree(j.run_dir, ignore_errors=True)
            shutil.rmtree(folder, ignore_errors=True)
        raise
    except BaseException:
        for f in pending:
            if f.cancel():
                shutil.rmtree(staged[first[futures[f]]][1], ignore_errors=True)
        if runner.STOP.is_set():                # stopped from another thread (a batch): as above
            for j in jobs:
                shutil.rmtree(j.run_dir, ignore_errors=True)
        raise
    results = []
    for j, (key, _) in zip(jobs, staged):
        stored, seconds, reused = done[key]
        _publish(j, stored)
        results.append(Result(j, (stored / "ngspice.log").read_text(), seconds, stored, reused))
    return results


class Batch(dict):
    """The finished calls of a batch by name; reading one gives its result, or raises the error it ended in (so a
    failing bench fails where it is read, not the whole batch)."""
    def __getitem__(self, name):
        return dict.__getitem__(self, name).result()


def batch(calls: dict) -> Batch:
    """Independent bench calls asked for at once, each in a thread of its own: their simulations share the workers,
    so every core stays busy until the whole batch is done. Ctrl-C stops them all."""
    if not calls:
        raise DialPeakError("an empty batch: nothing to run")
    with ThreadPoolExecutor(len(calls), thread_name_prefix="bench") as callers:
        futs = {name: callers.submit(fn) for name, fn in calls.items()}
        try:
            wait(futs.values())
        except KeyboardInterrupt:
            stop(futs.values())
            raise
    return Batch(futs)
