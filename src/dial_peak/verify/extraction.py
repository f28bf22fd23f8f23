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

from ..config import DialPeakError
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
    try:
        text = lvs.join_continuations(path.read_text())
    except (OSError, UnicodeDecodeError) as e:
        r.problem = f"{path.name} cannot be read ({type(e).__name__}: {e})"
        return r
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


class _Merge:
    """Nodes joined into one (union-find); a joined set is named by one of its `named` nodes where it holds one."""

    def __init__(self, named: set[str]):
        self.parent: dict[str, str] = {}
        self.named = named

    def find(self, x: str) -> str:
        p = self.parent
        p.setdefault(x, x)
        while p[x] != x:
            p[x] = p[p[x]]
            x = p[x]
        return x

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            if rb in self.named and ra not in self.named:
                ra, rb = rb, ra
            self.parent[rb] = ra


def shorted(rc: RcNetlist, dst: Path) -> Path:
    """A copy of the R-C netlist with every parasitic resistor shorted (its two nodes one net, named by a port when
    it holds one) and the capacitors left out: the circuit as LVS sees it."""
    merged = _Merge(set(rc.ports))
    for a, b in rc.resistors:
        merged.join(a, b)
    find = merged.find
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


def hold(rc_path: Path, lvs_netlist: Path, cell: str, ref: Path, ref_cell: str, out: Path,
         need: tuple[str, ...] = ("resistors", "capacitors")) -> Held:
    """The R-C netlist (`.subckt <cell>_flat` or `<cell>`) against the LVS netlist of the same layout (cell) and the
    port order of the reference (`.subckt ref_cell` of ref). Work files and netgen's report go into out. need: the
    kinds of parasitic it must hold (an extraction both; a variant with a kind taken out on purpose, less)."""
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
    for kind in need:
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


# --- reading the parasitics: each net's capacitance, the netlist the benches simulate -----------------------------

SUB_NODE = re.compile(r"^(.+)\.[tn]\d+$")     # extresist's sub-nodes of a net: <net>.t<k> (terminals), .n<k>


