"""xschem batch netlisting of the hand-drawn cells into the build folder."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import tempfile
import threading
from pathlib import Path

from .config import BUILD_DIR, CELLS_DIR, DialPeakError, design, write_whole
from .verify import runner

_locks: dict[Path, threading.Lock] = {}
_locks_lock = threading.Lock()
_digests: dict[tuple, str] = {}


def _lock(path: Path) -> threading.Lock:
    with _locks_lock:
        return _locks.setdefault(path, threading.Lock())


def _digest(path: Path) -> str:
    st = path.stat()
    memo = (str(path), st.st_size, st.st_mtime_ns)
    if memo not in _digests:
        _digests[memo] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[memo]


def source_key(cell: str, lvs: bool, cells_dir: Path) -> str:
    """What a netlist is made from: every schematic and symbol under cells_dir and its xschemrc (names and
    contents), the form (simulation or LVS), the kit xschemrc points at, and the xschem executable."""
    exe = Path(runner.require("xschem")).resolve()
    h = hashlib.sha256(f"{cell}\0{lvs}\0{os.environ.get('PDK_ROOT', '')}\0{exe}\0{exe.stat().st_mtime_ns}".encode())
    for f in sorted(cells_dir.rglob("*")):
        if f.is_file() and (f.suffix in (".sch", ".sym") or f.name == "xschemrc"):
            h.update(f"\0{f.relative_to(cells_dir)}\0{_digest(f)}".encode())
    return h.hexdigest()


def netlist_cell(cell: str, lvs: bool = False, cells_dir: Path = CELLS_DIR, out_dir: Path | None = None) -> Path:
    """Netlist <cells_dir>/<cell>/<cell>.sch; a real .subckt either way (simulation or LVS form).
    cells_dir: another copy of cells/ (a planted fault is netlisted from a temporary copy, never from cells/)."""
    sch = cells_dir / cell / f"{cell}.sch"
    if not sch.is_file():
        raise DialPeakError(f"no schematic for cell '{cell}' ({sch})")
    out_dir = out_dir or BUILD_DIR / "netlist" / ("lvs" if lvs else "sim")
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.spice"
    with _lock(out.resolve()):
        key = source_key(cell, lvs, cells_dir)
        stamp = out.with_name(out.name + ".key")       # the sources the netlist there was made from
        if out.is_file() and stamp.is_file() and stamp.read_text().strip() == key:
            return out                                  # made from these very sources: not netlisted twice
        stamp.unlink(missing_ok=True)
        made = _netlist(cell, lvs, cells_dir, sch, out_dir, out)
        stamp.write_text(key + "\n")
        return made


def _netlist(cell: str, lvs: bool, cells_dir: Path, sch: Path, out_dir: Path, out: Path) -> Path:
    out.unlink(missing_ok=True)
    tcl = "set lvs_netlist 1" if lvs else "set top_is_subckt 1"
    # xschem sets up ~/.xschem on its first start; two starts on one fresh HOME race there and one exits 1
    # with nothing printed (reproduced with three netlists side by side on new HOMEs: 5 of 90 exited 1).
    # Each run gets a HOME of its own, out of the user's home, removed afterwards.
    homes = BUILD_DIR / "xschem_home"
    homes.mkdir(parents=True, exist_ok=True)
    home = Path(tempfile.mkdtemp(prefix=f"{cell}.", dir=homes))
    log = out_dir / f"{cell}.xschem.log"
    try:
        res = runner.run("xschem", ["-n", "-s", "-q", "-x", "--rcfile", cells_dir / "xschemrc", "--tcl", tcl,
                                    "-o", out_dir, sch], sch.parent, {"HOME": str(home)}, log=log, outputs=[out])
    finally:
        shutil.rmtree(home, ignore_errors=True)
    if p := res.problem():
        out.unlink(missing_ok=True)
        raise DialPeakError(f"xschem could not netlist {sch.name}: {p}")
    text = out.read_text()
    for bad in ("IS MISSING", "IS NOT DEFINED"):
        if bad in text:
            line = next(ln for ln in text.splitlines() if bad in ln)
            out.unlink()
            raise DialPeakError(f"xschem could not netlist {sch.name}: '{line.strip()}' (log: {log})")
    if not re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.M):
        out.unlink()
        raise DialPeakError(f"xschem's netlist of {sch.name} has no '.subckt {cell}' (log: {log})")
    # A subcell whose schematic xschem could not find is written as an empty .subckt, exit 0, nothing logged.
    for name, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends\b", text.replace("\n+", " "), re.M | re.S):
        if not any(ln.strip() and not ln.lstrip().startswith(("*", ".")) for ln in body.splitlines()):
            out.unlink()
            raise DialPeakError(f"xschem's netlist of {sch.name}: .subckt {name} is empty (its schematic is "
                                f"missing or holds nothing; log: {log})")
    return out


def _variant(netlist: Path, suffix: str, edit) -> Path:
    """A copy of a hierarchical netlist with every device line passed through edit(fields) -> line, and every
    subckt renamed <name><suffix> so the copy can sit in one deck beside the original."""
    text = netlist.read_text().replace("\n+", " ")
    names = set(re.findall(r"^\.subckt (\S+)", text, flags=re.M))
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f:
            out.append(line)
        elif f[0] == ".subckt" and f[1] in names:
            out.append(" ".join([f[0], f[1] + suffix] + f[2:]))
        elif f[0][0] in "xX" and f[-1] in names:
            out.append(" ".join(f[:-1] + [f[-1] + suffix]))
        elif f[0][0] in "xX":
            out.append(edit(f))
        else:
            out.append(line)
    return write_whole(netlist.with_name(f"{netlist.stem}{suffix}.spice"), "\n".join(out) + "\n")


def without_gate_resistor(netlist: Path, devices: tuple[str, ...] = ("XM5", "XM6")) -> Path:
    """Bench reference 'without peaking': the triode pfets replaced by 0 V shorts (drain to source).

    The load gate then sits at VDD and the load is the plain 1/gm source follower, the RC case of Eq. 3.
    Only benches use this copy (subckts renamed *_nopeak); the cells are never changed.
    """
    def edit(f):
        return f"V{f[0][1:]}short {f[1]} {f[3]} 0" if f[0] in devices else " ".join(f)
    return _variant(netlist, "_nopeak", edit)


def with_bodies_grounded(netlist: Path, devices: tuple[str, ...] = ("XM1", "XM2", "XM3", "XM4")) -> Path:
    """Hand-analysis reference: the same stage with pair and load bodies on ground (no isolated p-well)."""
    def edit(f):
        if f[0] in devices:
            f = f[:4] + ["0"] + f[5:]
        return " ".join(f)
    return _variant(netlist, "_gndbody", edit)


# --- the triode pfets' orientation (issue 35) -------------------------------------------------------------------------
# The triode pfet that sets a stage's peaking (triode_res: between the follower's gate g3/g4 and the stage output
# sp/sn, gate on Vctrl) carries no DC current, so its Vds is 0 at the operating point. BSIM4 orders source and drain
# by the sign of Vds and splits the channel charge unevenly between them, so at Vds = 0 the side that gets the larger
# share, and with it every small-signal response through the load, is set by the sign of a numerical residue.
# A bench that linearises the lane forces it: in a copy of the netlist, beside each triode pfet, a source of
# TRIODE_FORCE_V behind TRIODE_FORCE_R from the stage output to the follower's gate (sign +1, 'gate high': the gate
# side sits above the output) or the other way (-1, 'gate low'). While the triode conducts that is TRIODE_FORCE_A
# through it, tens of microvolts across its few kohm: far above the residue, far below any signal; 10 Mohm beside a
# few kohm moves no response. A triode that is off (a fault tying its gate high) leaves the follower's gate at most
# TRIODE_FORCE_V from the output, where a bare current source would drive the floating node to any voltage.

TRIODE_FORCE_V = 0.1
TRIODE_FORCE_R = 10e6
TRIODE_FORCE_A = TRIODE_FORCE_V / TRIODE_FORCE_R
TRIODE_WAYS = {"gate high": +1, "gate low": -1}
_FOLLOWER_GATE = re.compile(r"^(.*_)?g[34]$")     # the follower's gate net: g3/g4 in triode_res, x<k>_g3 extracted


def _net_of(node: str) -> str:
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def oriented_text(text: str, sign: int, gates: set[str]) -> str:
    """The lane netlist with a forcing source beside each triode pfet (model sky130_fd_pr__pfet_01v8, drain or
    source on a follower's gate net; its gate is Vctrl, or whatever a planted fault tied it to): Vorient<k> lifts a
    node orient<k> TRIODE_FORCE_V above the other terminal (sign +1) or below it (-1), and Rorient<k> joins that node
    to the gate-side terminal, so TRIODE_FORCE_A flows into the gate side (+1) or out of it (-1) while the triode
    conducts; one pair a triode (its fingers, extracted one device line each, share it: placed at the first finger's
    nodes). Every follower gate net named in
    `gates` must have its triode found, and no other (else an error: a netlist whose triodes are not all seen is not
    measured). A pfet with neither drain nor source on a follower gate (the MOS capacitors on vctrl) is no triode
    and is left alone."""
    if sign not in (-1, 1):
        raise DialPeakError(f"triode orientation {sign}: +1 (gate high) or -1 (gate low)")
    out, done = [], {}
    statements: list[list[str]] = []            # each statement with its '+' continuation lines
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    for lines in statements:
        out += lines
        f = " ".join([lines[0]] + [ln[1:] for ln in lines[1:]]).split()
        if not f or f[0][0] not in "Xx" or "sky130_fd_pr__pfet_01v8" not in f:
            continue
        nodes = f[1:f.index("sky130_fd_pr__pfet_01v8")]
        if len(nodes) != 4:
            continue
        d, s = nodes[0], nodes[2]
        gate_side = [n for n in (d, s) if _FOLLOWER_GATE.match(_net_of(n))]
        if not gate_side:
            continue
        if len(gate_side) != 1:
            raise DialPeakError(f"triode {f[0]}: both its drain and source on a follower gate")
        g = gate_side[0]
        other = s if g == d else d
        key = (_net_of(g), _net_of(other))
        if key in done:
            continue
        done[key] = len(done) + 1
        k = done[key]
        out += [f"Vorient{k} orient{k} {other} {sign * TRIODE_FORCE_V:g}",
                f"Rorient{k} orient{k} {g} {TRIODE_FORCE_R:g}"]
    found = {g for g, _ in done}
    if found != set(gates) or len(done) != len(gates):
        raise DialPeakError(f"triodes found on {sorted(found)} ({len(done)}), expected one on each of {sorted(gates)}")
    return "\n".join(out) + "\n"


def triode_gates(level: str) -> set[str]:
    """The follower gate nets a lane netlist of that level holds: the schematic lane defines triode_res once (one
    triode a side, in every stage); the extracted lane is flat (x<k>_g3, x<k>_g4 for each of the stages)."""
    if level == "schematic":
        return {"g3", "g4"}
    if level != "extracted":
        raise DialPeakError(f"lane level '{level}': schematic or extracted")
    return {f"x{k}_g{j}" for k in range(1, design()["stages"] + 1) for j in (3, 4)}


def oriented(lane: Path, sign: int, level: str, dst: Path | None = None) -> Path:
    """A copy of a lane netlist with its triode pfets' orientation forced (oriented_text); default place: beside the
    netlist, <stem>_gate_high / _gate_low."""
    dst = dst or lane.with_name(f"{lane.stem}_{'gate_high' if sign > 0 else 'gate_low'}.spice")
    dst.parent.mkdir(parents=True, exist_ok=True)
    return write_whole(dst, oriented_text(lane.read_text(), sign, triode_gates(level)))


def ac_oriented(lane: Path, level: str) -> Path:
    """The lane netlist a small-signal bench linearises: its triode pfets forced the way spec/design.yaml
    ac_triode_orientation names."""
    way = design()["ac_triode_orientation"]
    if way not in TRIODE_WAYS:
        raise DialPeakError(f"spec/design.yaml ac_triode_orientation '{way}': one of {', '.join(TRIODE_WAYS)}")
    return oriented(lane, TRIODE_WAYS[way], level)
