import os
from pathlib import Path

# The tests' own build folder, set before dial_peak is imported: `make test` and `make demo` can run side by side.
os.environ.setdefault("DIAL_PEAK_BUILD", str(Path(__file__).resolve().parents[1] / "build" / "tests"))

import pytest  # noqa: E402

from dial_peak import config  # noqa: E402


@pytest.fixture(scope="session")
def signoff():
    return config.corners()


def readme_build_command() -> list[str]:
    """The build command as the README's command list gives it (`dial-peak build ... --out <relative folder>`)."""
    import re
    text = (Path(__file__).resolve().parents[1] / "README.md").read_text()
    m = re.search(r"^\s*(dial-peak build [^#\n]*)", text, re.M)
    assert m, "README.md gives no 'dial-peak build' command"
    return m.group(1).split()


def _build_call() -> tuple[list[str], Path, dict]:
    """The README's build command as a new user runs it (relative --out, from the tests' build folder)."""
    import sys
    cmd = readme_build_command()
    out = config.BUILD_DIR / cmd[cmd.index("--out") + 1]
    assert not Path(cmd[cmd.index("--out") + 1]).is_absolute(), cmd
    exe = Path(sys.executable).parent / "dial-peak"
    return [str(exe), *cmd[1:]], out, dict(os.environ)


def _run_build(call):
    import subprocess
    argv, _, env = call
    config.BUILD_DIR.mkdir(parents=True, exist_ok=True)
    return subprocess.run(argv, cwd=config.BUILD_DIR, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)


# The head start: the build and then the extracted lane's eye transients (the suite's longest runs) begin as soon as
# the tests are collected, in processes of their own (no test's monkeypatching of this process reaches them), and the
# rest of the suite goes on beside them; the fixtures below read the build back and, the eye runs stored, find them in
# the run store (build/tests/runs). A thread here only starts and waits on those processes.
_HEAD: dict = {}
HERE = Path(__file__).resolve().parent


def pytest_collection_finish(session):
    if session.config.option.collectonly or _HEAD:
        return
    names = {n for item in session.items for n in getattr(item, "fixturenames", ())}
    if "lane_first_wave" not in names:
        return
    import subprocess
    import sys
    import threading
    from concurrent.futures import Future
    call = _build_call()
    _HEAD.update(build=Future(), eyes=Future(), call=call)
    log = config.BUILD_DIR / "head-start-eyes.log"

    def head():
        try:
            _HEAD["build"].set_result(_run_build(call))
            with open(log, "w") as f:
                proc = subprocess.Popen([sys.executable, str(HERE / "head_start.py"), str(call[1])], cwd=HERE,
                                        env=call[2], stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                        start_new_session=True)
                _HEAD["proc"] = proc
                _HEAD["eyes"].set_result((proc.wait(), log))
        except BaseException as e:          # noqa: BLE001 - handed to the fixture that reads it
            for k in ("build", "eyes"):
                if not _HEAD[k].done():
                    _HEAD[k].set_exception(e)
    threading.Thread(target=head, name="head-start", daemon=True).start()


def pytest_sessionfinish(session, exitstatus):
    proc = _HEAD.get("proc")
    if proc is not None and proc.poll() is None:            # an interrupted session: stop the head start's runs
        import signal
        os.killpg(proc.pid, signal.SIGTERM)
        proc.wait()


@pytest.fixture(scope="session")
def built():
    """The lane built by the README's own command, as written (relative --out), run from the tests' build folder
    as a new user runs it from theirs (by the head start when the session made one); the finished build read back
    from its build.yaml."""
    from dial_peak import build
    call = _HEAD.get("call") or _build_call()
    r = _HEAD["build"].result() if "build" in _HEAD else _run_build(call)
    out = call[1]
    assert "Traceback" not in r.stderr, r.stderr[-3000:]
    res = build.load(out)
    from dial_peak import open_list
    # exit 0 unless a failing check is missing from the open list (the area row is on it until issue 16)
    assert r.returncode == (1 if open_list.sort(res.checks).new_fails else 0), (r.stdout[-3000:], r.stderr[-3000:])
    return res