def _value(text: str) -> float:
    m = C_VALUE.match(text)
    if not m:
        raise ValueError(text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(text[:len(text) - len(m.group(3) or "")]) * scale.get((m.group(3) or "").lower(), 1.0)


def _elements(path: Path) -> tuple[RcNetlist, list[list[str]]]:
    """The R-C netlist read whole (read()'s checks), and its lines' fields in order."""
    rc = read(path)
    if rc.problem:
        raise DialPeakError(f"R-C netlist: {rc.problem}")
    text = lvs.join_continuations(Path(path).read_text())
    return rc, [line.split(" $ ")[0].split() for line in text.splitlines()]


def _model_at(f: list[str]) -> int:
    """Index of a device line's model name (its nodes are the fields before it)."""
    return next(i for i, x in enumerate(f) if i and x.startswith(lvs.PRIMITIVE))


def _mos_nodes(fields: list[list[str]]):
    """(drain, gate, source, body) node of every four-terminal device instance of a netlist's fields."""
    for f in fields:
        if not f or f[0][0] not in "Xx":
            continue
        nodes = f[1:_model_at(f)]
        if len(nodes) == 4:
            yield tuple(nodes)


def net_names(fields: list[list[str]]) -> dict[str, str]:
    """node -> its net: extresist names the nodes of a net's R network <net>.t<k> (device terminals) and
    <net>.n<k>, and drops the '#' of a generated name (a_9998_27230# -> a_9998_27230.t3), so the net is the node's
    name without that suffix and without a trailing '#'. (No pin of the lane's cells is named t<k> or n<k>.)"""
    nodes = set()
    for f in fields:
        if f and f[0][0] in "RrCc" and len(f) == 4:
            nodes.update(f[1:3])
        elif f and f[0][0] in "Xx":
            nodes.update(f[1:_model_at(f)])
    out = {}
    for n in nodes:
        m = SUB_NODE.match(n)
        out[n] = (m.group(1) if m else n).rstrip("#")
    return out


@dataclass
class Account:
    """What an R-C netlist holds, counted from its lines (the figures docs/extraction.md gives)."""
    devices: int
    resistors: int
    capacitors: int
    negative: int                     # capacitors of negative value
    nodes: int                        # distinct nodes of devices, resistors and capacitors
    nets: int                         # nets (a net's sub-nodes folded in, net_names)
    with_r: int                       # nets with at least one resistor
    with_inner: int                   # nets with a sub-node of extresist's network between terminals (<net>.n<k>)

    def line(self) -> str:
        return (f"{self.devices} devices, {self.resistors} resistors, {self.capacitors} capacitors "
                f"({self.negative} negative), {self.nodes} nodes; {self.nets} nets, {self.with_r} with resistors, "
                f"{self.with_inner} with inner nodes")


def account(path: Path) -> Account:
    """The R-C netlist's counts (read()'s checks first: an unreadable line is an error, never a count)."""
    rc, fields = _elements(path)
    of = net_names(fields)
    nodes, with_r, neg, caps = set(), set(), 0, 0
    for f in fields:
        if f and f[0][0] in "Rr" and len(f) == 4:
            nodes.update(f[1:3])
            with_r.add(of[f[1]])
        elif f and f[0][0] in "Cc" and len(f) == 4:
            nodes.update(f[1:3])
            caps += 1
            neg += _value(f[3]) < 0
        elif f and f[0][0] in "Xx":
            nodes.update(f[1:_model_at(f)])
    inner = {of[n] for n in nodes if re.match(r"^.+\.n\d+$", n)}
    return Account(len(rc.devices), len(rc.resistors), caps, neg, len(nodes), len(set(of[n] for n in nodes)),
                   len(with_r), len(inner))


@dataclass
class NetC:
    """A net's extracted capacitance (F): to every other net, by name; `ground` is the substrate's net."""
    net: str
    to: dict[str, float]
    ground: str = "vss"

    @property
    def total(self) -> float:
        return sum(self.to.values())

    @property
    def to_ground(self) -> float:
        return self.to.get(self.ground, 0.0)

    @property
    def coupling(self) -> float:
        return self.total - self.to_ground

    def largest(self, n: int = 3) -> list[tuple[str, float]]:
        """The n nets it couples to most (the ground net apart), largest first."""
        return sorted(((k, v) for k, v in self.to.items() if k != self.ground), key=lambda kv: -kv[1])[:n]


def net_capacitance(path: Path, nets: list[str], ground: str = "vss") -> dict[str, NetC]:
    """Each named net's capacitance from an R-C netlist: every capacitor with one end on the net (any of its
    sub-nodes), summed by the net at its other end. A net the netlist does not hold is an error."""
    rc, fields = _elements(path)
    of = net_names(fields)
    known = set(of.values())
    for n in nets:
        if n not in known:
            raise DialPeakError(f"{Path(path).name}: no net {n}")
    out = {n: NetC(n, {}, ground) for n in nets}
    for f in fields:
        if not f or f[0][0] not in "Cc" or len(f) != 4:
            continue
        a, b, v = of[f[1]], of[f[2]], _value(f[3])
        if a == b:
            continue
        for here, there in ((a, b), (b, a)):
            if here in out:
                out[here].to[there] = out[here].to.get(there, 0.0) + v
    return out


@dataclass
class Simplified:
    path: Path
    counts: dict[str, int]            # devices, resistors, capacitors, nodes after
    before: dict[str, int]            # the same, before
    shorted: int                      # resistors below r_short merged
    dropped: int                      # capacitors below c_min (and those left across one node) dropped


def simplify(src: Path, dst: Path, r_short: float, c_min: float, keep: tuple[str, ...] = (),
             apart: tuple[str, ...] = ()) -> Simplified:
    """The netlist the benches simulate: every parasitic resistor below r_short ohm shorted (its two nodes merged,
    named by the net's own node or a port where one is among them), every capacitor below c_min farad (in size)
    dropped, and a capacitor whose ends the merging joined dropped. Devices and nets are untouched: a parasitic
    resistor joins two nodes of one net. `keep`: nodes never merged away (ports). `apart`: nets whose resistors are
    never shorted, whatever their value (a net named here that the netlist does not hold is an error)."""
    rc, fields = _elements(src)
    of = net_names(fields)
    if missing := sorted(set(apart) - set(of.values())):
        raise DialPeakError(f"{Path(src).name}: no net {', '.join(missing)} to keep apart")
    merged = _Merge(set(rc.ports) | set(keep) | {n for n, net in of.items() if n == net})
    find = merged.find
    apart_set = set(apart)
    short = lambda f: _value(f[3]) < r_short and of[f[1]] not in apart_set
    shorted = 0
    for f in fields:
        if f and f[0][0] in "Rr" and len(f) == 4 and short(f):
            merged.join(f[1], f[2])
            shorted += 1
    lines, dropped, nodes = [], 0, set()
    counts = {"devices": 0, "resistors": 0, "capacitors": 0}
    text = lvs.join_continuations(Path(src).read_text())
    for line, f in zip(text.splitlines(), fields):
        if f and f[0][0] in "Rr" and len(f) == 4:
            if short(f):
                continue
            a, b = find(f[1]), find(f[2])
            if a == b:                          # in parallel with a shorted path: carries nothing
                continue
            lines.append(f"{f[0]} {a} {b} {f[3]}")
            counts["resistors"] += 1
            nodes.update((a, b))
        elif f and f[0][0] in "Cc" and len(f) == 4:
            a, b = find(f[1]), find(f[2])
            if a == b or abs(_value(f[3])) < c_min:
                dropped += 1
                continue
            lines.append(f"{f[0]} {a} {b} {f[3]}")
            counts["capacitors"] += 1
            nodes.update((a, b))
        elif f and f[0][0] in "Xx":
            k = _model_at(f)
            g = [f[0], *(find(x) for x in f[1:k]), *f[k:]]
            lines.append(" ".join(g))
            counts["devices"] += 1
            nodes.update(g[1:k])
        else:
            lines.append(line)
    counts["nodes"] = len(nodes)
    before_nodes = {x for f in fields if f and f[0][0] in "RrCcXx"
                    for x in (f[1:3] if f[0][0] in "RrCc" else f[1:_model_at(f)])}
    before = dict(rc.counts(), nodes=len(before_nodes))
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    return Simplified(Path(dst), counts, before, shorted, dropped)


@dataclass
class Reduced:
    path: Path
    counts: dict[str, int]            # devices, resistors, capacitors, nodes after
    before: dict[str, int]            # the same, before
    eliminated: int                   # nodes taken out
    kept_fast: int                    # nodes fast enough to go that stayed for their fill-in (max_degree)


def reduce(src: Path, dst: Path, tau_max: float, max_degree: int, keep: tuple[str, ...] = ()) -> Reduced:
    """The R-C network reduced by time constant (TICER's quick-node elimination): a node that no device, port or
    `keep` names and that is not its net's own named node, whose time constant C/G (the magnitudes of its
    capacitors over the conductance of its resistors) is below tau_max, is taken out. Its resistors become the
    star-mesh resistors between its resistive neighbours (g_i g_k / G: exact at DC), and each of its capacitors is
    shared among those neighbours in proportion to their conductance (the part that lands on the capacitor's own far
    end is dropped). Nodes go in order of fewest resistive neighbours first, each judged as the network stands then;
    one with more than max_degree resistive neighbours stays (its fill-in, up to max_degree^2 / 2 resistors, bounded).
    Parallel resistors and capacitors between two nodes are written as one. Devices and nets are untouched: a
    resistor only ever joins two nodes of one net, before and after."""
    import heapq
    rc, fields = _elements(src)
    of = net_names(fields)
    pinned = set(rc.ports) | set(keep) | {n for n, net in of.items() if n == net}
    g: dict[str, dict[str, float]] = {}
    c: dict[str, dict[str, float]] = {}
    other, before_nodes = [], set()
    counts0 = {"devices": 0, "resistors": 0, "capacitors": 0}

    def add(table, a, b, v):
        if a == b:
            return
        table.setdefault(a, {})
        table.setdefault(b, {})
        table[a][b] = table[a].get(b, 0.0) + v
        table[b][a] = table[b].get(a, 0.0) + v

    text = lvs.join_continuations(Path(src).read_text())
    for line, f in zip(text.splitlines(), fields):
        if f and f[0][0] in "Rr" and len(f) == 4:
            add(g, f[1], f[2], 1.0 / _value(f[3]))
            counts0["resistors"] += 1
            before_nodes.update(f[1:3])
        elif f and f[0][0] in "Cc" and len(f) == 4:
            add(c, f[1], f[2], _value(f[3]))
            counts0["capacitors"] += 1
            before_nodes.update(f[1:3])
        elif f and f[0][0] in "Xx":
            k = _model_at(f)
            pinned.update(f[1:k])
            before_nodes.update(f[1:k])
            counts0["devices"] += 1
            other.append(line)
        else:
            other.append(line)
    if not tau_max > 0 or max_degree < 1:
        raise DialPeakError(f"reduce: the time-constant limit must be > 0 s and the degree at least 1 "
                            f"({tau_max:g} s, {max_degree})")

    def tau(n):
        gs = sum(g.get(n, {}).values())
        return sum(abs(v) for v in c.get(n, {}).values()) / gs if gs > 0 else float("inf")

    heap = [(len(g[n]), n) for n in g if n not in pinned]
    heapq.heapify(heap)
    gone, fast_kept = set(), set()
    while heap:
        deg, n = heapq.heappop(heap)
        if n in gone or deg != len(g.get(n, {})):
            continue                                 # stale entry: the node's neighbours changed since
        if not tau(n) < tau_max:
            continue
        if deg > max_degree:
            fast_kept.add(n)
            continue
        fast_kept.discard(n)
        nb = g.pop(n)
        caps = c.pop(n, {})
        total = sum(nb.values())
        for a in nb:
            del g[a][n]
        for a in caps:
            del c[a][n]
        names = sorted(nb)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                add(g, a, b, nb[a] * nb[b] / total)
        for far, v in caps.items():
            for a in names:
                add(c, a, far, v * nb[a] / total)
        gone.add(n)
        for a in names:
            if a not in pinned:
                heapq.heappush(heap, (len(g[a]), a))
    at_end = [i for i, line in enumerate(other) if line.split()[:1] == [".ends"]]
    if len(at_end) != 1:
        raise DialPeakError(f"reduce: {Path(src).name} holds {len(at_end)} .ends lines, not one")
    lines, tail, nodes = other[:at_end[0]], other[at_end[0]:], set()
    counts = {"devices": counts0["devices"], "resistors": 0, "capacitors": 0}
    for kind, table in (("R", g), ("C", c)):
        k = 0
        for a in sorted(table):
            for b, v in sorted(table[a].items()):
                if a < b and v != 0:
                    k += 1
                    lines.append(f"{kind}t{k} {a} {b} {1.0 / v if kind == 'R' else v:.6g}")
                    nodes.update((a, b))
        counts["resistors" if kind == "R" else "capacitors"] = k
    for f in fields:
        if f and f[0][0] in "Xx":
            nodes.update(f[1:_model_at(f)])
    lines += tail
    counts["nodes"] = len(nodes)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    return Reduced(Path(dst), counts, dict(counts0, nodes=len(before_nodes)), len(gone), len(fast_kept))


# --- the capacitances of the R-C netlist, from Magic's lumped extraction --------------------------------------------

def pair_capacitance(path: Path) -> dict[tuple[str, str], float]:
    """Capacitance (F) between every two nets of a netlist, the nets' sub-nodes folded in (net_names); a
    capacitor within one net is left out."""
    _, fields = _elements(path)
    of = net_names(fields)
    out: dict[tuple[str, str], float] = {}
    for f in fields:
        if f and f[0][0] in "Cc" and len(f) == 4:
            a, b = of[f[1]], of[f[2]]
            if a != b:
                k = (a, b) if a < b else (b, a)
                out[k] = out.get(k, 0.0) + _value(f[3])
    return out


@dataclass
class Rebuilt:
    path: Path
    pairs: int                # net pairs with capacitance
    scaled: int               # pairs whose distributed capacitors were scaled to the lumped value
    added: int                # pairs the R-C netlist had lost (or held only of the other sign), added at main nodes
    dropped: int              # capacitors of pairs the lumped extraction does not have, or within one net
    folded: int               # capacitors of the other sign than their pair's lumped value, left out (the pair's
                              # value is carried by its capacitors of the same sign)
    rc_total: float           # F, all capacitance of the R-C netlist as Magic wrote it
    lumped_total: float       # F, all capacitance of the lumped extraction (the rebuilt netlist's total)


def rebuild(rc_path: Path, lumped_path: Path, dst: Path) -> Rebuilt:
    """The R-C netlist with Magic's lumped capacitances: extresist's resistor network, each net pair's capacitors
    scaled so their sum is the lumped extraction's capacitance between the two nets, and the pairs the R-C netlist
    lost added between the nets' main nodes (the node named as the net, or the sub-node with most capacitance).

    Magic 8.3's extresist moves a net's coupling capacitance onto its ground capacitance while ext2spice keeps the
    coupling capacitors too (counted twice), and drops the coupling capacitors of a net whose node it renames
    (magic issue 550): on the lane, 6.2 pF in all against the lumped 3.65 pF, a1p to vss 72.8 fF against 2.5 fF,
    s to the modulation DAC 0 against 65.5 fF. extresist's spreading of a net's ground capacitance along its
    resistors is kept; its sum is not.

    extresist also splits a net's ground capacitance tile by tile after the coupling to the nets above and beside
    it has been taken out tile by tile, so a tile that another net shields gets a negative share: on the lane, 35
    of the 37 sub-node capacitors of the modulation DAC's MSB switch-source node to vss are negative (-73.9 fF
    against +86.5 fF on two tiles; the lumped value is +12.6 fF), and 11 more single ones on other nets
    (docs/extraction.md). A negative capacitor to ground is no circuit: each pair's lumped value is spread over
    its capacitors of the same sign only, in their proportion; the others are left out (`folded`)."""
    rc, fields = _elements(rc_path)
    _, lfields = _elements(lumped_path)
    if set(rc.ports) != set(read(lumped_path).ports):
        raise DialPeakError(f"{Path(rc_path).name} and {Path(lumped_path).name} have other ports")
    of, lof = net_names(fields), net_names(lfields)
    target = pair_capacitance(lumped_path)
    have = {k: v for k, v in pair_capacitance(rc_path).items() if v != 0.0}
    unknown = {n for k in target for n in k} - set(of.values())
    if unknown:
        raise DialPeakError(f"{Path(rc_path).name}: nets of the lumped extraction it lacks: {' '.join(sorted(unknown))}")

    def pair(f):
        a, b = of[f[1]], of[f[2]]
        return a, b, ((a, b) if a < b else (b, a))
    # each pair's capacitors of its lumped value's sign, summed: what that value is spread over
    same: dict[tuple[str, str], float] = {}
    for f in fields:
        if f and f[0][0] in "Cc" and len(f) == 4:
            a, b, k = pair(f)
            if a != b and k in target and _value(f[3]) * target[k] > 0:
                same[k] = same.get(k, 0.0) + _value(f[3])
    # each net's main node: the node named as the net, else its node with the most capacitance
    weight: dict[str, float] = {}
    for f in fields:
        if f and f[0][0] in "Cc" and len(f) == 4:
            for n in f[1:3]:
                weight[n] = weight.get(n, 0.0) + abs(_value(f[3]))
    main: dict[str, str] = {}
    for node, net in of.items():
        if node == net:
            main[net] = node
        elif main.get(net) != net and weight.get(node, 0.0) >= weight.get(main.get(net, ""), -1.0):
            main[net] = node
    text = lvs.join_continuations(Path(rc_path).read_text())
    lines, dropped, folded = [], 0, 0
    lost = sorted(k for k in target if k not in same)       # a pair of no capacitance is written as 0f, as Magic
    for line, f in zip(text.splitlines(), fields):
        if f and f[0][0] in "Cc" and len(f) == 4:
            a, b, k = pair(f)
            v = _value(f[3])
            if a == b or k not in target or target[k] == 0.0:
                dropped += 1
            elif k not in same or v * target[k] <= 0:
                folded += 1
            else:
                lines.append(f"{f[0]} {f[1]} {f[2]} {v * target[k] / same[k] * 1e15:.6g}f")
        elif f and f[0].lower() == ".ends":
            for i, k in enumerate(lost):
                lines.append(f"Clumped{i} {main[k[0]]} {main[k[1]]} {target[k] * 1e15:.6g}f")
            lines.append(line)
        else:
            lines.append(line)
    Path(dst).write_text("\n".join(lines) + "\n")
    return Rebuilt(Path(dst), len(target), len(same), len(lost), dropped, folded,
                   sum(have.values()), sum(target.values()))


@dataclass
class Shunt:
    """One resistor of a net's network against the rest of that network between its two nodes."""
    name: str
    a: str
    b: str
    ohm: float
    rest_ohm: float                   # the rest of the net's resistor network between a and b (inf: none)

    @property
    def share(self) -> float:
        """The part of a current between a and b that this resistor carries."""
        return 1.0 if self.rest_ohm == float("inf") else self.rest_ohm / (self.ohm + self.rest_ohm)


def between(resistors, a_nodes, b_nodes) -> float:
    """The resistance of a resistor network (resistors: (node, node, ohm)) between the nodes of a_nodes, joined, and
    those of b_nodes, joined: its Laplacian solved with b grounded and 1 A into a. inf where no path joins them;
    a resistor of 0 ohm or less joins its two nodes."""
    import numpy as np
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu
    merged = _Merge(set())
    for x, y, ohm in resistors:
        if ohm <= 0:
            merged.join(x, y)
    a_set, b_set = {merged.find(x) for x in a_nodes}, {merged.find(x) for x in b_nodes}
    if not a_set or not b_set:
        raise DialPeakError("a resistance between no nodes")
    if a_set & b_set:
        return 0.0
    name = lambda x: "A" if x in a_set else "B" if x in b_set else x
    nodes = {"A", "B"} | {name(merged.find(n)) for x, y, _ in resistors for n in (x, y)}
    index = {n: i for i, n in enumerate(sorted(nodes))}
    rows, cols, vals = [], [], []
    for x, y, ohm in resistors:
        i, j = index[name(merged.find(x))], index[name(merged.find(y))]
        if ohm <= 0 or i == j:
            continue
        g = 1.0 / ohm
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    n = len(index)
    lap = coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsr()
    _, part = connected_components(lap, directed=False)
    if part[index["A"]] != part[index["B"]]:
        return float("inf")
    keep = [k for k in range(n) if part[k] == part[index["B"]] and k != index["B"]]
    rhs = np.zeros(len(keep))
    rhs[keep.index(index["A"])] = 1.0
    return float(splu(lap[keep][:, keep].tocsc()).solve(rhs)[keep.index(index["A"])])


def shunts(path: Path, net: str, above_ohm: float) -> list[Shunt]:
    """Each resistor of `net` above `above_ohm`, with the resistance the rest of the net's resistor network shows
    between its two nodes (the network solved with that resistor taken out, between). Largest first."""
    _, fields = _elements(path)
    of = net_names(fields)
    if net not in set(of.values()):
        raise DialPeakError(f"{Path(path).name}: no net {net}")
    res = [(f[0], f[1], f[2], _value(f[3])) for f in fields
           if f and f[0][0] in "Rr" and len(f) == 4 and of[f[1]] == net]
    return [Shunt(name, a, b, ohm, between([(x, y, r) for n2, x, y, r in res if n2 != name], {a}, {b}))
            for name, a, b, ohm in sorted((r for r in res if r[3] > above_ohm), key=lambda r: -r[3])]


# --- the series resistance into each signal device's gate -------------------------------------------------------

@dataclass
class GateR:
    """One device of the R-C netlist (its fingers grouped by gate net and channel nets) and the resistance of its
    gate net's resistor network between the device's gate terminals, joined, and the net's drive: every other
    terminal of a device on that net (the stage before's drains and the loads) and the net's port, joined."""
    gate: str
    channel: tuple[str, str]
    fingers: int
    ohm: float

    @property
    def name(self) -> str:
        return f"gate {self.gate} (channel {'/'.join(self.channel)}, {self.fingers} fingers)"


def gate_resistance(path: Path, gate_nets) -> list[GateR]:
    """Every device whose gate is on one of `gate_nets`, with its gate resistance (GateR). Magic's extresist gives
    each finger's gate terminal a node of its own (<net>.t<k>) joined to the finger's contacts through the poly;
    the fingers of one device are driven together, so they are joined here and the network solved once. A gate
    net that holds no such device, or a device cut off from the drive, is an error: never a zero."""
    rc, fields = _elements(path)
    of = net_names(fields)
    gate_nets = list(gate_nets)
    groups: dict[tuple, list[str]] = {}
    drive: dict[str, set[str]] = {n: set() for n in gate_nets}
    for d, g, s, b in _mos_nodes(fields):
        if of[g] in drive:
            groups.setdefault((of[g], tuple(sorted((of[d], of[s])))), []).append(g)
        for x in (d, s, b):
            if of[x] in drive:
                drive[of[x]].add(x)
    for n in gate_nets:
        if n in rc.ports:
            drive[n].add(n)
        if not any(k[0] == n for k in groups):
            raise DialPeakError(f"{Path(path).name}: no device has its gate on {n}")
        if not drive[n]:
            raise DialPeakError(f"{Path(path).name}: net {n} has no drive (no port, no other device terminal)")
    res = [(f[1], f[2], _value(f[3])) for f in fields if f and f[0][0] in "Rr" and len(f) == 4 and of[f[1]] in drive]
    out = []
    for (net, channel), gates in sorted(groups.items()):
        ohm = between([r for r in res if of[r[0]] == net], gates, drive[net])
        if ohm == float("inf"):
            raise DialPeakError(f"{Path(path).name}: the gate of {net} ({'/'.join(channel)}) reaches no drive "
                                "through its net's resistors")
        out.append(GateR(net, channel, len(gates), ohm))
    return out


def signal_gates(ref: Path, top: str, devices: dict[str, list[str]]) -> dict[str, str]:
    """gate net -> '<instance>.<pin>' for each gate pin `devices` names (cell -> its signal devices' gate pins) of
    every instance of those cells in `top`, read from the self-contained netlist ref (the leaves' subckts and the
    top's); a cell checked alone (top is one of the cells) gives its own pins. A top with none is an error."""
    if top in devices:
        return {p: f"{top}.{p}" for p in devices[top]}
    text = lvs.join_continuations(Path(ref).read_text())
    blocks = {m.group(1): (m.group(2).split(), m.group(3)) for m in
              re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text, re.M | re.S | re.I)}
    if top not in blocks:
        raise DialPeakError(f"{Path(ref).name}: no .subckt {top}")
    out = {}
    for line in blocks[top][1].splitlines():
        f = [x for x in line.split() if "=" not in x]
        if not f or f[0][0] not in "xX" or f[-1] not in devices:
            continue
        pins = [p for p in blocks[f[-1]][0] if "=" not in p] if f[-1] in blocks else []
        if len(pins) != len(f) - 2:
            raise DialPeakError(f"{Path(ref).name}: {f[0]} ({f[-1]}) does not match its subckt's pins")
        for p in devices[f[-1]]:
            out[f[1 + pins.index(p)]] = f"{f[0]}.{p}"
    if not out:
        raise DialPeakError(f"{Path(ref).name}: {top} holds no instance of {', '.join(devices)}")
    return out


