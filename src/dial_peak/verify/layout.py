"""The sign-off of one layout cell: a leaf cell (cells/<cell>/<cell>.mag, `dial-peak cells --check`) or a generated
top cell (dial-peak build's <top>.mag, whose leaf cells are found in their own folders).

Steps, each a judged tool run (runner.py):
  magic    verification/magic_check.tcl DP_STEP=signoff: hierarchical LVS netlist, Magic full DRC, GDS
  klayout  the kit's KLayout deck on Magic's GDS (klayout.py)
  rc       magic_check.tcl DP_STEP=rc: the flattened R-C extraction, then held to the LVS netlist and to the
           reference's port order (extraction.py); once per R-C corner asked for (rc_styles), each checked to be
           of the style asked (the style line of the .ext Magic wrote)

Magic's count is the top's `drc listall why` after a full check of the expanded hierarchy: it holds the top's own
errors, top paint against subcell geometry, subcell against subcell, and errors inside any subcell (planted faults
of each kind, tests/test_verify_layout.py; see magic_check.tcl). Every output is written into the out folder; what
a step writes is removed first, so a failed step never leaves an old result behind."""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import config, gates
from ..config import DialPeakError
from . import extraction, klayout, magic

OUTPUTS = ("{top}.spice", "{top}_rc.spice", "{top}_rc_magic.spice", "{top}_c_magic.spice", "{top}.gds", "{top}.lyrdb")
STEPS = ("magic", "klayout", "rc")


@dataclass
class LayoutResult:
    top: str
    magic_drc: int = -1                                   # -1: Magic's DRC did not run to its count
    magic_rules: list[str] = field(default_factory=list)  # "n why" per Magic rule that fired
    klayout_drc: int = -1                                 # -1: the KLayout deck did not run whole
    klayout_rules: list[str] = field(default_factory=list)
    area_um2: float | None = None
    bbox: tuple[float, float, float, float] | None = None  # drawn extent (x1, y1, x2, y2), microns
    layout_netlist: Path | None = None                    # <out>/<top>.spice, hierarchical
    rc_netlist: Path | None = None                        # <out>/<top>_rc.spice, flattened R-C
    rc: extraction.Held | None = None                     # the R-C netlist held to the LVS netlist
    rc_corners: dict[str, "RcCorner"] = field(default_factory=dict)   # style -> its extraction (the first: rc)
    seconds: dict[str, float] = field(default_factory=dict)  # magic, klayout, rc
    problems: dict[str, str] = field(default_factory=dict)   # step -> what went wrong, the tool's line quoted

    @property
    def rc_counts(self) -> dict[str, int]:
        return self.rc.counts if self.rc else {}

    @property
    def error(self) -> str:
        return "; ".join(f"{k}: {v}" for k, v in self.problems.items())

    def checks(self, bench: str = "layout", cond: str | None = None) -> list[gates.Check]:
        """DRC on both decks (a deck that did not run whole fails, quoting why), held by the gates."""
        cond = self.top if cond is None else cond
        return [gates.drc(self.magic_drc, "Magic", bench=bench, cond=cond, problem=self.problems.get("magic", "")),
                gates.drc(self.klayout_drc, "KLayout", bench=bench, cond=cond, problem=self.problems.get("klayout", ""))]

    def extraction_check(self, bench: str = "layout", cond: str | None = None) -> gates.Check:
        return gates.extraction(self.rc, bench=bench, cond=f"{self.top}_rc.spice" if cond is None else cond,
                                problem=self.problems.get("rc", ""))

    def extraction_checks(self, bench: str = "layout") -> list[gates.Check]:
        """One extraction check per R-C corner asked for (a corner whose extraction failed fails its own)."""
        return [gates.extraction(c.held, bench=bench, cond=f"{c.netlist.name if c.netlist else self.top + '_rc.spice'}"
                                 f", {style}", problem=c.problem) for style, c in self.rc_corners.items()]

    @property
    def ok(self) -> bool:
        return (all(c.ok for c in self.checks()) and not self.problems and self.layout_netlist is not None
                and self.rc is not None and self.rc.ok)


@dataclass
class RcCorner:
    """The extraction at one R-C corner (Magic style): its netlist, held to the LVS netlist, or what went wrong."""
    style: str
    netlist: Path | None = None
    held: extraction.Held | None = None
    problem: str = ""
    rebuilt: extraction.Rebuilt | None = None      # the capacitances taken from the lumped extraction

    @property
    def ok(self) -> bool:
        return not self.problem and self.held is not None and self.held.ok


