"""The spine's own commands (issue 25, item 4 and 6): a check over nothing is a failure, a failed build keeps its
logs where its error line points, and .ci/run refuses a machine without a tool or the kit, one line each.

The README's build command, as written, is run by the session fixture `built` (conftest.py) that every build
test reads."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dial_peak import build, cells, config, ngspice
from dial_peak.config import ROOT, DialPeakError

DIAL_PEAK = Path(sys.executable).parent / "dial-peak"


def _cli(*args, env=None):
    return subprocess.run([str(DIAL_PEAK), *args], capture_output=True, text=True, env=env or dict(os.environ),
                          stdin=subprocess.DEVNULL, cwd=ROOT)


def _one_line_error(r, says):
    assert r.returncode != 0, (r.stdout, r.stderr)
    assert "Traceback" not in r.stderr and says in r.stderr, r.stderr
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_readme_build_command_ran_as_written(built):
    """The fixture ran the README's command with its relative --out from the tests' build folder: the out folder
    is where that relative path points, finished, with no temporary or failed folder beside it."""
    from conftest import readme_build_command
    cmd = readme_build_command()
    rel = cmd[cmd.index("--out") + 1]
    assert built.out == config.BUILD_DIR / rel and (built.out / build.MARKER).is_file()
    assert not list(built.out.parent.glob(f".{built.out.name}.building-*"))
    assert not (built.out.parent / f".{built.out.name}.failed").exists()


@pytest.mark.parametrize("args, says", [
    (["cells", "--check", "--only", ""], "names no cell"),
    (["cells", "--check", "--only", " , "], "names no cell"),
    (["signoff", "--corners", ""], "no corners given"),
    (["bench", "modulation", "--corners", ","], "no corners given"),
    (["bench", "eye", "--corners", "tt", "--codes", ""], "codes must lie"),
    (["trim", "--codes", ","], "codes must lie"),
])
def test_a_check_over_nothing_fails(args, says):
    _one_line_error(_cli(*args), says)


def test_empty_sets_refused_in_the_functions():
    with pytest.raises(DialPeakError, match="no cells"):
        cells.check_all([])
    with pytest.raises(DialPeakError, match="no simulation"):
        ngspice.run_all([])
    with pytest.raises(DialPeakError, match="no corners"):
        config.corners([])
    from dial_peak.benches import mc
    with pytest.raises(DialPeakError, match="nothing"):
        mc.run(config.corners("tt"), 0, range(16))


def test_failed_build_keeps_its_logs_where_the_error_points(built, tmp_path, monkeypatch):
    """A drawing script that fails (deliberate test bug: tests/cases/spine/draw_fault.tcl appended to the generated
    script in this copy's run) ends the build with one error line naming a log that exists and holds Magic's
    line; no out folder is made, and the failed folder is the one the line names."""
    from dial_peak.benches import supply_current
    from dial_peak.compile import magic_tcl
    monkeypatch.setattr(supply_current, "run", lambda corners: built.currents)   # the build's own measured currents
    real_write = magic_tcl.write
    fault = (ROOT / "tests" / "cases" / "spine" / "draw_fault.tcl").read_text()

    def write_with_fault(lay, out, top="lane", **kw):
        path = real_write(lay, out, top, **kw)
        path.write_text(path.read_text() + fault)
        return path
    monkeypatch.setattr(magic_tcl, "write", write_with_fault)
    out = tmp_path / "drv"
    with pytest.raises(DialPeakError) as e:
        build.run(out, 1, 4, 4)
    msg = e.value.message
    failed = tmp_path / ".drv.failed"
    assert "Magic did not draw the lane" in msg and str(failed / "draw.log") in msg, msg
    assert "deliberate-test-bug" in msg, msg              # Magic's own line, quoted
    assert (failed / "draw.log").is_file() and "deliberate-test-bug" in (failed / "draw.log").read_text()
    assert not out.exists() and not list(tmp_path.glob(".drv.building-*"))


# --- .ci/run on a machine that lacks something: one line each, non-zero, before any install or test ---------------

def _path_without(tool: str, tmp_path: Path) -> str:
    """A PATH of one folder holding every tool .ci/run checks but `tool`, Python and the few commands the script
    runs before its checks. No `make`: were a check to let the machine through, the script stops at `make setup`
    instead of running the test suite inside the test suite (klayout is also in /usr/bin here, so the system's
    folders are left out)."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in ("ngspice", "magic", "netgen", "klayout", "xschem", "mktemp", "rm", "dirname"):
        if t != tool:
            (bin_ / t).symlink_to(shutil.which(t))
    (bin_ / "python3").symlink_to(sys.executable)
    return str(bin_)


@pytest.mark.parametrize("tool", ["ngspice", "magic", "netgen", "klayout", "xschem"])
def test_ci_refuses_a_missing_tool(tool, tmp_path):
    env = dict(os.environ, PATH=_path_without(tool, tmp_path))
    r = subprocess.run([shutil.which("bash"), str(ROOT / ".ci" / "run")], capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 2, (r.stdout, r.stderr)
    assert r.stderr.strip() == f"ci: {tool} not found on PATH (dial-peak needs ngspice, magic, netgen, klayout and xschem)"
    assert r.stdout == ""                               # nothing installed, nothing run


@pytest.mark.parametrize("pdk", [None, "nokit"])
def test_ci_refuses_a_missing_kit(pdk, tmp_path):
    env = dict(os.environ, PATH=_path_without("", tmp_path))
    env.pop("PDK_ROOT", None)
    if pdk:
        (tmp_path / pdk).mkdir()
        env["PDK_ROOT"] = str(tmp_path / pdk)
    r = subprocess.run([shutil.which("bash"), str(ROOT / ".ci" / "run")], capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 2 and r.stdout == "", (r.stdout, r.stderr)
    assert len(r.stderr.strip().splitlines()) == 1 and ("PDK_ROOT is not set" in r.stderr or "sky130A is missing"
                                                         in r.stderr), r.stderr


def test_ci_makes_its_own_empty_home():
    text = (ROOT / ".ci" / "run").read_text()
    assert 'export HOME="$CI_HOME"' in text and "mktemp -d" in text and "HOME:-" not in text
