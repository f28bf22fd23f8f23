"""No simulation runs twice (ngspice.py): a run is known by the content of its filled deck and everything it
includes. Both sides: an identical request starts no simulator and gives the stored result; a changed netlist,
model file, model section or stimulus starts one. Counted at the runner, where every tool process starts."""
import json
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from dial_peak import config, ngspice
from dial_peak.config import DialPeakError
from dial_peak.benches import eye
from dial_peak.verify import runner

N_BITS = 24            # a short eye transient: the store's behaviour, not the lane's figures, is under test


@pytest.fixture
def starts(monkeypatch):
    """Every ngspice process the runner starts, by run folder."""
    seen = []
    real = runner.run

    def counting(tool, args, cwd, *a, **k):
        if tool == "ngspice":
            seen.append(Path(cwd))
        return real(tool, args, cwd, *a, **k)
    monkeypatch.setattr(runner, "run", counting)
    return seen


@pytest.fixture
def store(tmp_path, monkeypatch):
    """A build folder of the test's own, so no earlier run of the session is in its store."""
    monkeypatch.setattr(ngspice, "BUILD_DIR", tmp_path / "build")
    return tmp_path / "build" / "runs"


def short_eye(corner, lane=None, tag="store", extra=None, **kw):
    """A short eye run, without a settling run unless `how` gives one (one ngspice start a run)."""
    p = {"TMEAS": f"{8 / config.bit_rate():.6g}"}
    if lane is not None:
        p["LANE"] = lane
    p.update(extra or {})
    kw.setdefault("how", eye.method(presettle_bits=0))
    return eye.job(corner, 7, 15, n_bits=N_BITS, tag=tag, extra=p, **kw)


def test_a_run_and_its_settling_run_are_stored_and_reused_as_one(store, starts):
    """A run with a settling run starts ngspice twice (the settling run, then the run from its state), is stored
    whole (both decks, the state, both logs), starts nothing when asked again, and runs again, both parts, when only
    its settling run's deck changes."""
    tt = config.corners("tt")[0]
    how = eye.method(presettle_bits=111, presettle_max_step=24e-12)
    first = ngspice.run_all([short_eye(tt, how=how)])[0]
    assert len(starts) == 2 and not first.reused
    for name in (ngspice.SETTLE_DECK, ngspice.SETTLE_LOG, ngspice.STATE_RAW, ngspice.STATE_IC, "eye.cir", "eye.txt"):
        assert (first.dir / name).is_file(), name
    assert first.rusage()["timepoints"] > 0
    again = ngspice.run_all([short_eye(tt, how=how)])[0]
    assert len(starts) == 2 and again.reused and again.dir == first.dir
    ngspice.run_all([short_eye(tt, how=eye.method(presettle_bits=111, presettle_max_step=12e-12), tag="store-settle")])
    assert len(starts) == 4, "a changed settling run was served from the store"


def test_a_settling_run_whose_state_cannot_be_handed_over_fails_and_is_not_stored(store, starts):
    """The settling run ran, but its state holds no node of the nodes it is to hand over: the run is an error naming
    the settling run, its folder is kept where the designer looks, the eye run never starts, and nothing is stored."""
    tt = config.corners("tt")[0]
    job = short_eye(tt, how=eye.method(presettle_bits=111, presettle_max_step=24e-12), tag="store-bad-state")
    job.settle_nodes = "nolane."
    with pytest.raises(DialPeakError, match="settling run: .*no node of 'nolane.'"):
        ngspice.run_all([job])
    assert len(starts) == 1                                     # the settling run only
    assert (job.run_dir / ngspice.STATE_RAW).is_file() and not (job.run_dir / "eye.txt").is_file()
    assert not [d for d in store.iterdir() if (d / ngspice.DONE).is_file()]


def test_identical_request_starts_no_simulator_and_changes_run_again(store, starts, tmp_path):
    tt = config.corners("tt")[0]
    first = ngspice.run_all([short_eye(tt)])[0]
    assert len(starts) == 1 and not first.reused
    again = ngspice.run_all([short_eye(tt)])[0]
    assert len(starts) == 1, "an identical request started ngspice"
    assert again.reused and again.stdout == first.stdout and again.dir == first.dir
    assert (again.dir / "eye.txt").read_bytes() == (first.dir / "eye.txt").read_bytes()
    # the designer's copy is there, with the deck and the output
    assert (again.job.run_dir / "eye.cir").is_file() and (again.job.run_dir / "eye.txt").is_file()

    # a changed netlist (one device's width in the lane's netlist, same file name): runs again
    lane = Path(first.job.params["LANE"])
    text = lane.read_text()
    m = re.search(r"(?m)^(XM\S*\s.*?\bW=)([0-9.]+)", text)
    assert m, "no device with W= in the lane netlist"
    changed = tmp_path / "changed" / lane.name
    changed.parent.mkdir()
    changed.write_text(text[:m.start(2)] + f"{float(m.group(2)) * 1.01:g}" + text[m.end(2):])
    ngspice.run_all([short_eye(tt, lane=changed, tag="store-netlist")])
    assert len(starts) == 2, "a changed netlist was served from the store"

    # the same content under another tag is the same run
    ngspice.run_all([short_eye(tt, tag="store-other-name")])
    assert len(starts) == 2

    # a changed stimulus (the data rate of the PWL input): runs again
    ngspice.run_all([short_eye(tt, rate=4e9, tag="store-stimulus")])
    assert len(starts) == 3

    # another model section (ss for tt, same temperature): runs again
    ss = config.Corner("tt-as-ss", "ss", tt.temp)
    ngspice.run_all([short_eye(ss, tag="store-section")])
    assert len(starts) == 4

    # and the first content once more: still stored
    assert ngspice.run_all([short_eye(tt)])[0].reused and len(starts) == 4