def rc_path(out: Path, top: str, style: str) -> Path:
    """Where the extraction in `style` is written: the nominal one <out>/<top>_rc.spice (the sign-off's), any other
    <out>/rc-<tag>/<top>_rc.spice."""
    tag = config.rc_tag(style)
    return Path(out) / (f"{top}_rc.spice" if tag == "nom" else f"rc-{tag}/{top}_rc.spice")


def signoff(top: str, out: Path, paths: list[Path] = (), threads: int = 1, steps: tuple[str, ...] = STEPS,
            src: Path | None = None, ref: tuple[Path, str] | None = None,
            rc_styles: tuple[str, ...] | None = None,
            rc_drive: list[tuple[str, str, float, float]] = ()) -> LayoutResult:
    """Sign off <src>/<top>.mag (src: default out), whose subcells are found in `paths` (Magic `addpath`, in this
    order); outputs into out. `steps`: all three for a sign-off; a check that needs only some of them (an LVS
    compare, DRC alone) names those (Magic's step always runs: it writes the LVS netlist and the GDS). `ref`: (netlist, cell) whose .subckt line
    the R-C netlist's ports must follow (default: the layout's own LVS netlist). `rc_styles`: the R-C corners to
    extract (default: the nominal one alone); the nominal one is always among them, first: it is the sign-off's.
    `rc_drive`: drive points (net, layer, x, y um) for the nets that are no port, so that extresist gives them R
    too; each becomes a port label of the flattened copy only, and is taken off the netlist's .subckt line again."""
    out = Path(out).resolve()
    src = Path(src).resolve() if src else out
    paths = [Path(p).resolve() for p in paths]
    r = LayoutResult(top)
    if not (src / f"{top}.mag").is_file():
        r.problems["magic"] = f"no {top}.mag in {src}"
        return r
    for p in paths:
        if not p.is_dir():
            r.problems["magic"] = f"leaf cell folder {p} is missing"
            return r
        if re.search(r"\s", str(p)):
            raise DialPeakError(f"leaf cell folder '{p}' has white space in its path (Magic's DP_PATHS is a list)")
    out.mkdir(parents=True, exist_ok=True)
    for pattern in OUTPUTS:
        (out / pattern.format(top=top)).unlink(missing_ok=True)

    t0 = time.time()
    run = magic.check_step("signoff", top, out, src, out / "signoff_magic.log", paths)
    r.seconds["magic"] = time.time() - t0
    drc = magic.drc_count(run.output)
    r.magic_rules = drc.rules
    if p := run.problem() or drc.problem:
        r.problems["magic"] = p
    else:
        r.magic_drc = drc.count
    r.area_um2, r.bbox = magic.area_bbox(run.output)
    spice = out / f"{top}.spice"
    if run.ok and spice.is_file() and re.search(rf"^\.subckt {re.escape(top)}\b", spice.read_text(), re.M):
        r.layout_netlist = spice
    elif "magic" not in r.problems:
        r.problems["magic"] = f"Magic wrote no LVS netlist of {top}"

    if "klayout" in steps:
        t0 = time.time()
        k = klayout.drc(out / f"{top}.gds", top, out, threads)
        r.seconds["klayout"] = time.time() - t0
        r.klayout_rules = sorted(set(k.categories))
        if k.problem:
            r.problems["klayout"] = k.problem
        else:
            r.klayout_drc = k.count
    if "rc" in steps:
        t0 = time.time()
        nominal = config.rc_style(config.corners("tt")[0])
        styles = [nominal] + [s for s in dict.fromkeys(rc_styles or ()) if s != nominal]
        for style in styles:
            r.rc_corners[style] = _rc(r, top, out, src, paths, ref, style, rc_drive)
        first = r.rc_corners[nominal]
        r.rc, r.rc_netlist = first.held, first.netlist
        bad = [f"{s}: {c.problem}" if s != nominal else c.problem for s, c in r.rc_corners.items() if c.problem]
        if bad:
            r.problems["rc"] = "; ".join(bad)
        r.seconds["rc"] = time.time() - t0
    return r


def extracted_style(ext: Path) -> str | None:
    """The extraction style named by the `style` line of a .ext file Magic wrote (None: no such line or file)."""
    if not Path(ext).is_file():
        return None
    m = re.search(r"^style (\S+)\s*$", Path(ext).read_text(), re.M)
    return m.group(1) if m else None


