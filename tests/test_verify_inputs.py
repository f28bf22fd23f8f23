"""Every sign-off gate fails on a removed or garbled input, and with its tool missing or failing (issue 25, items 2
and 7): a Magic DRC log, a KLayout report and log, a netgen report, an R-C netlist, an xschem netlist and an ngspice
run, each removed (missing file, empty) and garbled (cut short, a line the reader does not know, malformed numbers),
must give a problem, a verdict other than "match" or a failing gates Check, never a count of 0 or a match. Each
garbled case is cut from a clean input that passes, so every test here can fail.

The clean inputs are real: keepalive signed off once (cells.check_cell: Magic log, GDS, KLayout report and log,
LVS and R-C netlists, netgen's report), the netgen reports of tests/cases/lvs/, and a hierarchical netgen report of
the small top tests/cases/layout/pair_top.tcl. The fake `klayout` scripts under tests/cases/verify_inputs/ are
deliberate test bugs: each is copied into a tmp folder put first on PATH. A tool missing from PATH is shown with the
venv's absolute dial-peak and PATH reduced to a folder holding only the other tools."""
import concurrent.futures
import os
import re
import shutil
import stat
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from dial_peak import cells, config, gates, hand, netlist, ngspice
from dial_peak.config import CELLS_DIR, ROOT, DialPeakError
from dial_peak.verify import extraction, klayout, lvs, magic, runner
from dial_peak.verify import layout as verify_layout

CASES = ROOT / "tests" / "cases" / "verify_inputs"
LVS_CASES = ROOT / "tests" / "cases" / "lvs"
PAIR_TOP = ROOT / "tests" / "cases" / "layout" / "pair_top.tcl"
PAIR_LEAVES = ("tail_src", "keepalive")
DIAL_PEAK = Path(sys.executable).parent / "dial-peak"
FAKE_ERROR_LINE = "ERROR: deliberate test failure"


# --- the clean inputs --------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def keepalive(tmp_path_factory):
    """keepalive signed off once: its out folder (signoff_magic.log, keepalive.gds, keepalive.lyrdb, klayout.log,
    keepalive.spice, keepalive_rc.spice, lvs/lvs.out) and the result. The clean case every garbled one is cut from."""
    out = tmp_path_factory.mktemp("keepalive")
    r = cells.check_cell("keepalive", out=out)
    assert r.ok, r.error
    return out, r


@pytest.fixture(scope="module")
def magic_log(keepalive):
    return (keepalive[0] / "signoff_magic.log").read_text()


@pytest.fixture(scope="module")
def report_text(keepalive):
    return (keepalive[0] / "keepalive.lyrdb").read_text()


@pytest.fixture(scope="module")
def klayout_log(keepalive):
    return (keepalive[0] / "klayout.log").read_text()


@pytest.fixture(scope="module")
def pair_top(tmp_path_factory):
    """tests/cases/layout/pair_top.tcl drawn in a tmp folder (the addpath lines ahead of the fixture, as
    tests/test_verify_layout.py draws it); returns (folder, leaf folders)."""
    out = tmp_path_factory.mktemp("pair_top")
    paths = [CELLS_DIR / c for c in PAIR_LEAVES]
    script = out / "pair_top.tcl"
    script.write_text("".join(f"addpath {p}\n" for p in paths) + PAIR_TOP.read_text())
    run = magic.draw(script, out, extra_env={"DP_PLANT": ""})
    assert run.ok and (out / "pair_top.mag").is_file(), run.problem() or run.output[-2000:]
    return out, paths


@pytest.fixture(scope="module")
def hier_report(pair_top, tmp_path_factory):
    """A real hierarchical netgen report (device cells, keepalive, tail_src, then the top): pair_top's Magic
    netlist against itself."""
    src, paths = pair_top
    out = tmp_path_factory.mktemp("pair_top_lvs")
    r = verify_layout.signoff("pair_top", out, paths, steps=(), src=src)
    assert r.layout_netlist is not None and not r.problems, r.error
    text, problem = lvs.run_netgen(r.layout_netlist, "pair_top", r.layout_netlist, "pair_top", out / "lvs")
    assert not problem, problem
    assert text.count("Subcircuit summary:") >= 3, text[-2000:]
    return text


def _fake_bin(tmp_path: Path, script: str, name: str = "klayout") -> Path:
    """A folder holding tests/cases/verify_inputs/<script> as an executable `name` (a deliberate test bug)."""
    d = tmp_path / f"fake_{Path(script).stem}"
    d.mkdir(parents=True, exist_ok=True)
    exe = d / name
    shutil.copyfile(CASES / script, exe)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    assert (CASES / script).read_text().splitlines()[1].startswith("# DELIBERATE TEST BUG")
    return d


