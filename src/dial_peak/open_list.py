"""The one list of what is not yet met, not yet measured or not yet built: spec/open.yaml.

Each entry names the row it concerns (a spec row id or a bench figure of spec.yaml's `gates`; null only for an
item not built that no row holds), the bench, the corners and the condition, what was measured and where, the
limit and since when. A failing check matches an entry when row and bench are equal, its corner is one of the
entry's corners (or the entry names none) and its condition starts with the entry's (or the entry names none).
State 'open': measured and unmet; 'not measured': the figure has not been measured under the row's conditions
(`measured` then says what is known, or is null); 'not built': a command, size, view, bench form or next-release
item of the requirement that nothing builds yet (spec/requirement.yaml lists every item with its test or its
entry here). CI prints the list on every run; the main job exits non-zero only for a failing figure that is not
on it; a test fails on an open entry whose figure is met (stale).
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cache

import yaml

from .config import SPEC_DIR, DialPeakError
from .gates import Check, known_ids

PATH = SPEC_DIR / "open.yaml"
FIELDS = ("id", "row", "bench", "state", "condition", "measured", "where", "limit", "since")
STATES = ("open", "not measured", "not built")


@dataclass(frozen=True)
class Entry:
    id: str
    row: str | None       # None: an item not built that no row holds
    bench: str
    state: str            # 'open', 'not measured' or 'not built'
    condition: str        # prose: what is not met, under which conditions
    measured: str | None  # what was measured (None: nothing yet)
    where: str            # the run that measured it (command, corner, temperature, code)
    limit: str
    since: str
    corners: tuple[str, ...] = ()
    cond: str = ""        # the checks' condition prefix it covers ("" = any)

    @property
    def is_open(self) -> bool:
        """Measured and unmet (as opposed to not yet measured under the row's conditions)."""
        return self.state == "open"

    def covers(self, c: Check) -> bool:
        return (self.row is not None and c.row == self.row and c.bench == self.bench and (not self.corners or c.corner in self.corners)
                and c.cond.startswith(self.cond))


@cache
def entries() -> tuple[Entry, ...]:
    data = yaml.safe_load(PATH.read_text()) or {}
    out = []
    for raw in data.get("open", []):
        missing = [f for f in FIELDS if f not in raw]
        if missing:
            raise DialPeakError(f"spec/open.yaml: entry {raw.get('id', '?')} lacks {', '.join(missing)}")
        if raw["row"] not in known_ids() and not (raw["row"] is None and raw["state"] == "not built"):
            raise DialPeakError(f"spec/open.yaml: entry {raw['id']} names unknown row '{raw['row']}' (null only for "
                                "an item not built)")
        if raw["state"] not in STATES or (raw["state"] == "open" and raw["measured"] is None):
            raise DialPeakError(f"spec/open.yaml: entry {raw['id']}: state must be one of {STATES}, "
                                "and an open entry says what was measured")
        if raw["state"] == "not built" and raw["measured"] is not None:
            raise DialPeakError(f"spec/open.yaml: entry {raw['id']}: an item not built has no measured figure")
        out.append(Entry(raw["id"], raw["row"], raw["bench"], raw["state"], raw["condition"],
                         None if raw["measured"] is None else str(raw["measured"]), raw["where"], str(raw["limit"]),
                         str(raw["since"]), tuple(raw.get("corners", ())), raw.get("cond", "")))
    ids = [e.id for e in out]
    if len(set(ids)) != len(ids):
        raise DialPeakError("spec/open.yaml: entry ids must be unique")
    return tuple(out)


def by_id(entry_id: str) -> Entry:
    for e in entries():
        if e.id == entry_id:
            return e
    raise KeyError(entry_id)


def covering(c: Check) -> Entry | None:
    """The open entry that records this failing check. A 'not measured' entry excuses no failure: a figure that
    fails under related conditions is a new failure, not a missing measurement."""
    return next((e for e in entries() if e.is_open and e.covers(c)), None)


def row_state(row_id: str) -> str:
    """'open' (measured, unmet), 'not measured', 'not built' (every entry naming it is of an item not built), or
    'met' (no entry names it)."""
    mine = [e for e in entries() if e.row == row_id]
    if any(e.is_open for e in mine):
        return "open"
    if any(e.state == "not measured" for e in mine):
        return "not measured"
    return "not built" if mine else "met"


@dataclass
class Sorted:
    passed: list[Check]
    open_fails: list[tuple[Check, Entry]]     # failing, and on the list
    new_fails: list[Check]                    # failing, not on the list: these fail a run
    stale: list[Entry]                        # open entries whose every covered check passed


def sort(checks: list[Check]) -> Sorted:
    passed, open_fails, new_fails = [], [], []
    for c in checks:
        if c.ok:
            passed.append(c)
        elif (e := covering(c)) is not None:
            open_fails.append((c, e))
        else:
            new_fails.append(c)
    covered = {}
    for c in checks:
        for e in entries():
            if e.is_open and e.covers(c):
                covered.setdefault(e.id, []).append(c.ok)
    stale = [by_id(i) for i, oks in covered.items() if all(oks)]
    return Sorted(passed, open_fails, new_fails, stale)
