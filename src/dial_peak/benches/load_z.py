"""load_z: .ac impedance of the active-inductor load against the Eq. 3 model (deck: benches/load_z)."""
from __future__ import annotations

from matplotlib.figure import Figure       # no pyplot: benches run side by side in threads (ngspice.batch)
import numpy as np

from .. import config, gates, netlist, ngspice
from .. import pex as pex_mod
from ..config import BUILD_DIR
from ..gates import Check
from ..report import plotting, save_plot

NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
NF_PARAMS = ("gm", "cgs", "cgb", "cgso", "gds", "cgd", "cgdo")
PF_PARAMS = ("gds", "cdb", "cgd", "cgdo")


def eq3(f: np.ndarray, gm: float, cgs: float, r: float) -> np.ndarray:
    """Eq. 3 of the reference paper as printed: ZL = 1/gm + j w Cgs R / gm."""
    return 1 / gm + 2j * np.pi * f * cgs * r / gm


def eq3_full(f: np.ndarray, gm: float, cgs: float, r: float, gds: float, cg: float, cout: float = 0.0) -> np.ndarray:
    """The same Fig. 1(b) circuit solved without dropping the current through Cgs, and with the gate node's
    capacitance to AC ground Cg (the load's Cgd, the pfet's drain junction and Cgd):
    ZL = (1 + s R (Cgs + Cg)) / ((gm + s Cgs)(1 + s R Cg)), in parallel with the load's r_o = 1/gds.
    It reduces to Eq. 3 when R >> 1/gm, w << gm/Cgs and w R Cg << 1; net inductance Cgs (R - 1/gm) / gm.
    cout: capacitance from the output node to AC ground (extracted cells: wiring and the isolated p-well)."""
    s = 2j * np.pi * f
    zl = (1 + s * r * (cgs + cg)) / ((gm + s * cgs) * (1 + s * r * cg))
    zl = zl / (1 + gds * zl)
    return zl / (1 + s * cout * zl)


def _op_refs(pex: bool) -> tuple[list[str], list[str]]:
    """ngspice names of the outp follower's and the g4 triode pfet's devices (every finger when extracted)."""
    if not pex:
        return [f"@m.xl.xm4.m{NFET}"], [f"@m.xr.xm6.m{PFET}"]
    follower = [f"@m.xl.{d[0].lower()}.m{NFET}" for d in pex_mod.devices("ai_load") if "outp" in d[1:5]]
    triode = [f"@m.xr.{d[0].lower()}.m{PFET}" for d in pex_mod.devices("triode_res") if "g4" in d[1:5]]
    return follower, triode


def jobs(corners, pex: bool = False) -> list[ngspice.Job]:
    d = config.design()
    f0, f1 = d["load_z_band"]
    if pex:
        load = BUILD_DIR / "netlist" / "pex" / "load_z.spice"
        load.parent.mkdir(parents=True, exist_ok=True)
        config.write_whole(load, pex_mod.subckt_text("ai_load") + "\n" + pex_mod.subckt_text("triode_res"))
    else:
        load = netlist.netlist_cell("gain_stage")  # holds the ai_load and triode_res subckts
    nf, pf = _op_refs(pex)
    prints = "\n".join([f"print {' '.join(f'{n}[{k}]' for k in NF_PARAMS)}" for n in nf]
                       + [f"print {' '.join(f'{n}[{k}]' for k in PF_PARAMS)}" for n in pf])
    sfx = "_pex" if pex else ""
    # Extracted: the poly and wiring resistance from the triode pfet's drains to the follower's gates is in
    # series with the pfet's channel: it is part of Eq. 3's R.
    r_series = (pex_mod.series_resistance("ai_load", "g4", (2,)) + pex_mod.series_resistance("triode_res", "g4", (1, 3))
                if pex else 0.0)
    # ... and the extracted capacitances join the device ones: outp-g4 to Cgs, g4's others to Cg, outp's others
    # to a shunt at the output.
    c_par = {"cgs": 0.0, "cg": 0.0, "cout": 0.0}
    if pex:
        c_og = pex_mod.coupling("ai_load", "outp", "g4")
        c_par = {"cgs": c_og, "cg": pex_mod.coupling("ai_load", "g4") - c_og + pex_mod.coupling("triode_res", "g4"),
                 "cout": pex_mod.coupling("ai_load", "outp") - c_og}
    return [ngspice.Job("load_z", f"{c.name}-vc{v:g}{sfx}", {
        "LOAD": load, "VDD": config.supply(), "VCTRL": v, "ILOAD": d["load_z_current"],
        "FSTART": f0, "FSTOP": f1, "AI_LOAD": "ai_load" + sfx, "TRIODE_RES": "triode_res" + sfx,
        "OP_PRINTS": prints, "_NF": nf, "_PF": pf, "_RSERIES": r_series, "_CPAR": c_par}, c) for c in corners for v in d["load_z_vctrl"]]