def _dial_peak(args: list[str], env: dict, cwd: Path) -> subprocess.CompletedProcess:
    return subprocess.run([str(DIAL_PEAK), *args], cwd=cwd, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


# --- Magic DRC log (magic.drc_count) -----------------------------------------------------------------------------

RULES_3 = "DRC_RULE 2 Metal1 spacing < 0.14um (met1.2)\nDRC_RULE 1 Metal1 area < 0.083um^2 (met1.6)\nDRC_COUNT 3"


def _magic_gate(dc: magic.DrcCount) -> gates.Check:
    return gates.drc(dc.count, "Magic", cond="keepalive", problem=dc.problem)


def test_magic_clean_log_reads_its_count(magic_log):
    assert re.search(r"^DRC_COUNT 0$", magic_log, re.M), magic_log[-2000:]
    dc = magic.drc_count(magic_log)
    assert (dc.count, dc.rules, dc.problem) == (0, [], "")
    assert _magic_gate(dc).ok


def test_magic_count_3_with_rules_summing_to_3_reads_3(magic_log):
    dc = magic.drc_count(magic_log.replace("DRC_COUNT 0", RULES_3))
    assert dc.count == 3 and len(dc.rules) == 2 and not dc.problem, dc
    assert not _magic_gate(dc).ok and _magic_gate(dc).measured == "3 errors"      # read, and over the limit


MAGIC_GARBLED = {
    "empty log": lambda log: "",
    "no DRC_COUNT": lambda log: re.sub(r"^DRC_COUNT.*\n", "", log, flags=re.M),
    "cut short before the count": lambda log: log[:log.index("DRC_COUNT")],
    "two counts": lambda log: log.replace("DRC_COUNT 0", "DRC_COUNT 0\nDRC_COUNT 0"),
    "count not the sum of its rules": lambda log: log.replace("DRC_COUNT 0", RULES_3.replace("COUNT 3", "COUNT 2")),
    "rules but a count of 0": lambda log: log.replace("DRC_COUNT 0", RULES_3.replace("COUNT 3", "COUNT 0")),
    "rule line without a number": lambda log: log.replace("DRC_COUNT 0", "DRC_RULE two met1.2\nDRC_COUNT 2"),
    "rule line with 0 boxes": lambda log: log.replace("DRC_COUNT 0", "DRC_RULE 0 met1.2\nDRC_COUNT 0"),
    "rule line without its rule": lambda log: log.replace("DRC_COUNT 0", "DRC_RULE 2\nDRC_COUNT 2"),
    "rule line with a fraction": lambda log: log.replace("DRC_COUNT 0", "DRC_RULE 1.5 met1.2\nDRC_COUNT 1.5"),
    "count line empty": lambda log: log.replace("DRC_COUNT 0", "DRC_COUNT"),
    "count line negative": lambda log: log.replace("DRC_COUNT 0", "DRC_COUNT -1"),
    "count line with words": lambda log: log.replace("DRC_COUNT 0", "DRC_COUNT 0 errors"),
    "count line in hex": lambda log: log.replace("DRC_COUNT 0", "DRC_COUNT 0x0"),
}


@pytest.mark.parametrize("case", MAGIC_GARBLED)
def test_magic_garbled_log_is_no_count(magic_log, case):
    log = MAGIC_GARBLED[case](magic_log)
    assert log != magic_log
    dc = magic.drc_count(log)
    assert dc.count == -1 and dc.problem.startswith("Magic DRC:"), (case, dc)
    check = _magic_gate(dc)
    assert not check.ok and "did not run" in check.measured, check


def test_magic_run_cut_short_is_a_problem(magic_log):
    """A Magic run that stopped before its end marker (the log cut after the DRC count) is a failed run, whatever
    count it printed; the clean run is not."""
    args = ("magic", ["-dnull"], Path("."), 0)
    assert runner.ToolRun(*args, magic_log, done="CHECK_DONE signoff").problem() == ""
    cut = magic_log[:magic_log.index("CHECK_DONE")]
    assert magic.drc_count(cut).count == 0                       # the count alone would read as clean
    p = runner.ToolRun(*args, cut, done="CHECK_DONE signoff").problem()
    assert "ended before 'CHECK_DONE signoff'" in p, p
    p = runner.ToolRun(*args, magic_log + "MAGIC_ERROR extract failed\n", done="CHECK_DONE signoff").problem()
    assert "MAGIC_ERROR extract failed" in p, p


# --- KLayout report (klayout.read_report) ------------------------------------------------------------------------

ITEM = """  <item>
   <tags/>
   <category>'{cat}'</category>
   <cell>keepalive</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value>
   </values>
  </item>
"""


def _with_items(text: str, *items: str) -> str:
    assert " <items>\n" in text
    return text.replace(" <items>\n", " <items>\n" + "".join(items), 1)


def _read(tmp_path: Path, text: str | bytes | None, top: str | None = "keepalive") -> klayout.DrcResult:
    path = tmp_path / "keepalive.lyrdb"
    if text is not None:
        path.write_bytes(text if isinstance(text, bytes) else text.encode())
    return klayout.read_report(path, top)


def _klayout_gate(res: klayout.DrcResult) -> gates.Check:
    return gates.drc(res.count, "KLayout", cond="keepalive", problem=res.problem)


def test_klayout_clean_report_reads_zero(keepalive, tmp_path, report_text):
    out, r = keepalive
    assert r.klayout_drc == 0                        # klayout.drc on keepalive.gds, run by check_cell
    res = _read(tmp_path, report_text)
    assert (res.count, res.problem) == (0, "")
    assert _klayout_gate(res).ok


def test_klayout_report_with_items_reads_their_count(tmp_path, report_text):
    res = _read(tmp_path, _with_items(report_text, ITEM.format(cat="m1.2"), ITEM.format(cat="m1.2"),
                                      ITEM.format(cat="licon.1")))
    assert (res.count, sorted(res.categories), res.problem) == (3, ["licon.1", "m1.2", "m1.2"], "")
    assert not _klayout_gate(res).ok and _klayout_gate(res).measured == "3 errors"


def _drop_element(text: str, tag: str) -> str:
    root = ET.fromstring(text)
    root.remove(root.find(tag))
    return ET.tostring(root, encoding="unicode")


REPORT_GARBLED = {
    "missing": lambda t: None,
    "empty": lambda t: "",
    "not XML": lambda t: "KLayout DRC finished: 0 errors\n",
    "cut short": lambda t: t[:len(t) // 2],
    "cut short after an item": lambda t: _with_items(t, ITEM.format(cat="m1.2")).split("</item>")[0] + "</item>\n",
    "root not report-database": lambda t: t.replace("report-database>", "report-data>"),
    "no <items>": lambda t: _drop_element(t, "items"),
    "no <categories>": lambda t: _drop_element(t, "categories"),
    "item of an unknown category": lambda t: _with_items(t, ITEM.format(cat="m1.99")),
    "item with no category": lambda t: _with_items(t, ITEM.replace("<category>'{cat}'</category>", "")),
    "unknown element in <items>": lambda t: _with_items(t, "  <error>deck stopped</error>\n"),
    "report of another top cell": lambda t: t.replace("<top-cell>keepalive</top-cell>", "<top-cell>tail_src</top-cell>"),
    "report with no top cell": lambda t: re.sub(r"<top-cell>.*</top-cell>\n?", "", t),
    "binary garbage": lambda t: bytes(range(256)),
}


@pytest.mark.parametrize("case", REPORT_GARBLED)
def test_klayout_garbled_report_is_no_count(tmp_path, report_text, case):
    text = REPORT_GARBLED[case](report_text)
    assert text != report_text
    res = _read(tmp_path, text)
    assert res.count == -1 and res.problem, (case, res)
    check = _klayout_gate(res)
    assert not check.ok and "did not run" in check.measured, check


def test_klayout_report_asked_for_another_cell_is_no_count(tmp_path, report_text):
    res = _read(tmp_path, report_text, top="tail_src")
    assert res.count == -1 and "of cell 'keepalive', not tail_src" in res.problem, res


# --- KLayout log (klayout.check_log) -----------------------------------------------------------------------------

def _drop_line(text: str, line: str) -> str:
    out = re.sub(rf"^{re.escape(line)}\n", "", text, count=1, flags=re.M)
    assert out != text, line
    return out


LOG_GARBLED = {
    "empty": (lambda t: "", "no 'DRC section'"),
    "no DRC section": (lambda t: _drop_line(t, "DRC section"), "no 'DRC section'"),
    "no FEOL section": (lambda t: re.sub(r"^FEOL section\n", "", t, flags=re.M), "no 'FEOL section'"),
    "no BEOL section": (lambda t: _drop_line(t, "BEOL section"), "no 'BEOL section'"),
    "no OFFGRID-ANGLES section": (lambda t: _drop_line(t, "OFFGRID-ANGLES section"), "no 'OFFGRID-ANGLES section'"),
    "START without END": (lambda t: _drop_line(t, "END: 68/20 (m1)"), "'68/20 (m1)' started and never ended"),
    "no rule group": (lambda t: re.sub(r"^(START|END): .*\n", "", t, flags=re.M), "no rule group"),
    "no 'Total elapsed'": (lambda t: re.sub(r"^Total elapsed:.*\n", "", t, flags=re.M), "no closing 'Total elapsed'"),
    "cut short in BEOL": (lambda t: t[:t.index("START: 69/20 (m2)") + len("START: 69/20 (m2)\n")], "OFFGRID"),
    "cut short before the end": (lambda t: t[:t.index("Total elapsed:")], "no closing 'Total elapsed'"),
}


def test_klayout_clean_log_passes(klayout_log):
    assert klayout.check_log(klayout_log) == ""


@pytest.mark.parametrize("case", LOG_GARBLED)
def test_klayout_garbled_log_is_a_problem(klayout_log, case):
    garble, said = LOG_GARBLED[case]
    p = klayout.check_log(garble(klayout_log))
    assert p and said in p, (case, p)


# --- fake klayout runs on a real GDS (klayout.drc) ---------------------------------------------------------------

def test_klayout_run_that_prints_error_and_exits_1_is_no_count(keepalive, tmp_path, monkeypatch):
    gds = keepalive[0] / "keepalive.gds"
    monkeypatch.setenv("PATH", f"{_fake_bin(tmp_path, 'klayout_error.sh')}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "out"
    out.mkdir()
    res = klayout.drc(gds, "keepalive", out)
    assert res.count == -1 and FAKE_ERROR_LINE in res.problem and "exited 1" in res.problem, res
    assert (out / "keepalive.lyrdb").is_file() and (out / "keepalive.lyrdb").stat().st_size == 0
    assert FAKE_ERROR_LINE in (out / "klayout.log").read_text()
    assert not _klayout_gate(res).ok


def test_klayout_run_that_stops_before_any_rule_is_no_count(keepalive, tmp_path, monkeypatch):
    gds = keepalive[0] / "keepalive.gds"
    monkeypatch.setenv("PATH", f"{_fake_bin(tmp_path, 'klayout_no_rules.sh')}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "out"
    out.mkdir()
    res = klayout.drc(gds, "keepalive", out)
    # the report alone reads as clean: only the log tells the deck checked nothing
    assert klayout.read_report(out / "keepalive.lyrdb", "keepalive").count == 0
    assert res.count == -1 and "no 'FEOL section'" in res.problem, res
    assert not _klayout_gate(res).ok


def test_klayout_run_with_clean_log_and_cut_report_is_no_count(keepalive, tmp_path, monkeypatch):
    out0 = keepalive[0]
    monkeypatch.setenv("PATH", f"{_fake_bin(tmp_path, 'klayout_cut_report.sh')}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("DP_FAKE_LOG", str(out0 / "klayout.log"))
    monkeypatch.setenv("DP_FAKE_REPORT", str(out0 / "keepalive.lyrdb"))
    out = tmp_path / "out"
    out.mkdir()
    res = klayout.drc(out0 / "keepalive.gds", "keepalive", out)
    assert klayout.check_log((out / "klayout.log").read_text()) == ""       # the log is a whole run's
    assert res.count == -1 and "does not parse" in res.problem, res
    assert not _klayout_gate(res).ok


def test_klayout_run_without_gds_is_no_count(tmp_path):
    res = klayout.drc(tmp_path / "keepalive.gds", "keepalive", tmp_path)
    assert res.count == -1 and "no GDS" in res.problem, res


# --- fake klayout through the sign-off of a top cell and through `dial-peak cells --check` -------------------------

def test_signoff_of_top_with_failing_klayout_fails_quoting_its_line(pair_top, tmp_path, monkeypatch):
    src, paths = pair_top
    monkeypatch.setenv("PATH", f"{_fake_bin(tmp_path, 'klayout_error.sh')}{os.pathsep}{os.environ['PATH']}")
    r = verify_layout.signoff("pair_top", tmp_path / "out", paths, steps=("magic", "klayout"), src=src)
    assert r.magic_drc == 0 and "magic" not in r.problems, r.error          # Magic ran clean: only KLayout failed
    assert r.klayout_drc == -1 and FAKE_ERROR_LINE in r.problems["klayout"], r.problems
    magic_check, klayout_check = r.checks()
    assert magic_check.ok
    assert not klayout_check.ok and FAKE_ERROR_LINE in klayout_check.measured, klayout_check
    assert not r.ok


def test_signoff_of_top_with_klayout_stopping_before_any_rule_fails(pair_top, tmp_path, monkeypatch):
    src, paths = pair_top
    monkeypatch.setenv("PATH", f"{_fake_bin(tmp_path, 'klayout_no_rules.sh')}{os.pathsep}{os.environ['PATH']}")
    r = verify_layout.signoff("pair_top", tmp_path / "out", paths, steps=("magic", "klayout"), src=src)
    assert r.klayout_drc == -1 and "no 'FEOL section'" in r.problems.get("klayout", ""), r.problems
    assert not r.checks()[1].ok and not r.ok


def test_lane_signoff_with_failing_klayout_fails_quoting_its_line(built, tmp_path, monkeypatch):
    """The lane's own sign-off (verify.layout.signoff on a copy of the built lane.mag, Magic and KLayout steps)
    with a KLayout that prints ERROR, leaves an empty report and exits 1: Magic's count stands, KLayout's check
    fails and quotes the line."""
    import planted
    from dial_peak import build
    work = tmp_path / "lane"
    leaves = planted.layout_copy(built.out, work)
    monkeypatch.setenv("PATH", f"{_fake_bin(tmp_path, 'klayout_error.sh')}{os.pathsep}{os.environ['PATH']}")
    r = verify_layout.signoff(build.TOP, work, leaves, steps=("magic", "klayout"))
    assert r.magic_drc == 0 and "magic" not in r.problems, r.error
    assert r.klayout_drc == -1 and FAKE_ERROR_LINE in r.problems["klayout"], r.problems
    magic_check, klayout_check = r.checks()
    assert magic_check.ok and not klayout_check.ok and FAKE_ERROR_LINE in klayout_check.measured, klayout_check


@pytest.mark.parametrize("script, said", [("klayout_error.sh", FAKE_ERROR_LINE),
                                          ("klayout_no_rules.sh", "no 'FEOL section'")])
def test_cells_check_with_failing_klayout_exits_non_zero(tmp_path, script, said):
    env = dict(os.environ, PATH=f"{_fake_bin(tmp_path, script)}{os.pathsep}{os.environ['PATH']}",
               DIAL_PEAK_BUILD=str(tmp_path / "build"))
    r = _dial_peak(["cells", "--check", "--only", "out_stage"], env, tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode != 0, out[-3000:]
    assert "FAIL" in r.stdout and "Traceback" not in out, out[-3000:]
    assert said in " ".join(out.split()), out[-3000:]       # rich may wrap the line


# --- netgen report (lvs.verdict / top_verdict) -------------------------------------------------------------------

def test_netgen_clean_reports_match(keepalive, hier_report):
    for text in ((LVS_CASES / "match.out").read_text(), (keepalive[0] / "lvs" / "lvs.out").read_text(), hier_report):
        assert lvs.top_verdict(text) == lvs.MATCH
        assert lvs.verdict(text) == lvs.MATCH
        assert gates.lvs(lvs.verdict(text)).ok
    assert keepalive[1].lvs == lvs.MATCH


def _cut_before_top(text: str) -> str:
    return text[:text.rindex("Subcircuit summary:")]


REPORT_SOURCES = ("match.out", "keepalive", "hierarchical")

NETGEN_GARBLED = {
    "empty": (lambda t: "", "no netgen report"),
    "white space only": (lambda t: "\n  \n", "no netgen report"),
    "no final result": (lambda t: re.sub(r"^Final result:.*\n?", "", t, flags=re.M), "no final result"),
    "unknown final result": (lambda t: t.replace("Final result: Circuits match uniquely.",
                                                 "Final result: Circuits match, more or less."), "unknown final result"),
    "final result line cut": (lambda t: t.replace("Final result: Circuits match uniquely.", "Final result: Circ"),
                              "unknown final result"),
    "final result empty": (lambda t: t.replace("Final result: Circuits match uniquely.", "Final result:"),
                           "unknown final result"),
    "final result with more after it": (lambda t: t.replace("Final result: Circuits match uniquely.",
                                                            "Final result: Circuits match uniquely.xyz"),
                                        "unknown final result"),
    "cut right after the final result": (lambda t: t[:t.rindex("Final result:")] +
                                         "Final result: Circuits match uniquely.\n", "cut short"),
    "truncated before the top cell's part": (_cut_before_top, "no "),
    "truncated before the final result": (lambda t: t[:t.rindex("Final result:")], "no final result"),
    "no subcircuit summary": (lambda t: t.replace("Subcircuit summary:", "Subcircuit sum"), "no subcircuit summary"),
}


@pytest.fixture(scope="module")
def reports(keepalive, hier_report):
    return {"match.out": (LVS_CASES / "match.out").read_text(),
            "keepalive": (keepalive[0] / "lvs" / "lvs.out").read_text(), "hierarchical": hier_report}


@pytest.mark.parametrize("source", REPORT_SOURCES)
@pytest.mark.parametrize("case", NETGEN_GARBLED)
def test_netgen_garbled_report_is_no_match(reports, source, case):
    garble, said = NETGEN_GARBLED[case]
    text = garble(reports[source])
    assert text != reports[source]
    top = lvs.top_verdict(text)
    assert top != lvs.MATCH and said in top, (case, top)
    v = lvs.verdict(text)
    assert v != lvs.MATCH, (case, v)
    assert not gates.lvs(v).ok


def test_netgen_other_reports_of_tests_cases_lvs_are_no_match():
    """The failing cases of tests/cases/lvs/ (real netgen runs) stay failures when read."""
    for case in ("property", "mismatch", "mismatch_source", "pins_missing", "pins_extra"):
        v = lvs.verdict((LVS_CASES / f"{case}.out").read_text())
        assert v != lvs.MATCH and not gates.lvs(v).ok, (case, v)


def test_netgen_on_a_removed_or_empty_netlist_is_no_match(keepalive, tmp_path):
    out = keepalive[0]
    ref = out / "keepalive.spice"
    v = lvs.compare(tmp_path / "gone.spice", "keepalive", ref, "keepalive", tmp_path / "gone")
    assert v != lvs.MATCH and "no netlist" in v, v
    (tmp_path / "empty.spice").write_text("")
    v = lvs.compare(tmp_path / "empty.spice", "keepalive", ref, "keepalive", tmp_path / "empty")
    assert v != lvs.MATCH and "netgen wrote no lvs.out" in v, v
    cut = ref.read_text()
    (tmp_path / "cut.spice").write_text(cut[:cut.index(".subckt keepalive")])     # the top's subckt cut off
    v = lvs.compare(tmp_path / "cut.spice", "keepalive", ref, "keepalive", tmp_path / "cut")
    assert v != lvs.MATCH, v
    assert lvs.compare(ref, "keepalive", ref, "keepalive", tmp_path / "clean") == lvs.MATCH


# --- R-C netlist (extraction.read / extraction.hold) ---------------------------------------------------------------

@pytest.fixture(scope="module")
def rc(keepalive):
    """keepalive's real R-C netlist text, its LVS netlist and its xschem reference (as check_cell holds them)."""
    out = keepalive[0]
    ref = netlist.netlist_cell("keepalive", lvs=True)
    return (out / "keepalive_rc.spice").read_text(), out / "keepalive.spice", ref


def _hold(tmp_path: Path, rc, text: str) -> extraction.Held:
    _, lvs_netlist, ref = rc
    path = tmp_path / "keepalive_rc.spice"
    path.write_text(text)
    return extraction.hold(path, lvs_netlist, "keepalive", ref, "keepalive", tmp_path / "held")


def test_rc_clean_netlist_holds(tmp_path, rc):
    text = rc[0]
    r = extraction.read(_write(tmp_path, text))
    assert not r.problem and r.cell == "keepalive_flat" and r.ports == ("vtb", "outp", "outn", "vss"), r
    h = _hold(tmp_path, rc, text)
    assert h.ok and h.counts["devices"] == h.lvs_devices == 2, h
    assert h.counts["resistors"] > 0 and h.counts["capacitors"] > 0
    assert gates.extraction(h).ok


def _write(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "keepalive_rc.spice"
    p.write_text(text)
    return p


def _cut_at_ends(t: str) -> str:
    return t[:t.index(".ends")]


RC_GARBLED = {
    "empty": (lambda t: "", "no .subckt"),
    "comments only": (lambda t: "* NGSPICE file created from keepalive_flat.ext - technology: sky130A\n", "no .subckt"),
    "cut short (no .ends)": (_cut_at_ends, "no .ends: the netlist is cut short"),
    "cut short in a line": (lambda t: t[:t.index("R3 ") + 9], "does not know"),
    "inductor line": (lambda t: t.replace(".ends", "L1 vtb vss 1n\n.ends"), "does not know: 'L1 vtb vss 1n'"),
    "include line": (lambda t: t.replace(".ends", ".include other.spice\n.ends"), "does not know"),
    "kit device written as M": (lambda t: t.replace("X0 outn.t0", "M0 outn.t0"), "does not know"),
    "two .subckt lines": (lambda t: t.replace(".ends", ".subckt other a b\n.ends"), "does not know"),
    "line after .end": (lambda t: t + ".end\nR99 a b 1\n", "does not know"),
    "resistor value with two points": (lambda t: t.replace("R3 vtb.t1 vtb.n1 428.812", "R3 vtb.t1 vtb.n1 428.8.12"),
                                       "does not know"),
    "resistor value not a number": (lambda t: t.replace("R3 vtb.t1 vtb.n1 428.812", "R3 vtb.t1 vtb.n1 nan"),
                                    "does not know"),
    "resistor value missing": (lambda t: t.replace("R3 vtb.t1 vtb.n1 428.812", "R3 vtb.t1 vtb.n1"), "does not know"),
    "resistor value negative": (lambda t: t.replace("R3 vtb.t1 vtb.n1 428.812", "R3 vtb.t1 vtb.n1 -428.812"),
                                "does not know"),
    "capacitor value with two signs": (lambda t: re.sub(r"^(C0 \S+ \S+) \S+", r"\1 --1.5f", t, flags=re.M),
                                       "does not know"),
    "resistor value with letters after it": (lambda t: t.replace("R3 vtb.t1 vtb.n1 428.812", "R3 vtb.t1 vtb.n1 428abc"),
                                             "does not know"),
    "capacitor value with a comma": (lambda t: re.sub(r"^(C0 \S+ \S+) \S+", r"\1 1,5f", t, flags=re.M),
                                     "does not know"),
    "device of no kit model": (lambda t: t.replace("sky130_fd_pr__nfet_01v8_lvt ad", "mystery_fet ad", 1),
                               "unreadable device line"),
    "device line without sizes": (lambda t: re.sub(r"^(X1 \S+ \S+ \S+ \S+ \S+).*$", r"\1", t, flags=re.M),
                                  "unreadable device line"),
}


@pytest.mark.parametrize("case", RC_GARBLED)
def test_rc_garbled_netlist_is_refused(tmp_path, rc, case):
    garble, said = RC_GARBLED[case]
    text = garble(rc[0])
    assert text != rc[0]
    r = extraction.read(_write(tmp_path, text))
    assert r.problem and said in r.problem, (case, r.problem)
    h = _hold(tmp_path, rc, text)
    assert not h.ok and h.problems == [r.problem], h
    check = gates.extraction(h)
    assert not check.ok and r.problem in check.measured, check


def test_rc_negative_coupling_capacitor_is_read(tmp_path, rc):
    """Magic writes a few small negative coupling capacitors (ai_load: 'C10 g4 w_206_200# -3.32242f'): read, held."""
    text = re.sub(r"^(C0 \S+ \S+) \S+", r"\1 -3.32242f", rc[0], flags=re.M)
    assert text != rc[0]
    assert not extraction.read(_write(tmp_path, text)).problem
    assert _hold(tmp_path, rc, text).ok


def test_rc_netlist_of_another_cell_is_refused(tmp_path, rc):
    h = _hold(tmp_path, rc, rc[0].replace("keepalive_flat", "tail_src_flat"))
    assert not h.ok and any("of cell tail_src_flat" in p for p in h.problems), h
    assert not gates.extraction(h).ok


def test_netgen_report_cut_before_its_property_errors_is_no_match():
    """tests/cases/lvs/property.out (a real run) cut right after its final result line: the line naming the
    property errors is gone, and the report must not read as a match."""
    text = (LVS_CASES / "property.out").read_text()
    cut = text[:text.index("Property errors were found.")]
    assert "Final result: Circuits match uniquely." in cut
    assert lvs.verdict(cut) != lvs.MATCH


def test_rc_missing_netlist_is_refused(tmp_path, rc):
    _, lvs_netlist, ref = rc
    r = extraction.read(tmp_path / "keepalive_rc.spice")
    assert "no R-C netlist" in r.problem
    h = extraction.hold(tmp_path / "keepalive_rc.spice", lvs_netlist, "keepalive", ref, "keepalive", tmp_path / "h")
    assert not h.ok and "no R-C netlist" in h.problems[0]
    assert not gates.extraction(h).ok and not gates.extraction(None, problem="no R-C netlist").ok


def test_rc_device_dropped_fails_on_the_device_count(tmp_path, rc):
    text = re.sub(r"^X1 .*\n", "", rc[0], flags=re.M)
    assert text != rc[0] and not extraction.read(_write(tmp_path, text)).problem      # readable, but wrong
    h = _hold(tmp_path, rc, text)
    assert "R-C netlist has 1 devices, the LVS netlist 2" in h.problems, h.problems
    assert not h.ok and not gates.extraction(h).ok


def test_rc_device_added_fails_on_the_device_count(tmp_path, rc):
    """The other side of the device count: one device more than the LVS netlist (X1 written twice, as X99)."""
    line = re.search(r"^X1 .*$", rc[0], re.M).group(0)
    text = rc[0].replace(line, line + "\nX99" + line[2:])
    assert text != rc[0] and not extraction.read(_write(tmp_path, text)).problem
    h = _hold(tmp_path, rc, text)
    assert "R-C netlist has 3 devices, the LVS netlist 2" in h.problems, h.problems
    assert not h.ok and not gates.extraction(h).ok


def test_rc_device_terminal_on_a_new_node_fails_through_netgen(tmp_path, rc):
    """A net split: X0's gate moved from vtb to a node no resistor reaches. Device count and ports unchanged."""
    text = rc[0].replace("X0 outn.t0 vtb.t1 ", "X0 outn.t0 vtb.split ")
    assert text != rc[0]
    h = _hold(tmp_path, rc, text)
    assert h.counts["devices"] == h.lvs_devices == 2
    assert len(h.problems) == 1 and "against the LVS netlist" in h.problems[0], h.problems
    assert not h.ok and not gates.extraction(h).ok


def test_rc_ports_swapped_on_the_subckt_line_fail_on_port_order(tmp_path, rc):
    head = ".subckt keepalive_flat vtb outp outn vss"
    assert head in rc[0]
    text = rc[0].replace(head, ".subckt keepalive_flat vtb outn outp vss")
    h = _hold(tmp_path, rc, text)
    assert h.problems == ["pin order: position 2 of keepalive_flat is outn, the reference has outp"], h.problems
    assert not gates.extraction(h).ok


def test_rc_port_missing_from_the_subckt_line_fails(tmp_path, rc):
    text = rc[0].replace(".subckt keepalive_flat vtb outp outn vss", ".subckt keepalive_flat vtb outp outn")
    h = _hold(tmp_path, rc, text)
    assert not h.ok and any("missing vss" in p for p in h.problems), h.problems


def test_rc_resistor_joining_two_ports_fails(tmp_path, rc):
    """A short: the resistor from outp to its device pin rewired to outn's device pin."""
    text = rc[0].replace("R0 outp outp.t0 ", "R0 outp outn.t0 ")
    assert text != rc[0] and not extraction.read(_write(tmp_path, text)).problem
    h = _hold(tmp_path, rc, text)
    assert not h.ok and any("against the LVS netlist" in p for p in h.problems), h.problems
    assert not gates.extraction(h).ok


def test_rc_malformed_device_size_fails(tmp_path, rc):
    text = rc[0].replace("w=5 l=0.5", "w=5x l=0.5", 1)
    assert text != rc[0]
    h = _hold(tmp_path, rc, text)
    assert not h.ok and not gates.extraction(h).ok, h


def test_rc_without_resistors_or_capacitors_fails(tmp_path, rc):
    text = re.sub(r"^[RC]\d+ .*\n", "", rc[0], flags=re.M)
    h = _hold(tmp_path, rc, text)
    assert "R-C netlist has no resistors" in h.problems and "R-C netlist has no capacitors" in h.problems, h.problems
    assert not gates.extraction(h).ok


def test_rc_held_without_the_kind_a_variant_took_out_but_not_without_the_other(tmp_path, rc):
    """need: a variant with its resistors taken out on purpose (benches/attribution.py) is held without them, still
    with its capacitors; the same netlist without capacitors is refused."""
    _, lvs_netlist, ref = rc
    src = _write(tmp_path, rc[0])
    no_r = extraction.simplify(src, tmp_path / "no_r.spice", 1e12, 0.0).path.read_text()   # every resistor shorted
    assert "\nR" not in no_r and "\nC" in no_r
    for name, text, problems in (("r", no_r, []), ("rc", re.sub(r"^C\d+ .*\n", "", no_r, flags=re.M),
                                                    ["R-C netlist has no capacitors"])):
        path = tmp_path / name / "keepalive_rc.spice"
        path.parent.mkdir()
        path.write_text(text)
        h = extraction.hold(path, lvs_netlist, "keepalive", ref, "keepalive", tmp_path / name / "held",
                            need=("capacitors",))
        assert h.problems == problems


# --- xschem netlist (netlist.netlist_cell) -----------------------------------------------------------------------

@pytest.fixture
def cells_copy(tmp_path):
    dst = tmp_path / "cells"
    shutil.copytree(CELLS_DIR, dst)
    return dst


def _one_line_error(fn) -> str:
    with pytest.raises(DialPeakError) as e:
        fn()
    msg = e.value.format_message()
    assert "\n" not in msg.strip(), msg
    return msg


def test_xschem_clean_copy_netlists(cells_copy, tmp_path):
    p = netlist.netlist_cell("keepalive", lvs=True, cells_dir=cells_copy, out_dir=tmp_path / "net")
    assert re.search(r"^\.subckt keepalive vtb outp outn vss$", p.read_text(), re.M)


@pytest.mark.parametrize("cell, symbol, bad", [
    ("keepalive", "C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100", "nfet_01v8_nosuch"),     # a kit symbol
    ("gain_stage", "C {keepalive/keepalive.sym}", "keepalive_nosuch"),                  # one of our cells
], ids=["kit symbol", "cell symbol"])
def test_xschem_schematic_with_a_missing_symbol_is_an_error(cells_copy, tmp_path, cell, symbol, bad):
    sch = cells_copy / cell / f"{cell}.sch"
    text = sch.read_text()
    damaged = text.replace(symbol, symbol.replace(symbol.split("/")[1].split(".sym")[0], bad))
    assert damaged != text and bad in damaged
    sch.write_text(damaged)
    msg = _one_line_error(lambda: netlist.netlist_cell(cell, lvs=True, cells_dir=cells_copy, out_dir=tmp_path / "net"))
    assert "IS MISSING" in msg and bad in msg, msg
    assert not (tmp_path / "net" / f"{cell}.spice").exists()


def test_xschem_cell_with_no_schematic_is_an_error(cells_copy, tmp_path):
    (cells_copy / "keepalive" / "keepalive.sch").unlink()
    msg = _one_line_error(lambda: netlist.netlist_cell("keepalive", lvs=True, cells_dir=cells_copy,
                                                      out_dir=tmp_path / "net"))
    assert "no schematic for cell 'keepalive'" in msg, msg
    msg = _one_line_error(lambda: netlist.netlist_cell("no_such_cell", cells_dir=cells_copy, out_dir=tmp_path / "net"))
    assert "no schematic" in msg, msg


@pytest.mark.parametrize("lvs_form", [True, False], ids=["lvs", "sim"])
def test_xschem_subcell_with_no_schematic_is_an_error(cells_copy, tmp_path, lvs_form):
    """gain_stage places keepalive; keepalive's schematic removed (its symbol kept). xschem writes an empty
    `.subckt keepalive ... .ends` and exits 0 saying nothing: the stage would be simulated without keepalive."""
    (cells_copy / "keepalive" / "keepalive.sch").unlink()
    msg = _one_line_error(lambda: netlist.netlist_cell("gain_stage", lvs=lvs_form, cells_dir=cells_copy,
                                                      out_dir=tmp_path / "net"))
    assert "keepalive" in msg, msg


def test_xschem_runs_side_by_side_each_have_a_home_of_their_own(cells_copy, tmp_path, monkeypatch):
    """Two xschem starts on one fresh HOME race while setting up ~/.xschem and one exits 1 with nothing printed
    (a CI run lost test_benches' load_z this way). Three cells netlisted at once from a fresh build folder: each
    run has a HOME no other run had, every netlist is made, and no HOME is left behind."""
    monkeypatch.setattr(netlist, "BUILD_DIR", tmp_path / "build")
    homes, real = [], netlist.runner.run

    def run(tool, args, cwd, env=None, **kw):
        homes.append(env["HOME"])
        return real(tool, args, cwd, env, **kw)
    monkeypatch.setattr(netlist.runner, "run", run)
    cells = ["gain_stage", "lane", "pre_driver"]
    with concurrent.futures.ThreadPoolExecutor(len(cells)) as pool:
        made = list(pool.map(lambda c: netlist.netlist_cell(c, cells_dir=cells_copy, out_dir=tmp_path / "net"),
                             cells))
    assert all(p.is_file() for p in made)
    assert len(homes) == len(cells) == len(set(homes)), homes
    assert not any(Path(h).exists() for h in homes), homes


# --- ngspice (ngspice.run_one / runner) --------------------------------------------------------------------------

def test_ngspice_deck_with_a_missing_include_is_an_error_quoting_ngspice(tmp_path):
    missing = tmp_path / "no_such_stage.spice"
    job = hand.stage_op_jobs(config.corners("tt"), missing, "gain_stage", "missing-include")[0]
    msg = _one_line_error(lambda: ngspice.run_one(job))
    assert f"Could not find include file {missing}" in msg and "stage_op/tt-missing-include" in msg, msg
    with pytest.raises(DialPeakError):
        ngspice.run_all([job])


NGSPICE_RUNS = {
    "Error line, exit 0": "Circuit: stage_op\nError: unknown subckt: xdut inp inn gain_stage\nop done\n",
    "timestep too small, exit 0": "Circuit: eye\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "aborted, exit 0": "Circuit: eye\nsimulation(s) aborted\n",
    "singular matrix it could not resolve, exit 0": ("Circuit: x\nWarning: singular matrix:  check node xdut.tail\n"
                                                     "doAnalyses: iteration limit reached\n"),
    "fatal, exit 0": "ERROR: fatal error in ngspice, exit(1)\n",
}


def test_ngspice_warning_alone_is_no_problem(tmp_path):
    """A warning ngspice resolves itself (the extracted modulation bench's floating n-well ring, seen in a real run:
    gmin stepping finds the operating point) is not an error line; the run stands on its exit code and output."""
    out = "Circuit: modulation\nWarning: singular matrix:  check node xl.xout.vdd_ring\nimod = 8.2e-3\n"
    assert runner.ToolRun("ngspice", ["-b", "x.cir"], tmp_path, 0, out).problem() == ""


@pytest.mark.parametrize("case", NGSPICE_RUNS)
def test_ngspice_run_with_an_error_line_and_exit_0_is_a_problem(tmp_path, case):
    out = NGSPICE_RUNS[case]
    run = runner.ToolRun("ngspice", ["-b", "x.cir"], tmp_path, 0, out)
    p = run.problem()
    assert p and p.startswith("ngspice: '") and not run.ok, p
    assert p.split("'")[1] in out
    with pytest.raises(DialPeakError):
        run.check()


def test_runner_clean_run_passes_and_each_missing_piece_fails(tmp_path):
    clean = "Circuit: stage_op\npoint 0.5\nv(outp) = 1.234\nCHECK_DONE x\n"
    out = tmp_path / "a.raw"
    out.write_text("data")
    assert runner.ToolRun("ngspice", [], tmp_path, 0, clean, done="CHECK_DONE", outputs=[out]).problem() == ""
    assert "exited 1" in runner.ToolRun("ngspice", [], tmp_path, 1, clean).problem()
    assert "exited 139: 'no output'" in runner.ToolRun("ngspice", [], tmp_path, 139, "").problem()
    assert "ended before 'CHECK_DONE'" in runner.ToolRun("ngspice", [], tmp_path, 0, "Circuit: x\n",
                                                          done="CHECK_DONE").problem()
    assert "wrote no b.raw" in runner.ToolRun("ngspice", [], tmp_path, 0, clean, outputs=[tmp_path / "b.raw"]).problem()
    (tmp_path / "c.raw").write_text("")
    assert "wrote an empty c.raw" in runner.ToolRun("ngspice", [], tmp_path, 0, clean,
                                                    outputs=[tmp_path / "c.raw"]).problem()


# --- each tool missing from PATH -----------------------------------------------------------------------------------

MISSING_TOOL_COMMANDS = {
    "ngspice": ["bench", "modulation", "--corners", "tt"],
    "magic": ["cells", "--check", "--only", "keepalive"],
    "netgen": ["cells", "--check", "--only", "keepalive"],
    "klayout": ["cells", "--check", "--only", "keepalive"],
    "xschem": ["cells", "--check", "--only", "keepalive"],
}


@pytest.mark.parametrize("tool", runner.TOOLS)
def test_tool_missing_from_path_is_one_clear_line(tmp_path, tool):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for other in runner.TOOLS:
        if other != tool:
            (bin_dir / other).symlink_to(shutil.which(other))
    env = dict(os.environ, PATH=str(bin_dir), DIAL_PEAK_BUILD=str(tmp_path / "build"))
    r = _dial_peak(MISSING_TOOL_COMMANDS[tool], env, tmp_path)
    out = (r.stdout + r.stderr).strip()
    assert r.returncode != 0, out
    assert "Traceback" not in out, out
    assert out.splitlines() == [f"Error: {tool} not found on PATH: install it or add it to PATH"], out


@pytest.mark.parametrize("tool", runner.TOOLS)
def test_runner_with_tool_missing_is_an_error(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", str(tmp_path))
    msg = _one_line_error(lambda: runner.run(tool, ["-v"], tmp_path))
    assert msg.startswith(f"{tool} not found on PATH"), msg


def test_runner_with_a_tool_that_cannot_start_is_an_error(tmp_path, monkeypatch):
    """klayout on PATH and executable, but its interpreter is gone: a one-line error naming it, not an OSError."""
    monkeypatch.setenv("PATH", f"{_fake_bin(tmp_path, 'klayout_dead_interpreter.sh')}{os.pathsep}{os.environ['PATH']}")
    msg = _one_line_error(lambda: runner.run("klayout", ["-v"], tmp_path))
    assert "klayout" in msg, msg


def test_cells_check_with_a_tool_that_cannot_start_is_one_clear_line(tmp_path):
    env = dict(os.environ, PATH=f"{_fake_bin(tmp_path, 'klayout_dead_interpreter.sh')}{os.pathsep}{os.environ['PATH']}",
               DIAL_PEAK_BUILD=str(tmp_path / "build"))
    r = _dial_peak(["cells", "--check", "--only", "keepalive"], env, tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode != 0, out[-3000:]
    assert "Traceback" not in out, out[-3000:]
    assert any(line.startswith("Error: ") and "klayout" in line for line in r.stderr.splitlines()), out[-3000:]


# --- extracted cells in the benches (pex.subckt_text) --------------------------------------------------------------

@pytest.mark.parametrize("has_ring", [True, False], ids=["ring", "no ring node"])
def test_extracted_strap_needs_the_node_it_ties(tmp_path, monkeypatch, has_ring):
    """The lane straps out_stage's n-well ring (vdd_ring) to vdd, so the extracted subckt carries it as a port. An
    extracted netlist without that node is an error (the strap would tie nothing), never a silent extra port."""
    from dial_peak import pex
    rc = tmp_path / "out_stage_rc.spice"
    ring = "C2 vdd_ring VSUBS 43f\n" if has_ring else ""
    rc.write_text(".subckt out_stage_flat inp inn outp outn s\nC1 outp VSUBS 1f\n" + ring + ".ends\n")
    monkeypatch.setattr(pex, "extracted", lambda cell: rc)
    assert pex.strapped_labels("out_stage") == {"vdd_ring": "vdd"}
    if has_ring:
        text = pex.subckt_text("out_stage", ("vdd_ring",))
        assert ".subckt out_stage_pex inp inn outp outn s vdd_ring\n" in text
    else:
        msg = _one_line_error(lambda: pex.subckt_text("out_stage", ("vdd_ring",)))
        assert "has no node vdd_ring" in msg, msg
