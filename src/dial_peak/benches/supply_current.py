"""supply current: the DC current each leaf instance of the lane draws from vdd and returns to vss (deck:
benches/supply_op), what the layout's supply straps must carry (issue 15).

The lane is the generated top with a 0 V probe on every instance pin on vdd / vss (compile/spice_top.write_probed_top,
simulation subckts of the leaf cells), run with `.op` at modulation, peaking and offset codes 15 (each DAC's largest current) and the input held at a static '1', with the stated OSA load. An instance's vdd current is the sum over
its pins on vdd (stages 2-4's triode_res also has its sources sp / sn there), its vss current the sum over its pins on
vss. Two sanity sums per corner: the instances' vdd currents against the current the supply delivers into the lane's
vdd pin, and their vss currents against what leaves the lane's vss pin (the vdd pin, rref and the two outputs' load
currents all return through it).
"""
from __future__ import annotations

from rich.console import Console
from rich.table import Table

from .. import ngspice
from ..compile import spice_top, structure
from ..config import BUILD_DIR, DialPeakError
from .lane import code_sources, common_params

# The codes that draw the most: modulation 15 (Imod 8.2-8.4 mA), peaking 15 and offset +15 (their DACs' largest
# currents, 0.075 and 0.026 mA at tt).
PCODE, MCODE, OCODE = 15, 15, 15
console = Console(stderr=True)


def probe_key(probe: spice_top.SupplyProbe) -> str:
    """The name the deck prints the probe's current under (the top is instantiated as XL)."""
    return f"i(v.xl.{probe.source.lower()})"


def jobs(corners, lane: structure.Lane | None = None) -> tuple[list[ngspice.Job], list[spice_top.SupplyProbe]]:
    lane = lane or structure.lane()
    top = spice_top.write_probed_top(lane, BUILD_DIR / "netlist" / "probed")
    probes = spice_top.supply_probes(lane)
    p = dict(common_params(), LANE=top, TOP=top.stem, MCODE=MCODE, PCODE=PCODE, OCODE=OCODE,
             CODE_SOURCES=code_sources(PCODE, MCODE, OCODE),
             PRINT_PROBES="\n".join(f"print {probe_key(pr)}" for pr in probes))
    return [ngspice.Job("supply_op", c.name, p, c) for c in corners], probes


def measure(result: ngspice.Result, probes: list[spice_top.SupplyProbe], lane: structure.Lane) -> dict:
    """One corner: per instance {"vdd": mA, "vss": mA} (signed as the probes read: > 0 drawn from vdd / returned to
    vss; 0 for an instance with no pin on that net), per pin, and the sums beside the lane's pin currents."""
    s = result.scalars()
    missing = [probe_key(p) for p in probes if probe_key(p) not in s]
    if missing:
        raise DialPeakError(f"supply_op/{result.job.tag}: ngspice printed no {', '.join(missing[:3])} "
                            f"(see {result.job.run_dir})")
    inst = {i.name: {"vdd": 0.0, "vss": 0.0} for i in lane.instances}
    pins = {}
    for p in probes:
        ma = s[probe_key(p)] * 1e3
        inst[p.instance][p.net] += ma
        pins[(p.instance, p.pin)] = ma
    tot = {k: s[k] * 1e3 for k in ("isupply", "ilane_vdd", "ilane_vss", "irref", "iload")}
    return {"corner": result.job.corner.name, "seconds": result.seconds, "instances": inst, "pins": pins,
            "sum_vdd": sum(v["vdd"] for v in inst.values()), "sum_vss": sum(v["vss"] for v in inst.values()),
            **tot, "v_s": s.get("v(xl.s)")}


def measure_all(corners, lane: structure.Lane | None = None) -> list[dict]:
    lane = lane or structure.lane()
    js, probes = jobs(corners, lane)
    return [measure(r, probes, lane) for r in ngspice.run_all(js)]


def largest(meas: list[dict]) -> dict[str, dict[str, float]]:
    """instance -> {"vdd": mA, "vss": mA}: magnitudes, the largest over the corners."""
    out: dict[str, dict[str, float]] = {}
    for m in meas:
        for name, cur in m["instances"].items():
            o = out.setdefault(name, {"vdd": 0.0, "vss": 0.0})
            for net in ("vdd", "vss"):
                o[net] = max(o[net], abs(cur[net]))
    return out


def print_table(m: dict, probes: list[spice_top.SupplyProbe] | None = None) -> None:
    has = {(p.instance, p.net) for p in probes} if probes else None
    t = Table(title=f"supply currents, {m['corner']} (mod code {MCODE}, peak code {PCODE}, offset code {OCODE}, "
                    f"input '1', .op, {m['seconds']:.1f} s)")
    for col in ("instance", "vdd mA", "vss mA"):
        t.add_column(col, justify="left" if col == "instance" else "right")
    def fmt(name, net, v):     # "-": the instance has no pin on that net
        return "-" if has is not None and (name, net) not in has else f"{v:.4f}".replace("-0.0000", "0.0000")
    for name, cur in m["instances"].items():
        t.add_row(name, fmt(name, "vdd", cur["vdd"]), fmt(name, "vss", cur["vss"]))
    t.add_row("sum of instances", f"{m['sum_vdd']:.4f}", f"{m['sum_vss']:.4f}")
    t.add_row("lane pin (sense source)", f"{m['ilane_vdd']:.4f}", f"{m['ilane_vss']:.4f}")
    console.print(t)
    console.print(f"  supply Vdd delivers {m['isupply']:.4f} mA = lane vdd pin {m['ilane_vdd']:.4f} + Rext (rref) "
                  f"{m['irref']:.4f} + OSA load {m['iload']:.4f}; lane vss pin {m['ilane_vss']:.4f} mA = vdd pin + "
                  f"rref + load = {m['ilane_vdd'] + m['irref'] + m['iload']:.4f} mA; v(s) = {m['v_s']:.3f} V")


def run(corners) -> dict[str, dict[str, float]]:
    """Every corner's table printed; returns instance -> {"vdd": mA, "vss": mA}, magnitudes, the largest over the
    corners (what each instance's strap must carry)."""
    lane = structure.lane()
    meas = measure_all(corners, lane)
    probes = spice_top.supply_probes(lane)
    for m in meas:
        print_table(m, probes)
    return largest(meas)
