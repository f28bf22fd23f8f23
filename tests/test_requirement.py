"""Every item of the requirement has the tests that build it or its entries on the open list (spec/requirement.yaml,
spec/open.yaml), in the requirement's own words; and every clause of the requirement is an item or a context line
that says why it asks nothing to be built. The requirement is read from shared/requirement.md beside the repository
(CI lays shared/ there): without it this test cannot run, and fails."""
import re
from pathlib import Path

import pytest
import yaml

from dial_peak import open_list, requirement
from dial_peak.config import DialPeakError

ROOT = Path(__file__).resolve().parents[1]
REQUIREMENT = ROOT.parent / "shared" / "requirement.md"


def requirement_text(path: Path = REQUIREMENT) -> str:
    """The customer's words: the lines quoted with '>', the marker taken off, white space folded."""
    assert path.is_file(), f"{path} is missing: the items cannot be held to the requirement"
    lines = [ln[1:].strip() for ln in path.read_text().splitlines() if ln.startswith(">")]
    assert lines, f"{path} quotes no line of the customer's"
    return fold("\n".join(lines))


def fold(text: str) -> str:
    return re.sub(r"\s+", " ", text).strip()


def clauses(path: Path = REQUIREMENT) -> list[str]:
    """Each quoted line of the requirement cut at a sentence's end, ';' or ':' (not inside 'Eq. 3' or '0.15')."""
    assert path.is_file(), f"{path} is missing"
    out = []
    for ln in path.read_text().splitlines():
        if not ln.startswith(">") or not ln[1:].strip():
            continue
        text = fold(ln[1:].lstrip("> ").removeprefix("- "))
        out += [c.strip() for c in re.split(r"(?<=[.;:])\s+(?=[^\d\s])", text) if c.strip()]
    return out


def unquoted(data: dict, text: str) -> list[str]:
    """Items' and context lines' words that the requirement does not hold."""
    return [x["says"] for x in (data.get("items") or []) + (data.get("context") or [])
            if fold(x["says"]) not in text]


def uncovered(data: dict, cls: list[str]) -> list[str]:
    """Clauses no item's or context line's words stand in (or that stand inside one of them)."""
    quotes = [fold(x["says"]) for x in (data.get("items") or []) + (data.get("context") or [])]
    return [c for c in cls if not any(q in c or c.rstrip(".;:") in q for q in quotes)]


def missing_tests(data: dict) -> list[str]:
    """built_by names whose file or test function does not exist."""
    out = []
    for item in data.get("items") or []:
        for node in item.get("built_by") or []:
            f, func = requirement.node_path(node)
            if not f.is_file() or not re.search(rf"^def {re.escape(func)}\(", f.read_text(), re.M):
                out.append(node)
    return out


@pytest.fixture(scope="module")
def data():
    return yaml.safe_load(requirement.PATH.read_text())


def test_every_item_has_a_test_or_an_open_entry(data):
    assert requirement.problems(data, {e.id for e in open_list.entries()}) == []
    assert len(requirement.items()) == len(data["items"])


def test_the_items_quote_the_requirement(data):
    assert unquoted(data, requirement_text()) == []


def test_every_clause_of_the_requirement_is_an_item_or_context(data):
    cls = clauses()
    assert len(cls) > 60, cls            # the requirement cut where it should be, not read as one line
    assert uncovered(data, cls) == []


def test_every_named_test_exists(data):
    assert missing_tests(data) == []


def test_every_entry_of_the_open_list_serves_an_item():
    named = {i for item in requirement.items() for i in item.open}
    assert [e.id for e in open_list.entries() if e.id not in named] == []


def test_test_inputs_live_in_cases_or_fixtures():
    """The requirement's rule for test inputs: what the project writes itself under tests/cases/, files from
    elsewhere under tests/fixtures/; beside them only the tests' own Python."""
    tests = ROOT / "tests"
    stray = [p.relative_to(tests) for p in tests.rglob("*") if p.is_file() and "__pycache__" not in p.parts
             and p.parts[len(tests.parts)] not in ("cases", "fixtures") and p.suffix != ".py"]
    assert stray == []


# --- the checks above fail where they must -------------------------------------------------------------------

def _item(**kw):
    return dict({"id": "x", "kind": "row", "says": "supply 1.5 V", "built_by": [], "open": []}, **kw)


@pytest.mark.parametrize("item, says", [
    (_item(), "neither a test that builds it"),
    (_item(open=["no-such-entry"]), "not on spec/open.yaml"),
    (_item(built_by=["test_lane.py::test_modulation_row"]), "built_by takes tests/"),
    (_item(kind="wish", built_by=["tests/test_lane.py::test_modulation_row"]), "a kind of"),
])
def test_an_item_without_a_test_or_entry_is_refused(item, says):
    got = requirement.problems({"items": [item]}, {"area-lane-layout"})
    assert got and says in got[0], got
    ok = _item(built_by=["tests/test_lane.py::test_modulation_row"], open=["area-lane-layout"])
    assert requirement.problems({"items": [ok]}, {"area-lane-layout"}) == []


def test_two_items_with_one_id_and_an_empty_list_are_refused():
    one = _item(built_by=["tests/test_lane.py::test_modulation_row"])
    assert any("id used twice" in p for p in requirement.problems({"items": [one, one]}, set()))
    assert requirement.problems({"items": []}, set()) == ["no items"]
    assert requirement.problems({"items": [one], "context": [{"says": "x"}]}, set())[0].startswith("context 1")


def test_a_garbled_or_missing_list_is_one_clear_error(tmp_path, monkeypatch):
    for text in ("items: [", "items: []\n"):
        bad = tmp_path / "requirement.yaml"
        bad.write_text(text)
        monkeypatch.setattr(requirement, "PATH", bad)
        requirement.items.cache_clear()
        with pytest.raises(DialPeakError, match="spec/requirement.yaml"):
            requirement.items()
    monkeypatch.setattr(requirement, "PATH", tmp_path / "none.yaml")
    requirement.items.cache_clear()
    with pytest.raises(DialPeakError, match="is missing"):
        requirement.items()
    monkeypatch.undo()
    requirement.items.cache_clear()


def test_a_quote_the_requirement_does_not_hold_is_caught(data):
    text = requirement_text()
    changed = {"items": [dict(data["items"][0], says=data["items"][0]["says"].replace("--check", "--verify"))]}
    assert unquoted(changed, text) == [changed["items"][0]["says"]]
    assert unquoted({"items": data["items"][:1]}, text) == []


def test_a_clause_no_item_quotes_is_caught(data):
    """Dropping the one item that quotes the tail fault leaves its clause uncovered; with it, covered."""
    cls = clauses()
    without = {"items": [i for i in data["items"] if i["id"] != "fault-tail"], "context": data["context"]}
    assert uncovered(without, cls) == ["tail device halved:", "the modulation row fails"]
    assert uncovered(data, cls) == []


def test_a_named_test_that_does_not_exist_is_caught(data):
    node = "tests/test_lane.py::test_modulation_row"
    assert missing_tests({"items": [_item(built_by=[node])]}) == []
    for bad in ("tests/test_lane.py::test_no_such_test", "tests/test_nothing.py::test_modulation_row"):
        assert missing_tests({"items": [_item(built_by=[bad])]}) == [bad]


def test_without_the_requirement_the_check_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        requirement_text(tmp_path / "requirement.md")
    with pytest.raises(AssertionError, match="is missing"):
        clauses(tmp_path / "requirement.md")