def gate_checks(rc_netlist: Path | None, ref: Path, top: str, bench: str = "layout", corner: str = "",
                rc_style: str = "") -> list:
    """gates.gate_resistance for each signal device of the R-C netlist (spec.yaml gates.gate_resistance: the cells
    and pins), each check's condition naming the R-C corner (rc_style) when given. A netlist that cannot be read, a
    gate net with no device or no drive, fails as one check."""
    from .. import gates
    devices = gates.gate_spec("gate_resistance")["devices"]
    at = f", R-C {rc_style}" if rc_style else ""
    try:
        if rc_netlist is None:
            raise DialPeakError("no R-C netlist")
        nets = signal_gates(ref, top, devices)
        found = gate_resistance(rc_netlist, nets)
    except DialPeakError as e:
        return [gates.gate_resistance(None, bench, corner, f"{top}{at}", problem=str(e))]
    return [gates.gate_resistance(g.ohm, bench, corner, f"{nets[g.gate]} on {g.gate}, {g.fingers} fingers{at}")
            for g in found]


def drive_to_load(rc_path: Path, nets: list[str]) -> dict[str, float]:
    """Each net's drive-to-load resistance in an R-C netlist: its resistor network between its drain and source
    terminals, joined, and its gate terminals, joined (0 where it holds no resistor). A net with no drive or no
    load, or whose load reaches no drive, is an error."""
    _, fields = _elements(rc_path)
    of = net_names(fields)
    drive: dict[str, set] = {}
    load: dict[str, set] = {}
    for d, gt, s, _ in _mos_nodes(fields):
        load.setdefault(of[gt], set()).add(gt)
        for x in (d, s):
            drive.setdefault(of[x], set()).add(x)
    res: dict[str, list] = {}
    for f in fields:
        if f and f[0][0] in "Rr" and len(f) == 4:
            res.setdefault(of[f[1]], []).append((f[1], f[2], _value(f[3])))
    out = {}
    for net in nets:
        if not drive.get(net) or not load.get(net):
            raise DialPeakError(f"{Path(rc_path).name}: net {net} has no {'drive' if not drive.get(net) else 'load'}")
        r = between(res.get(net, []), drive[net], load[net]) if res.get(net) else 0.0
        if r == float("inf"):
            raise DialPeakError(f"{Path(rc_path).name}: {net}'s load reaches no drive through its resistors")
        out[net] = r
    return out


@dataclass
class CornerNetlist:
    """The R-C netlist a sign-off corner's gate checks read: its paired R-C corner (Magic style), the netlist's
    path (None: there is none), and why there is none."""
    style: str
    path: Path | None
    problem: str = ""


def corner_gate_checks(netlists: dict[str, CornerNetlist], ref: Path, top: str, bench: str = "layout") -> list:
    """gate_checks at every sign-off corner (corner name -> CornerNetlist), on that corner's paired R-C netlist:
    each check names its corner (Check.corner) and its R-C corner (cond). A corner without a netlist, or whose
    netlist cannot be read or solved, fails as one check that says why; no corner is skipped and none stands in
    for another (each is held on its own: no worst over corners is taken). No corner at all fails too."""
    from .. import gates
    if not netlists:
        return [gates.gate_resistance(None, bench, "", top, problem="no sign-off corner to hold it at")]
    out = []
    for corner, n in netlists.items():
        if n.path is None:
            out.append(gates.gate_resistance(None, bench, corner, f"{top}, R-C {n.style}",
                                             problem=n.problem or f"no R-C netlist at {n.style}"))
        else:
            out += gate_checks(n.path, ref, top, bench, corner, rc_style=n.style)
    return out
