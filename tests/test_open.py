"""The list of figures not yet met (spec/open.yaml): printed, shown per row by `dial-peak spec`, and the only
reason a test may xfail; nothing is skipped."""
import re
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
        assert e.row in gates.known_ids() or (e.row is None and e.state == "not built"), e.id
        assert e.where and e.limit and e.since and e.condition and e.state in open_list.STATES
        assert e.measured or not e.is_open, f"{e.id}: an open entry says what was measured"
        assert e.measured is None or e.state != "not built", f"{e.id}: an item not built has no figure"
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


def _raw(**kw):
    return dict({"id": "x", "row": "dj", "bench": "eye", "state": "open", "condition": "c", "measured": "0.2 UI",
                 "where": "w", "limit": "l", "since": "s"}, **kw)


@pytest.mark.parametrize("raw, says", [
    (_raw(row=None), "unknown row 'None'"),
    (_raw(row=None, state="not measured", measured=None), "unknown row 'None'"),
    (_raw(row="nothing", state="not built", measured=None), "unknown row 'nothing'"),
    (_raw(state="not built"), "an item not built has no measured figure"),
    (_raw(state="open", measured=None), "an open entry says what was measured"),
    (_raw(state="built"), "state must be one of"),
])
def test_a_malformed_entry_is_one_clear_error(raw, says, tmp_path, monkeypatch):
    """Only an item not built may name no row, and it carries no figure; an open entry says what was measured."""
    import yaml
    bad = tmp_path / "open.yaml"
    bad.write_text(yaml.safe_dump({"open": [raw]}))
    monkeypatch.setattr(open_list, "PATH", bad)
    open_list.entries.cache_clear()
    try:
        with pytest.raises(config.DialPeakError, match=re.escape(says)):
            open_list.entries()
        bad.write_text(yaml.safe_dump({"open": [_raw(row=None, state="not built", measured=None)]}))
        open_list.entries.cache_clear()
        assert open_list.entries()[0].row is None
    finally:
        monkeypatch.undo()
        open_list.entries.cache_clear()


def test_an_entry_not_built_excuses_no_failure(monkeypatch):
    """A 'not built' entry, with a row or without one, covers no failing check: it is not a measured miss."""
    with_row = open_list.Entry("a", "dj", "eye", "not built", "c", None, "w", "l", "s")
    no_row = open_list.Entry("b", None, "eye", "not built", "c", None, "w", "l", "s")
    monkeypatch.setattr(open_list, "entries", lambda: (with_row, no_row))
    over = gates.dj(0.2, 5e9, None, "eye", "tt", "8 mA")
    assert not over.ok and open_list.sort([over]).new_fails == [over]
    assert open_list.row_state("dj") == "not built" and open_list.row_state("power") == "met"


def test_open_command_prints_every_item_of_the_requirement_not_yet_built():
    from dial_peak import requirement
    out = CliRunner().invoke(main, ["open"], terminal_width=250)
    assert out.exit_code == 0
    todo = requirement.not_built()
    assert todo and all(f"{i.id} ({i.kind})" in out.output for i in todo)
    assert "cmd-cells-check" not in out.output        # built whole: not printed
