"""Every item of the requirement and where it stands: spec/requirement.yaml.

Each item quotes the requirement's words (`says`) and names the tests that build it (`built_by`) and, where any part
of it is not met, measured or built, its entries on the open list (`open`, spec/open.yaml). Read whole and held
here: ids unique, every item with a test or an entry, every entry it names on the list. The quotes against the
requirement itself, the named tests against tests/, and the requirement's every clause against the items are held
by tests/test_requirement.py (the requirement lives beside the repository, not in it)."""
from __future__ import annotations

from dataclasses import dataclass
from functools import cache
from pathlib import Path

import yaml

from . import open_list
from .config import SPEC_DIR, DialPeakError

PATH = SPEC_DIR / "requirement.yaml"
KINDS = ("command", "size", "cell", "compiler", "milestone", "row", "trim", "view", "bench", "fault", "next release",
         "files", "ci")


@dataclass(frozen=True)
class Item:
    id: str
    kind: str
    says: str                       # the requirement's words
    built_by: tuple[str, ...]       # tests/<file>.py::<test function>
    open: tuple[str, ...]           # ids of spec/open.yaml
    note: str = ""


def problems(data: dict, open_ids: set[str]) -> list[str]:
    """What is wrong with a requirement list (data as read from YAML): [] when every item is whole."""
    out = []
    items = data.get("items") if isinstance(data, dict) else None
    if not items:
        return ["no items"]
    seen = set()
    for k, raw in enumerate(items):
        if not isinstance(raw, dict):
            out.append(f"item {k + 1} is not a mapping")
            continue
        name = raw.get("id") or f"item {k + 1}"
        if not raw.get("id") or not raw.get("says") or raw.get("kind") not in KINDS:
            out.append(f"{name}: needs an id, the requirement's words (says) and a kind of {', '.join(KINDS)}")
        if name in seen:
            out.append(f"{name}: id used twice")
        seen.add(name)
        built, opened = raw.get("built_by") or [], raw.get("open") or []
        if not built and not opened:
            out.append(f"{name}: neither a test that builds it (built_by) nor an entry of spec/open.yaml (open)")
        if unknown := [i for i in opened if i not in open_ids]:
            out.append(f"{name}: open names {', '.join(unknown)}, not on spec/open.yaml")
        if bad := [t for t in built if not isinstance(t, str) or not t.startswith("tests/") or "::" not in t]:
            out.append(f"{name}: built_by takes tests/<file>.py::<test>, not {bad}")
    for k, raw in enumerate(data.get("context") or []):
        if not isinstance(raw, dict) or not raw.get("says") or not raw.get("why"):
            out.append(f"context {k + 1}: needs the requirement's words (says) and why it asks nothing to be built")
    return out


@cache
def items() -> tuple[Item, ...]:
    if not PATH.is_file():
        raise DialPeakError(f"{PATH} is missing: every item of the requirement is listed there")
    try:
        data = yaml.safe_load(PATH.read_text())
    except yaml.YAMLError as e:
        raise DialPeakError(f"spec/requirement.yaml does not read as YAML ({e})")
    if p := problems(data, {e.id for e in open_list.entries()}):
        raise DialPeakError("spec/requirement.yaml: " + "; ".join(p))
    return tuple(Item(r["id"], r["kind"], r["says"], tuple(r.get("built_by") or ()), tuple(r.get("open") or ()),
                      r.get("note", "")) for r in data["items"])


def context() -> list[dict]:
    return list((yaml.safe_load(PATH.read_text()) or {}).get("context") or [])


def not_built() -> list[Item]:
    """The items any part of which the open list holds: not met, not measured or not built."""
    return [i for i in items() if i.open]


def node_path(node: str) -> tuple[Path, str]:
    """tests/<file>.py::<function> -> (the file under the repository, the function's name)."""
    f, func = node.split("::", 1)
    return SPEC_DIR.parent / f, func.split("[", 1)[0]