def test_a_model_file_two_includes_down_keys_the_run(store, starts, tmp_path):
    """The deck's .lib calls a library that includes the kit's library and one file more; editing that file (one
    parameter's value) must run again, and the same edit undone must find the first run stored."""
    tt = config.corners("tt")[0]
    extra = tmp_path / "models" / "extra.spice"
    extra.parent.mkdir()
    extra.write_text(".param dp_store_probe=1\n")
    lib = tmp_path / "models" / "models.lib"
    lib.write_text(f".lib tt\n.include extra.spice\n.lib {config.pdk_file('model_lib')} tt\n.endl tt\n")

    def job():
        j = short_eye(tt, tag="store-models")
        j.params.update({"MODEL_LIB": str(lib), "CORNER": "tt", "TEMP": f"{tt.temp:g}"})
        j.corner = None
        return j

    ngspice.run_all([job()])
    ngspice.run_all([job()])
    assert len(starts) == 1
    extra.write_text(".param dp_store_probe=2\n")
    ngspice.run_all([job()])
    assert len(starts) == 2, "an edited model file two includes down was served from the store"
    extra.write_text(".param dp_store_probe=1\n")
    ngspice.run_all([job()])
    assert len(starts) == 2


def test_one_batch_runs_each_content_once(store, starts):
    tt = config.corners("tt")[0]
    res = ngspice.run_all([short_eye(tt, tag="store-a"), short_eye(tt, tag="store-b"), short_eye(tt, tag="store-a")])
    assert len(starts) == 1
    assert res[0].dir == res[1].dir == res[2].dir
    assert res[1].job.run_dir.name == "store-b" and (res[1].job.run_dir / "eye.txt").is_file()


def test_a_failed_run_is_not_stored(store, starts, tmp_path):
    """A run that ngspice fails (a missing include) is kept in its run folder for the designer and never stored:
    the same request runs again and fails again."""
    tt = config.corners("tt")[0]
    job = lambda: short_eye(tt, lane=tmp_path / "no_such_lane.spice", tag="store-fail")
    for n in (1, 2):
        with pytest.raises(config.DialPeakError, match="Could not find include file"):
            ngspice.run_all([job()])
        assert len(starts) == n
    assert [p for p in store.iterdir() if not p.name.startswith(".")] == []
    assert (job().run_dir / "ngspice.log").is_file()


def test_ctrl_c_stops_the_batch_and_its_simulators(tmp_path):
    """`dial-peak bench eye` on one core, SIGINT once its first eye transient runs (the offset trim before it has
    finished): the command ends with one line and no traceback, the running ngspice is killed, none of the 16
    queued eye runs starts, and no eye result of the batch is stored or left in build/bench/eye."""
    build = tmp_path / "build"
    ledger = tmp_path / "ledger.jsonl"
    env = dict(os.environ, DIAL_PEAK_BUILD=str(build), DIAL_PEAK_RUN_LEDGER=str(ledger))
    cpu = sorted(os.sched_getaffinity(0))[0]
    exe = Path(sys.executable).parent / "dial-peak"
    proc = subprocess.Popen(["taskset", "-c", str(cpu), str(exe), "bench", "eye", "--corners", "tt", "--imod", "8",
                             "--codes", "all"], env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            stdin=subprocess.DEVNULL, preexec_fn=_sigint_default)
    try:
        sims = []
        for _ in range(6000):          # polled by count, 0.1 s apart, until an eye transient runs
            sims = ngspice_children(proc.pid, "eye.cir")
            if sims or proc.poll() is not None:
                break
            subprocess.run(["sleep", "0.1"])
        assert len(sims) == 1, "the batch never started an eye simulation"
        proc.send_signal(signal.SIGINT)
        out, err = proc.communicate(timeout=600)    # a hang guard only: the 17 runs take far longer on one core
    finally:
        if proc.poll() is None:
            proc.kill()
    assert proc.returncode != 0, out[-2000:]
    assert "Traceback" not in err and "Aborted" in err, err[-2000:]
    for pid in sims:
        assert not Path(f"/proc/{pid}").exists() or "zombie" in Path(f"/proc/{pid}/status").read_text().lower()
    runs_done = [json.loads(ln) for ln in ledger.read_text().splitlines()]
    assert any(r["tool"] == "ngspice" and "offset.cir" in r["args"] for r in runs_done), runs_done
    eye_runs = [r for r in runs_done if r["tool"] == "ngspice" and "eye.cir" in r["args"]]
    assert len(eye_runs) <= 1, eye_runs          # the killed one, if its end was recorded; no queued run started
    runs = build / "runs"
    stored = [p for p in runs.iterdir() if not p.name.startswith(".")]
    assert all(not (p / "eye.cir").exists() for p in stored), stored     # the offset trim's run alone is stored
    assert not any((runs / ".stage").iterdir())
    assert not (build / "bench" / "eye").exists() or not any((build / "bench" / "eye").iterdir())