DRIVE_INDEX = 1000          # port numbers of the drive-point labels, above any cell's own


def drive_script(points, path: Path) -> Path:
    """Magic Tcl: a point label on each drive point, made a port (extresist's drive point for that net)."""
    lines = ["# drive points for extresist, one port label a net (dial-peak build; the flattened copy only)"]
    for k, (net, layer, x, y) in enumerate(points):
        if not re.fullmatch(r"[A-Za-z_][\w.]*", net) or not re.fullmatch(r"\w+", layer):
            raise DialPeakError(f"drive point {net} on {layer}: not a name Magic can take")
        lines += [f"box {x}um {y}um {x}um {y}um", f"label {net} c {layer}", f"port make {DRIVE_INDEX + k} n"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def undrive(rc: Path, top: str, nets: list[str], need_r: bool = True) -> str:
    """Take the drive-point ports off the R-C netlist's .subckt line (they are the lane's inner nets again) and
    check that each of those nets got resistors; '' or what is wrong."""
    text = rc.read_text()
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt {re.escape(top)}_flat (.*)$", joined, re.M)
    if not m:
        return f"no .subckt {top}_flat in {rc.name}"
    pins = m.group(1).split()
    missing = [n for n in nets if n not in pins]
    if missing:
        return f"drive points that did not become ports: {' '.join(missing)}"
    with_r = {x for f in (ln.split() for ln in joined.splitlines()) if f and f[0][0] in "Rr" and len(f) == 4
              for x in f[1:3]}
    bare = [n for n in nets if n not in with_r]
    if need_r and bare:
        return f"nets with a drive point but no resistor: {' '.join(bare)}"
    keep = [p for p in pins if p not in set(nets)]
    joined = joined.replace(m.group(0), f".subckt {top}_flat {' '.join(keep)}", 1)
    rc.write_text(joined)
    return ""


def _rc(r: LayoutResult, top: str, out: Path, src: Path, paths: list[Path], ref, style: str,
        drive=()) -> RcCorner:
    rc = rc_path(out, top, style)
    where = rc.parent
    where.mkdir(parents=True, exist_ok=True)
    for old in (rc, where / f"{top}_rc_magic.spice", where / f"{top}_c_magic.spice"):
        old.unlink(missing_ok=True)
    if (where / "rc").exists():
        shutil.rmtree(where / "rc")
    c = RcCorner(style)
    log = where / ("signoff_rc.log" if where == out else "rc.log")
    script = drive_script(drive, where / "rc_drive.tcl") if drive else None
    run = magic.check_step("rc", top, where, src, log, paths, style=style, drive=script)
    if p := run.problem():
        # Seen on a shorted top: extresist ends Magic (segmentation fault) with nothing more on its log.
        c.problem = p
        return c
    raw, lumped = where / f"{top}_rc_magic.spice", where / f"{top}_c_magic.spice"
    if not raw.is_file() or not lumped.is_file():
        c.problem = f"Magic wrote no R-C netlist (see {log})"
        return c
    got = extracted_style(where / "rc" / f"{top}_flat.ext")
    if got != style:
        c.problem = f"the R-C netlist was extracted in style {got or '(none named)'}, not {style}"
        return c
    for n in (raw, lumped):
        if drive and (p := undrive(n, top, [d[0] for d in drive], need_r=n is raw)):
            c.problem = p
            return c
    for n in (raw, lumped):
        if p := extraction.read(n).problem:
            c.problem = p
            return c
    try:
        c.rebuilt = extraction.rebuild(raw, lumped, rc)
    except DialPeakError as e:
        c.problem = e.message
        return c
    c.netlist = rc
    if r.layout_netlist is None:
        c.problem = "no LVS netlist to hold the R-C netlist to"
        return c
    ref_path, ref_cell = ref or (r.layout_netlist, top)
    c.held = extraction.hold(rc, r.layout_netlist, top, ref_path, ref_cell, where / "rc_held")
    if not c.held.ok:
        c.problem = "; ".join(c.held.problems)
    return c


def render_png(gds: Path, png: Path) -> Path | None:
    """A picture of the layout (kit layer colours, every level of the hierarchy) for a person to look at."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        return None
    return klayout.render_png(gds, Path(png).resolve(), gds.parent)
