"""chain_bw: -3 dB bandwidth and DC gain of the N-stage chain with and without peaking (deck: benches/chain_bw)."""
from __future__ import annotations

from matplotlib.figure import Figure       # no pyplot: benches run side by side in threads (ngspice.batch)
import numpy as np

from .. import config, gates, netlist, ngspice
from ..hand import bandwidth, peaking_db
from ..gates import Check
from ..report import save_plot


def chain_lines(subckt: str, stages: int) -> str:
    """N stages in a row plus one dummy stage, so the last gain stage sees a real input as its load. Each stage's
    follower gates sit at VDD (sp, sn: the lane's offset trim moves them in the first stage only, at code 0 not)."""
    lines = [f"X{i} o{i-1}p o{i-1}n vctrl vtb o{i}p o{i}n vdd 0 vdd vdd {subckt}" for i in range(1, stages + 1)]
    lines.append(f"Xdummy o{stages}p o{stages}n vctrl vtb dp dn vdd 0 vdd vdd {subckt}")
    return "\n".join(lines)


def jobs(corners, stages: int) -> list[ngspice.Job]:
    d = config.design()
    cell = netlist.netlist_cell("lane")
    nopeak = netlist.without_gate_resistor(cell)
    common = {"VDD": config.supply(), "REXT": d["rext"],
              "VINCM": d["input_cm"], "OUTP": f"o{stages}p", "OUTN": f"o{stages}n"}
    out = []
    for c in corners:
        out.append(ngspice.Job("chain_bw", f"{c.name}-nopeak", dict(common, STAGE=nopeak, VCTRL=0, SFX="_nopeak",
                               CHAIN=chain_lines("gain_stage_nopeak", stages)), c))
        for v in d["vctrl_range"]:
            out.append(ngspice.Job("chain_bw", f"{c.name}-vc{v:g}", dict(common, STAGE=cell, VCTRL=v, SFX="",
                                   CHAIN=chain_lines("gain_stage", stages)), c))
    return out


def measure(result: ngspice.Result) -> dict:
    data = result.table("chain_bw.txt")
    f, mag = data[:, 0], data[:, 1]
    peaked = not result.job.tag.endswith("nopeak")
    return {"corner": result.job.corner.name, "peaked": peaked, "vctrl": result.job.params["VCTRL"],
            "f": f, "mag": mag, "gain_db": float(20 * np.log10(mag[0])), "bw": bandwidth(f, mag),
            "peak_db": peaking_db(mag)}


def best_peaked(meas: list[dict], corner: str, max_peak_db: float) -> dict | None:
    """The Vctrl with the widest bandwidth whose in-band peaking stays within max_peak_db."""
    usable = [m for m in meas if m["corner"] == corner and m["peaked"] and m["peak_db"] <= max_peak_db]
    return max(usable, key=lambda m: m["bw"]) if usable else None


def run(corners, stages: int | None = None) -> tuple[list[dict], list[Check]]:
    d = config.design()
    stages = stages or d["stages"]
    meas = [measure(r) for r in ngspice.run_all(jobs(corners, stages))]
    plot(meas, stages)
    checks = []
    for c in corners:
        ref = next(m for m in meas if m["corner"] == c.name and not m["peaked"])
        best = best_peaked(meas, c.name, d["max_inband_peaking_db"])
        cond = (f"{stages} stages, Vctrl {best['vctrl']:g} V ({best['peak_db']:.1f} dB peaking, gain {best['gain_db']:.1f} dB)"
                if best else f"{stages} stages, no Vctrl within {d['max_inband_peaking_db']} dB peaking")
        checks.append(gates.chain_bw(best["bw"] if best else None, ref["bw"], "chain-bw", c.name, cond))
    return meas, checks


def plot(meas: list[dict], stages: int) -> None:
    corners = list(dict.fromkeys(m["corner"] for m in meas))
    fig = Figure(figsize=(5 * len(corners), 4))
    axes = fig.subplots(1, len(corners), squeeze=False)
    for ax, c in zip(axes[0], corners):
        for m in (m for m in meas if m["corner"] == c):
            label = f"Vctrl {m['vctrl']:g} V" if m["peaked"] else "no peaking (R = 0)"
            ax.semilogx(m["f"], 20 * np.log10(m["mag"]), "k--" if not m["peaked"] else "-",
                        label=f"{label}: {m['bw']/1e9:.2f} GHz")
        ax.set(title=f"{stages}-stage chain, {c}", xlabel="frequency (Hz)", ylabel="differential gain (dB)",
               xlim=(1e7, 5e10))
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    save_plot(fig, "chain_bw")
