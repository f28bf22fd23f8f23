"""Bad input gets one clear line and a non-zero exit, never a traceback."""
import os
import subprocess
import sys


def run(args, env=None):
    return subprocess.run([sys.executable, "-m", "dial_peak.cli", *args], capture_output=True, text=True,
                          env=env or dict(os.environ))


def test_missing_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = run(["bench", "load-z"], env)
    assert r.returncode != 0
    assert "PDK_ROOT is not set" in r.stderr and "Traceback" not in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


def test_wrong_pdk_root(tmp_path):
    r = run(["hand"], dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert r.returncode != 0 and "PDK not found" in r.stderr and "Traceback" not in r.stderr


def test_unknown_corner():
    r = run(["bench", "chain-bw", "--corners", "tt,xx99"])
    assert r.returncode != 0 and "unknown corner 'xx99'" in r.stderr and "Traceback" not in r.stderr


def test_unknown_bench():
    r = run(["bench", "eyes"])
    assert r.returncode != 0 and "unknown bench 'eyes'" in r.stderr


def test_missing_ngspice(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "dial_peak.cli", "bench", "load-z"], capture_output=True, text=True,
                       env=env)
    assert r.returncode != 0 and "ngspice not found" in r.stderr and "Traceback" not in r.stderr


def one_line_error(r, text):
    return r.returncode != 0 and text in r.stderr and "Traceback" not in r.stderr and len(r.stderr.strip().splitlines()) == 1


def test_lane_bench_bad_options():
    assert one_line_error(run(["bench", "eye", "--lanes", "2"]), "--lanes 2")
    assert one_line_error(run(["bench", "eye", "--rate", "fast"]), "unknown rate 'fast'")
    assert one_line_error(run(["bench", "eye", "--prbs", "31"]), "only PRBS-7")
    assert one_line_error(run(["bench", "eye", "--codes", "3,19"]), "codes must lie in 0-15")


def test_trim_unknown_corner():
    assert one_line_error(run(["trim", "--corner", "zz", "--temp", "85"]), "unknown corner 'zz'")
    assert one_line_error(run(["trim", "--corner", "ss", "--temp", "400"]), "outside the models")


def test_eye_run_without_output_is_one_clear_error():
    """A run folder emptied under a bench (a second run in the same build folder) is named, not a traceback."""
    import pytest
    from dial_peak import config, ngspice
    from dial_peak.benches import eye
    job = ngspice.Job("eye", "no-such-run-folder", {"RATE_G": "5"})
    with pytest.raises(config.DialPeakError, match="ngspice wrote no eye.txt"):
        eye.measure(ngspice.Result(job, "", 0.0))


def test_unknown_kit_is_one_clear_line():
    """A kit this flow is not drawn for (PDK set to a made-up name) stops every command with one line."""
    for args in (["bench", "load-z"], ["cells", "--check", "--only", "in_pair"], ["trim", "--corner", "ss"]):
        assert one_line_error(run(args, dict(os.environ, PDK="nokit")), "kit 'nokit'"), args



def test_attribution_inputs_that_name_nothing_it_runs_are_refused(tmp_path):
    for args, msg in ((["--codes", "all"], "--codes 'all'"),
                      (["--codes", "5", "--own-code", "ss85"], "--own-code 'ss85'"),
                      (["--codes", "5", "--change-codes", "ss85=3"], "--change-codes 'ss85=3'"),
                      (["--codes", "5", "--build", str(tmp_path)], "not a finished build")):
        r = run(["bench", "attribution", "--corners", "tt", *args])
        assert r.returncode != 0 and msg in r.stderr and "Traceback" not in r.stderr, (args, r.stderr)
        assert len(r.stderr.strip().splitlines()) == 1, r.stderr
    r = run(["bench", "eye", "--own-code", "tt"])
    assert r.returncode != 0 and "only bench attribution" in r.stderr


def test_simplification_and_orientation_inputs_that_name_nothing_they_run_are_refused(tmp_path):
    for args, msg in ((["simplification", "--corners", "tt", "--settings", "x", "--dc-only"], "--settings 'x'"),
                      (["simplification", "--corners", "tt,ss85", "--codes", "tt=5"], "every corner"),
                      (["simplification", "--corners", "tt", "--codes", "5"], "--codes '5'"),
                      (["simplification", "--corners", "tt", "--dc-only", "--build", str(tmp_path)],
                       "not a finished build"),
                      (["orientation", "--corners", "tt,ss85", "--codes", "5,3,7"], "--codes '5,3,7'"),
                      (["orientation", "--corners", "tt", "--codes", "5", "--build", str(tmp_path)],
                       "not a finished build"),
                      (["eye", "--settings", "0.3"], "only bench simplification")):
        r = run(["bench", *args])
        assert r.returncode != 0 and msg in r.stderr and "Traceback" not in r.stderr, (args, r.stderr)
        assert len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_method_inputs_that_name_nothing_it_runs_are_refused(tmp_path):
    for args, msg in ((["method", "--corners", "tt", "--methods", "settle=x", "--codes", "sch:tt=7"], "--methods 'settle=x'"),
                      (["method", "--corners", "tt,ss85", "--codes", "sch:tt=7"], "every corner"),
                      (["method", "--corners", "tt", "--codes", "7"], "--codes '7'"),
                      (["method", "--corners", "tt", "--codes", "pex:tt=5", "--build", str(tmp_path)],
                       "not a finished build"),
                      (["eye", "--methods", "save"], "only bench method"),
                      (["eye", "--cost"], "only bench method")):
        r = run(["bench", *args])
        assert r.returncode != 0 and msg in r.stderr and "Traceback" not in r.stderr, (args, r.stderr)
        assert len(r.stderr.strip().splitlines()) == 1, r.stderr