def _sum(s: dict, names: list[str], key: str, absolute: bool = False) -> float:
    vals = [s[f"{n}[{key}]".lower()] for n in names]
    return sum(abs(v) for v in vals) if absolute else sum(vals)


def measure(result: ngspice.Result) -> dict:
    """Eq. 3 with this run's own op values (summed over the fingers of the follower and the triode pfet)."""
    s = result.scalars()
    nf, pf = result.job.params["_NF"], result.job.params["_PF"]
    gm, r = _sum(s, nf, "gm"), 1 / _sum(s, pf, "gds") + result.job.params["_RSERIES"]
    # the follower's body is tied to its source (cells/ai_load): its gate-to-body capacitance is gate-to-output too
    cgs = _sum(s, nf, "cgs", True) + _sum(s, nf, "cgb", True) + _sum(s, nf, "cgso")
    data = result.table("load_z.txt")
    f, z = data[:, 0], data[:, 1] + 1j * data[:, 2]
    cg = (_sum(s, nf, "cgd", True) + _sum(s, nf, "cgdo") + _sum(s, pf, "cdb", True)
          + _sum(s, pf, "cgd", True) + _sum(s, pf, "cgdo"))
    zm = eq3_full(f, gm, cgs, r, _sum(s, nf, "gds"), cg)
    cp = result.job.params["_CPAR"]
    if any(cp.values()):
        # Extracted: report the op-values-only model too, then hold the one with the cell's own capacitances.
        err_op = float(100 * (np.abs(z - zm) / np.abs(zm)).max())
        zm = eq3_full(f, gm, cgs + cp["cgs"], r, _sum(s, nf, "gds"), cg + cp["cg"], cp["cout"])
    else:
        err_op = None
    err = np.abs(z - zm) / np.abs(zm)
    z3 = eq3(f, gm, cgs, r)
    err3 = np.abs(z - z3) / np.abs(z3)
    return {"r_series": result.job.params["_RSERIES"], "c_par": result.job.params["_CPAR"], "err_op_pct": err_op,
            "tag": result.job.tag, "corner": result.job.corner.name, "vctrl": result.job.params["VCTRL"],
            "gm": gm, "cgs": cgs, "cg": cg, "r": r, "f": f, "z": z, "zm": zm, "max_err_pct": float(100 * err.max()),
            "z3": z3, "eq3_err_pct": float(100 * err3.max())}


def run(corners, pex: bool = False) -> tuple[list[dict], list[Check]]:
    meas = [measure(r) for r in ngspice.run_all(jobs(corners, pex))]
    plot(meas, "load_z_pex" if pex else "load_z")
    checks = []
    for c in corners:
        worst = max((m for m in meas if m["corner"] == c.name), key=lambda m: m["max_err_pct"])
        check = gates.load_z(worst["max_err_pct"], "load-z-pex" if pex else "load-z", c.name,
                             f"worst Vctrl {worst['vctrl']:g} V")
        check.measured += (f" (Eq. 3 as printed: {max(m['eq3_err_pct'] for m in meas if m['corner'] == c.name):.0f} %"
                           + (f"; op values without the extracted C: {worst['err_op_pct']:.0f} %; extracted R in series "
                              f"{worst['r_series']:.0f} ohm, C gs/g/out +{worst['c_par']['cgs']*1e15:.1f}/"
                              f"{worst['c_par']['cg']*1e15:.1f}/{worst['c_par']['cout']*1e15:.1f} fF" if pex else "") + ")")
        checks.append(check)
    return meas, checks


@plotting
def plot(meas: list[dict], name: str = "load_z") -> None:
    corners = sorted({m["corner"] for m in meas}, key=[m["corner"] for m in meas].index)
    fig = Figure(figsize=(5 * len(corners), 4))
    axes = fig.subplots(1, len(corners), squeeze=False)
    for ax, c in zip(axes[0], corners):
        for m in (m for m in meas if m["corner"] == c):
            line, = ax.loglog(m["f"], np.abs(m["z"]), label=f"Vctrl {m['vctrl']:g} V sim")
            ax.loglog(m["f"], np.abs(m["zm"]), "--", color=line.get_color(), label=f"Eq. 3 ({m['max_err_pct']:.0f} %)")
        ax.set(title=f"load impedance, {c}", xlabel="frequency (Hz)", ylabel="|Z| (ohm)")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    save_plot(fig, name)