def _sigint_default():
    """Ctrl-C as a terminal delivers it. A job a non-interactive shell starts in the background (`make test &`)
    inherits SIGINT ignored, and Python then installs no KeyboardInterrupt handler: the command would run on after
    the test's SIGINT (seen 2026-12-18, the whole 17-run batch ran on one core)."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def ngspice_children(pid: int, deck: str) -> list[int]:
    """ngspice processes started by pid on the named deck."""
    out = []
    for status in Path("/proc").glob("[0-9]*/status"):
        try:
            text = status.read_text()
            cmd = (status.parent / "cmdline").read_bytes().decode(errors="replace")
        except OSError:
            continue
        if re.search(r"^Name:\s*ngspice", text, re.M) and re.search(rf"^PPid:\s*{pid}$", text, re.M) and deck in cmd:
            out.append(int(status.parent.name))
    return out


def test_a_later_command_on_the_same_build_folder_reuses_the_run(tmp_path):
    """Two `dial-peak bench offset --corners tt` on one build folder: the second starts no ngspice and prints the
    same table; on another build folder it runs again."""
    exe = Path(sys.executable).parent / "dial-peak"

    def bench(build):
        ledger = tmp_path / f"ledger-{build.name}-{len(list(tmp_path.glob('ledger-*')))}.jsonl"
        env = dict(os.environ, DIAL_PEAK_BUILD=str(build), DIAL_PEAK_RUN_LEDGER=str(ledger))
        r = subprocess.run([str(exe), "bench", "offset", "--corners", "tt"], env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        assert r.returncode == 0, r.stderr[-2000:]
        runs = [json.loads(ln) for ln in ledger.read_text().splitlines()]
        sims = [x for x in runs if x["tool"] == "ngspice" and "offset.cir" in x["args"]]
        return r.stdout, sum(not x["reused"] for x in sims), sum(x["reused"] for x in sims)

    out1, ran1, reused1 = bench(tmp_path / "a")
    out2, ran2, reused2 = bench(tmp_path / "a")
    out3, ran3, _ = bench(tmp_path / "b")
    assert (ran1, reused1) == (1, 0) and (ran2, reused2) == (0, 1) and ran3 == 1
    table = lambda out: out[out.index("offset trim code"):]
    assert table(out1) == table(out2) == table(out3)


def test_the_workers_take_the_heaviest_queued_run_first_and_skip_a_cancelled_one():
    """ngspice.Workers with one worker held busy: runs queued light, heavy, middle, heavy again start heavy, heavy
    (in the order asked), middle, light; a cancelled run never starts. Both orders of asking, so neither the order
    of the queue nor a reversed sort passes."""
    import threading
    for weights in ((1, 100, 10, 100), (100, 10, 100, 1)):
        workers = ngspice.Workers(1)
        hold, ran = threading.Event(), []
        first = workers.submit(hold.wait, weight=0)
        for _ in range(2000):                       # the worker takes it up (a count, not a time, bounds the wait)
            if first.running():
                break
            hold.wait(0.005)
        assert first.running()
        futs = [workers.submit(ran.append, (i, w), weight=w) for i, w in enumerate(weights)]
        dropped = workers.submit(ran.append, "cancelled", weight=1000)
        assert dropped.cancel()
        hold.set()
        for f in [first] + futs:
            f.result(timeout=60)
        heavy = [i for i, w in enumerate(weights) if w == 100]
        assert ran == [(i, 100) for i in heavy] + [(weights.index(10), 10), (weights.index(1), 1)], ran


def test_a_runs_weight_is_the_size_of_its_staged_folder(tmp_path):
    (tmp_path / "a.cir").write_text("x" * 10)
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "lane.spice").write_text("y" * 1000)
    assert ngspice.weight(tmp_path) == 1010
