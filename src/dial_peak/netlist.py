"""xschem batch netlisting of the hand-drawn cells into the build folder."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .config import BUILD_DIR, CELLS_DIR, DialPeakError, pdk_file, require_tool


def netlist_cell(cell: str, lvs: bool = False) -> Path:
    """Netlist cells/<cell>/<cell>.sch; a real .subckt either way (simulation or LVS form)."""
    sch = CELLS_DIR / cell / f"{cell}.sch"
    if not sch.is_file():
        raise DialPeakError(f"no schematic for cell '{cell}' ({sch})")
    xschem = require_tool("xschem")
    out_dir = BUILD_DIR / "netlist" / ("lvs" if lvs else "sim")
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.spice"
    tcl = "set lvs_netlist 1" if lvs else "set top_is_subckt 1"
    home = BUILD_DIR / "xschem_home"  # xschem writes ~/.xschem; keep it out of the user's home
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    cmd = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(pdk_file("xschemrc")),
           "--tcl", tcl, "-o", str(out_dir), str(sch)]
    res = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=sch.parent)
    text = out.read_text() if out.is_file() else ""
    if res.returncode != 0 or ".subckt" not in text or "IS MISSING" in text:
        raise DialPeakError(f"xschem failed to netlist {sch.name} (see {out})")
    return out


def without_gate_resistor(netlist: Path, devices: tuple[str, ...] = ("XM5", "XM6")) -> Path:
    """Bench reference 'without peaking': the triode pfets replaced by 0 V shorts (drain to source).

    The load gate then sits at VDD and the load is the plain 1/gm source follower, the RC case of Eq. 3.
    Only benches use this copy; the cell itself is never changed.
    """
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    out = []
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name in devices:
            d, _g, s = line.split()[1:4]
            out.append(f"V{name[1:]}short {d} {s} 0")
        else:
            out.append(line)
    text = "\n".join(out) + "\n"
    text = re.sub(r"\.subckt (\S+)", r".subckt \1_nopeak", text, count=1)
    dst = netlist.with_name(netlist.stem + "_nopeak.spice")
    dst.write_text(text)
    return dst


def _device_lines(netlist: Path) -> tuple[str, list[str]]:
    text = netlist.read_text().replace("\n+", " ")
    return text, text.splitlines()


def with_bodies_grounded(netlist: Path, devices: tuple[str, ...] = ("XM1", "XM2", "XM3", "XM4")) -> Path:
    """Hand-analysis reference: the same stage with pair and load bodies on vss (no isolated p-well)."""
    _text, lines = _device_lines(netlist)
    out = []
    for line in lines:
        f = line.split()
        if f and f[0] in devices:
            f[4] = "vss"
            line = " ".join(f)
        out.append(line)
    text = re.sub(r"\.subckt (\S+)", r".subckt \1_gndbody", "\n".join(out) + "\n", count=1)
    dst = netlist.with_name(netlist.stem + "_gndbody.spice")
    dst.write_text(text)
    return dst


def subset(netlist: Path, keep: tuple[str, ...], name: str) -> Path:
    """A sub-circuit with only some of the cell's devices (same pins, same sizes): e.g. the load half alone."""
    _text, lines = _device_lines(netlist)
    out = []
    for line in lines:
        f = line.split()
        if not f or f[0].startswith(("*", ".")) or f[0] in keep:
            out.append(line)
    text = re.sub(r"\.subckt (\S+)", f".subckt {name}", "\n".join(out) + "\n", count=1)
    dst = netlist.with_name(f"{name}.spice")
    dst.write_text(text)
    return dst
