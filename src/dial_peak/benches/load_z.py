"""load_z: .ac impedance of the active-inductor load against the Eq. 3 model (deck: benches/load_z)."""
from __future__ import annotations

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .. import config, netlist, ngspice
from ..report import Check, plot_dir

NF = "@m.xl.xm4.msky130_fd_pr__nfet_01v8_lvt"
PF = "@m.xr.xm6.msky130_fd_pr__pfet_01v8"


def eq3(f: np.ndarray, gm: float, cgs: float, r: float) -> np.ndarray:
    """Eq. 3 of the reference paper as printed: ZL = 1/gm + j w Cgs R / gm."""
    return 1 / gm + 2j * np.pi * f * cgs * r / gm


def eq3_full(f: np.ndarray, gm: float, cgs: float, r: float, gds: float, cg: float) -> np.ndarray:
    """The same Fig. 1(b) circuit solved without dropping the current through Cgs, and with the gate node's
    capacitance to AC ground Cg (the load's Cgd, the pfet's drain junction and Cgd):
    ZL = (1 + s R (Cgs + Cg)) / ((gm + s Cgs)(1 + s R Cg)), in parallel with the load's r_o = 1/gds.
    It reduces to Eq. 3 when R >> 1/gm, w << gm/Cgs and w R Cg << 1; net inductance Cgs (R - 1/gm) / gm."""
    s = 2j * np.pi * f
    zl = (1 + s * r * (cgs + cg)) / ((gm + s * cgs) * (1 + s * r * cg))
    return zl / (1 + gds * zl)


def jobs(corners) -> list[ngspice.Job]:
    load = netlist.netlist_cell("gain_stage")  # holds the ai_load and triode_res subckts
    d = config.design()
    f0, f1 = d["load_z_band"]
    return [ngspice.Job("load_z", f"{c.name}-vc{v:g}", {
        "LOAD": load, "VDD": config.supply(), "VCTRL": v, "ILOAD": d["load_z_current"],
        "FSTART": f0, "FSTOP": f1}, c) for c in corners for v in d["load_z_vctrl"]]


def measure(result: ngspice.Result) -> dict:
    s = result.scalars()
    gm, r = s[f"{NF}[gm]".lower()], 1 / s[f"{PF}[gds]".lower()]
    cgs = abs(s[f"{NF}[cgs]".lower()]) + s[f"{NF}[cgso]".lower()]
    data = result.table("load_z.txt")
    f, z = data[:, 0], data[:, 1] + 1j * data[:, 2]
    cg = (abs(s[f"{NF}[cgd]".lower()]) + s[f"{NF}[cgdo]".lower()] + abs(s[f"{PF}[cdb]".lower()])
          + abs(s[f"{PF}[cgd]".lower()]) + s[f"{PF}[cgdo]".lower()])
    zm = eq3_full(f, gm, cgs, r, s[f"{NF}[gds]".lower()], cg)
    err = np.abs(z - zm) / np.abs(zm)
    z3 = eq3(f, gm, cgs, r)
    err3 = np.abs(z - z3) / np.abs(z3)
    return {"tag": result.job.tag, "corner": result.job.corner.name, "vctrl": result.job.params["VCTRL"],
            "gm": gm, "cgs": cgs, "cg": cg, "r": r, "f": f, "z": z, "zm": zm, "max_err_pct": float(100 * err.max()),
            "z3": z3, "eq3_err_pct": float(100 * err3.max())}


def run(corners) -> tuple[list[dict], list[Check]]:
    meas = [measure(r) for r in ngspice.run_all(jobs(corners))]
    plot(meas)
    row = config.spec_row("load_z")
    limit = row["limit"]["max"]
    checks = []
    for c in corners:
        worst = max((m for m in meas if m["corner"] == c.name), key=lambda m: m["max_err_pct"])
        checks.append(Check(f"load Z vs Eq. 3, {c.name} (worst Vctrl {worst['vctrl']:g} V)",
                            f"{row['brief_value']} %", f"<= {limit} %", f"{worst['max_err_pct']:.1f} % (Eq. 3 as printed: "
                            f"{max(m['eq3_err_pct'] for m in meas if m['corner'] == c.name):.0f} %)",
                            f"{limit - worst['max_err_pct']:.1f} %", worst["max_err_pct"] <= limit))
    return meas, checks


def plot(meas: list[dict]) -> None:
    corners = sorted({m["corner"] for m in meas}, key=[m["corner"] for m in meas].index)
    fig, axes = plt.subplots(1, len(corners), figsize=(5 * len(corners), 4), squeeze=False)
    for ax, c in zip(axes[0], corners):
        for m in (m for m in meas if m["corner"] == c):
            line, = ax.loglog(m["f"], np.abs(m["z"]), label=f"Vctrl {m['vctrl']:g} V sim")
            ax.loglog(m["f"], np.abs(m["zm"]), "--", color=line.get_color(), label=f"Eq. 3 ({m['max_err_pct']:.0f} %)")
        ax.set(title=f"load impedance, {c}", xlabel="frequency (Hz)", ylabel="|Z| (ohm)")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(plot_dir("load_z"), dpi=110)
    plt.close(fig)
