"""xschem batch netlisting of the hand-drawn cells into the build folder."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import tempfile
import threading
from pathlib import Path

from .config import BUILD_DIR, CELLS_DIR, DialPeakError, write_whole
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