def _extracted_eye(signoff, built):
    """The extracted lane's eye at each corner's pick (tests/test_eye_pex.py), the schematic lane's beside it: the
    head start's runs read back from the run store once its process has ended (whatever its outcome: a run it did
    not store runs here, and its error is raised here)."""
    from plans import PEX_PICKS
    from dial_peak import trim
    from dial_peak.benches import eye_pex
    if "eyes" in _HEAD:
        _HEAD["eyes"].result()
    return eye_pex.run(signoff, range(16), trim.imod_codes("both"), build_dir=built.out, picks=PEX_PICKS)


@pytest.fixture(scope="session")
def lane_first_wave(signoff, built):
    """The lane benches that wait on nothing (tests/test_lane.py: the trim's walks at both set Imods, the modulation
    and peaking DACs, the start-up) and the extracted lane's eye at each corner's pick (tests/test_eye_pex.py), asked
    for at once (ngspice.batch): the three extracted transients, each some 20 times a schematic one, keep the cores
    busy while the trim's walks wait on each other (begun by the head start, beside the suite, when the session made
    one). Whichever module asks first runs it; the other reads it."""
    from plans import STARTS
    from dial_peak import ngspice, trim
    from dial_peak.benches import modulation, peak_dac, startup
    return ngspice.batch({
        "pex_eye": lambda: _extracted_eye(signoff, built),
        "trimmed": lambda: trim.hold(signoff, range(16), trim.imod_codes("both"), starts=STARTS),
        "modulation": lambda: modulation.run(signoff),
        "peak_dac": lambda: peak_dac.run(signoff),
        "startup": lambda: startup.run(signoff),
    })


@pytest.fixture(scope="session")
def lane():
    """The lane's structure (compile/structure.py), as the build reads it."""
    from dial_peak.compile import structure
    return structure.lane()


# --- nothing is skipped; an xfail names a row of the open list (spec/open.yaml) --------------------------------

def open_ids_in(reason: str) -> list[str]:
    """The ids an xfail reason names: 'open: id1, id2 ...' (the reason's first line)."""
    head = reason.split("\n")[0].strip()
    if "open: " not in head:
        return []
    return [x.strip() for x in head.split("open: ", 1)[1].split(",") if x.strip()]


def pytest_collection_modifyitems(config, items):
    from dial_peak import open_list
    known = {e.id for e in open_list.entries()}
    for item in items:
        for mark in item.iter_markers():
            if mark.name in ("skip", "skipif"):
                raise pytest.UsageError(f"{item.nodeid}: nothing may be skipped (put the figure on spec/open.yaml)")
            if mark.name == "xfail":
                ids = open_ids_in(mark.kwargs.get("reason", ""))
                if not mark.kwargs.get("strict") or not ids or not set(ids) <= known:
                    raise pytest.UsageError(f"{item.nodeid}: an xfail must be strict and its reason name open rows "
                                            f"('open: <id>', ids of spec/open.yaml)")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if not rep.skipped:
        return
    from dial_peak import open_list
    known = {e.id for e in open_list.entries()}
    reason = getattr(rep, "wasxfail", None)
    if reason is None:
        rep.outcome, rep.longrepr = "failed", f"{item.nodeid}: skipped; nothing may be skipped"
    elif not (ids := open_ids_in(reason)) or not set(ids) <= known:
        del rep.wasxfail        # a failure, counted as one (pytest skips reports that carry wasxfail)
        rep.outcome, rep.longrepr = "failed", f"{item.nodeid}: xfail '{reason}' names no row of spec/open.yaml"


# --- the CI profile (`make bench-ci`): wall time per test and fixture, tool runs per test; a benchmark, no verdict --

def pytest_addoption(parser):
    parser.addoption("--ci-profile", default=None, metavar="PATH",
                     help="write the run counts and wall times per module, test and fixture to PATH (markdown)")


def pytest_configure(config):
    path = config.getoption("--ci-profile", None)
    if path:
        import ci_profile
        config.pluginmanager.register(ci_profile.Profile(Path(path)), "ci_profile")
