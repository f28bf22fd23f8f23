"""The R-C netlist of an extraction, read whole and held to the circuit it was extracted from.

read() accepts only what Magic's ext2spice writes for an R-C extraction: comment lines, one `.subckt`, device
lines (X, kit devices, with their sizes), parasitic resistors (R a b value) and capacitors (C a b value), `.ends`;
any other line is a failure naming it. hold() then asks of it:

  devices  as many kit devices as the LVS netlist holds, its hierarchy flattened
  nets     with every parasitic resistor shorted and the capacitors left out, netgen matches it uniquely against
           the LVS netlist (so every net of the LVS netlist is there, joined to the same device pins, and none is
           split or merged by the extraction)
  ports    its .subckt line lists the reference's pins by name and position (what the extracted benches connect by)
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import lvs

# A parasitic's value, with an optional exponent or SPICE scale suffix (ext2spice writes 386.286 for ohms and
# 0.72778f for farads). A resistor is positive; a coupling capacitor may be negative (Magic's extraction writes a
# few small negative ones where its shielding correction exceeds the coupling, e.g. ai_load's
# 'C10 g4 w_206_200# -3.32242f').
R_VALUE = re.compile(r"^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkgt])?$", re.I)
C_VALUE = re.compile(r"^-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkgt])?$", re.I)


@dataclass
class RcNetlist:
    path: Path
    cell: str = ""
    ports: tuple[str, ...] = ()
    devices: list[list[str]] = field(default_factory=list)      # X line fields
    resistors: list[tuple[str, str]] = field(default_factory=list)
    capacitors: int = 0
    problem: str = ""

    def counts(self) -> dict[str, int]:
        return {"devices": len(self.devices), "resistors": len(self.resistors), "capacitors": self.capacitors}


def read(path: Path) -> RcNetlist:
    path = Path(path)
    r = RcNetlist(path)
    if not path.is_file():
        r.problem = f"no R-C netlist ({path.name})"
        return r
    text = lvs.join_continuations(path.read_text())
    state = "before"
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split(" $ ")[0].split()         # ext2spice's trailing comments: "C18 a b 43f $ **FLOATING"
        if not f or f[0].startswith("*"):
            continue
        head = f[0].lower()
        if head == ".subckt" and state == "before" and len(f) >= 2:
            r.cell, r.ports, state = f[1], tuple(x for x in f[2:] if "=" not in x), "in"
        elif head == ".ends" and state == "in":
            state = "after"
        elif head == ".end" and state == "after":
            state = "end"
        elif state == "in" and head[0] == "x":
            nodes = [x for x in f[1:] if "=" not in x]
            if len(nodes) < 3 or not nodes[-1].startswith(lvs.PRIMITIVE) or len(nodes) == len(f) - 1:
                r.problem = f"{path.name} line {n}: unreadable device line '{line.strip()[:80]}'"
                return r
            r.devices.append(f)
        elif state == "in" and head[0] == "r" and len(f) == 4 and R_VALUE.match(f[3]):
            r.resistors.append((f[1], f[2]))
        elif state == "in" and head[0] == "c" and len(f) == 4 and C_VALUE.match(f[3]):
            r.capacitors += 1
        else:
            r.problem = f"{path.name} line {n}: a line the R-C reader does not know: '{line.strip()[:80]}'"
            return r
    if state not in ("after", "end"):
        r.problem = f"{path.name}: {'no .subckt' if state == 'before' else 'no .ends: the netlist is cut short'}"
    return r


def flat_device_count(text: str, cell: str) -> int | None:
    """Kit devices under `.subckt cell` of a hierarchical netlist, every subcell expanded; None if not defined."""
    text = lvs.join_continuations(text)
    blocks = {m.group(1): m.group(2) for m in
              re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text, re.M | re.S | re.I)}
    memo: dict[str, int] = {}

    def count(c: str) -> int:
        if c not in memo:
            memo[c] = 0
            n = 0
            for line in blocks[c].splitlines():
                f = [x for x in line.split() if "=" not in x]
                if not f or f[0][0] not in "xXmM":
                    continue
                sub = f[-1]
                n += count(sub) if sub in blocks else 1
            memo[c] = n
        return memo[c]
    return count(cell) if cell in blocks else None


def shorted(rc: RcNetlist, dst: Path) -> Path:
    """A copy of the R-C netlist with every parasitic resistor shorted (its two nodes one net, named by a port when
    it holds one) and the capacitors left out: the circuit as LVS sees it."""
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    ports = set(rc.ports)
    for a, b in rc.resistors:
        ra, rb = find(a), find(b)
        if ra != rb:
            if rb in ports and ra not in ports:
                ra, rb = rb, ra
            parent[rb] = ra
    lines = [f"* {rc.path.name} with its parasitic resistors shorted and capacitors left out (dial-peak verify)",
             f".subckt {rc.cell} {' '.join(rc.ports)}"]
    for f in rc.devices:
        lines.append(" ".join([f[0], *(find(x) if "=" not in x and not x.startswith(lvs.PRIMITIVE) else x
                                       for x in f[1:])]))
    lines += [".ends", ""]
    Path(dst).write_text("\n".join(lines))
    return Path(dst)


@dataclass
class Held:
    counts: dict[str, int]            # devices, resistors, capacitors of the R-C netlist
    lvs_devices: int | None           # devices of the LVS netlist, flattened
    problems: list[str]

    @property
    def ok(self) -> bool:
        return not self.problems


def hold(rc_path: Path, lvs_netlist: Path, cell: str, ref: Path, ref_cell: str, out: Path) -> Held:
    """The R-C netlist (`.subckt <cell>_flat` or `<cell>`) against the LVS netlist of the same layout (cell) and the
    port order of the reference (`.subckt ref_cell` of ref). Work files and netgen's report go into out."""
    rc = read(rc_path)
    if rc.problem:
        return Held({}, None, [rc.problem])
    problems = []
    if rc.cell not in (cell, f"{cell}_flat"):
        problems.append(f"R-C netlist is of cell {rc.cell}, not {cell}")
    if not Path(lvs_netlist).is_file():
        return Held(rc.counts(), None, [f"no LVS netlist ({Path(lvs_netlist).name})"])
    want = flat_device_count(Path(lvs_netlist).read_text(), cell)
    if want is None:
        problems.append(f"no .subckt {cell} in {Path(lvs_netlist).name}")
    elif len(rc.devices) != want:
        problems.append(f"R-C netlist has {len(rc.devices)} devices, the LVS netlist {want}")
    for kind in ("resistors", "capacitors"):
        if rc.counts()[kind] == 0:
            problems.append(f"R-C netlist has no {kind}")
    if p := lvs.pin_order(rc_path, rc.cell, ref, ref_cell):
        problems.append(p)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    short = shorted(rc, out / f"{rc.cell}_shorted.spice")
    v = lvs.compare(short, rc.cell, lvs_netlist, cell, out / "lvs")
    if v != lvs.MATCH and not v.startswith("pin order"):     # names differ (<cell>_flat): the order is held above
        problems.append(f"R-C netlist, resistors shorted, against the LVS netlist: {v}")
    return Held(rc.counts(), want, problems)
