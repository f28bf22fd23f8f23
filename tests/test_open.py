"""The list of figures not yet met (spec/open.yaml): printed, shown per row by `dial-peak spec`, and the only
reason a test may xfail; nothing is skipped."""
import subprocess
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from dial_peak import config, gates, open_list
from dial_peak.cli import main

PROBES = Path(__file__).parent / "cases" / "open_rules"


def test_every_entry_is_complete_and_names_a_known_row():
    entries = open_list.entries()
    assert entries, "the list is read"
    for e in entries:
        assert e.row in gates.known_ids()
        assert e.where and e.limit and e.since and e.condition and e.state in open_list.STATES
        assert e.measured or not e.is_open, f"{e.id}: an open entry says what was measured"
        assert set(e.corners) <= set(config.process()["corners"]), e.id


def test_open_command_prints_every_entry():
    out = CliRunner().invoke(main, ["open"], terminal_width=250)
    assert out.exit_code == 0
    for e in open_list.entries():
        assert e.id in out.output


def test_spec_shows_each_rows_state_from_the_list():
    out = CliRunner().invoke(main, ["spec"], terminal_width=300)
    assert out.exit_code == 0
    for r in config.spec()["rows"]:
        state = open_list.row_state(r["id"])
        line = next(line for line in out.output.splitlines() if f" {r['id']} " in line)
        assert state in line, (r["id"], state)
    assert open_list.row_state("area") == "open"     # laid out whole (build --lanes 1): measured, over the row


def test_row_state_reads_the_list(monkeypatch):
    e = open_list.Entry("x", "dj", "eye", "open", "c", "0.2 UI", "w", "l", "s")
    monkeypatch.setattr(open_list, "entries", lambda: (e,))
    assert open_list.row_state("dj") == "open" and open_list.row_state("power") == "met"
    monkeypatch.setattr(open_list, "entries", lambda: (open_list.Entry("y", "dj", "eye", "not measured", "c", None, "w",
                                                                       "l", "s"),))
    assert open_list.row_state("dj") == "not measured"


def test_a_not_measured_entry_excuses_no_failure(monkeypatch):
    e = open_list.Entry("x", "power", "eye", "not measured", "c", "19 mW at 7.5 mA", "w", "l", "s", (), "8 mA")
    monkeypatch.setattr(open_list, "entries", lambda: (e,))
    over = gates.power(0.021, "eye", "tt", "8 mA, osa")
    assert not over.ok and open_list.sort([over]).new_fails == [over]


def test_a_met_entry_is_stale(monkeypatch):
    e = open_list.Entry("x", "dj", "eye", "open", "c", "0.2 UI", "w", "l", "s", ("tt",), "8 mA")
    monkeypatch.setattr(open_list, "entries", lambda: (e,))
    ok = gates.Check("f", "-", "-", "-", "-", True, "dj", "eye", "tt", "8 mA, code 9")
    other = gates.Check("f", "-", "-", "-", "-", False, "dj", "eye", "ss85", "8 mA, code 9")
    s = open_list.sort([ok, other])
    assert s.stale == [e] and s.new_fails == [other]


@pytest.mark.parametrize("probe, passes", [("probe_skip.py", False), ("probe_xfail_unlisted.py", False),
                                           ("probe_mark_unstrict.py", False), ("probe_xfail_listed.py", True)])
def test_only_listed_xfails_are_allowed(probe, passes):
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(PROBES / probe)],
                       capture_output=True, text=True, cwd=Path(__file__).parents[1], stdin=subprocess.DEVNULL)
    assert (r.returncode == 0) is passes, r.stdout[-1500:]
