"""chain_bw: -3 dB bandwidth and DC gain of the N-stage chain with and without peaking: the stages alone (deck:
benches/chain_bw, Vctrl from a bench source), and the chain inside the lane, schematic or extracted, with Vctrl
from the lane's own peaking DAC at each code (deck: benches/chain_bw_lane)."""
from __future__ import annotations

from pathlib import Path

from matplotlib.figure import Figure       # no pyplot: benches run side by side in threads (ngspice.batch)
import numpy as np

from .. import config, gates, netlist, ngspice
from ..hand import bandwidth, peaking_db
from ..gates import Check
from ..report import plotting, save_plot
from . import lane as lane_bench


def chain_lines(subckt: str, stages: int) -> str:
    """N stages in a row plus one dummy stage, so the last gain stage sees a real input as its load. Each stage's
    follower gates sit at VDD (sp, sn: the lane's offset trim moves them in the first stage only, at code 0 not)."""
    lines = [f"X{i} o{i-1}p o{i-1}n vctrl vtb o{i}p o{i}n vdd 0 vdd vdd {subckt}" for i in range(1, stages + 1)]
    lines.append(f"Xdummy o{stages}p o{stages}n vctrl vtb dp dn vdd 0 vdd vdd {subckt}")
    return "\n".join(lines)


def jobs(corners, stages: int) -> list[ngspice.Job]:
    d = config.design()
    nopeak = netlist.without_gate_resistor(netlist.netlist_cell("lane"))
    cell = netlist.ac_oriented(netlist.netlist_cell("lane"), "schematic")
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
    plot(meas, "chain_bw", lambda c: f"{stages}-stage chain, {c}",
         lambda m: f"Vctrl {m['vctrl']:g} V" if m["peaked"] else "no peaking (R = 0)")
    checks = []
    for c in corners:
        ref = next(m for m in meas if m["corner"] == c.name and not m["peaked"])
        best = best_peaked(meas, c.name, d["max_inband_peaking_db"])
        cond = (f"{stages} stages, Vctrl {best['vctrl']:g} V ({best['peak_db']:.1f} dB peaking, gain {best['gain_db']:.1f} dB)"
                if best else f"{stages} stages, no Vctrl within {d['max_inband_peaking_db']} dB peaking")
        checks.append(gates.chain_bw(best["bw"] if best else None, ref["bw"], "chain-bw", c.name, cond))
    return meas, checks


@plotting
def plot(meas: list[dict], name: str, title, label) -> None:
    """One panel a corner (title(corner)), one curve a point (label(point)), the unpeaked reference dashed."""
    corners = list(dict.fromkeys(m["corner"] for m in meas))
    fig = Figure(figsize=(5 * len(corners), 4))
    axes = fig.subplots(1, len(corners), squeeze=False)
    for ax, c in zip(axes[0], corners):
        for m in (m for m in meas if m["corner"] == c):
            ax.semilogx(m["f"], 20 * np.log10(m["mag"]), "k--" if not m["peaked"] else "-", lw=0.8,
                        label=f"{label(m)}: {m['bw']/1e9:.2f} GHz")
        ax.set(title=title(c), xlabel="frequency (Hz)", ylabel="differential gain (dB)", xlim=(1e7, 5e10))
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=6)
    fig.tight_layout()
    save_plot(fig, name)


# --- the chain inside the lane (deck: benches/chain_bw_lane) --------------------------------------------------

LANE_DECK = "chain_bw_lane"
LANE_BENCH = {False: "chain-bw-lane", True: "chain-bw-pex"}     # the schematic lane / an extracted lane
AC = {"PPD": 40, "FSTART": "1e6", "FSTOP": "50e9"}             # points per decade, band: as the chain's own deck


def _sweep(codes, outp: str, outn: str) -> str:
    """The control lines of one run: per peaking code, the code pins set (0 / VDD), then the ac sweep written."""
    vdd = config.supply()
    lines = []
    for code in codes:
        lines += [f"alter vp{k} dc = {b * vdd:g}" for k, b in enumerate(lane_bench.code_bits(code))]
        lines += [f"ac dec {AC['PPD']} {AC['FSTART']} {AC['FSTOP']}",
                  f"wrdata chain_bw_{code}.txt mag(v(xl.{outp}) - v(xl.{outn}))", f"echo point {code}"]
    return "\n".join(lines)


def lane_job(corner, lane: Path | None = None, codes=range(16), tag: str = "", nopeak: bool = False,
             orient: str | None = None) -> ngspice.Job:
    """The chain inside the lane at each peaking code of `codes` (one ngspice run). lane: a lane netlist whose
    `.subckt lane` takes the schematic lane's pins (default: the schematic lane); nopeak: the schematic lane with
    its triode pfets shorted (netlist.without_gate_resistor), the reference without peaking. orient: the lane's
    level ('schematic', 'extracted') to force its triode pfets' orientation as spec/design.yaml
    ac_triode_orientation names (netlist.ac_oriented; the row's bench, lane_run, always does); None: as the
    operating point leaves it."""
    stages = config.design()["stages"]
    codes = list(codes)
    if nopeak:
        lane, cell = netlist.without_gate_resistor(netlist.netlist_cell("lane")), "lane_nopeak"
    else:
        lane, cell = (lane or netlist.netlist_cell("lane")), "lane"
        if orient:
            lane = netlist.ac_oriented(lane, orient)
    p = dict(lane_bench.common_params(), LANE=lane, LANE_CELL=cell, CODES=" ".join(map(str, codes)),
             MCODE=config.design()["mod_codes"]["imod_8ma"], OUTP=f"a{stages}p", OUTN=f"a{stages}n",
             CODE_SOURCES=lane_bench.code_sources(codes[0], config.design()["mod_codes"]["imod_8ma"]),
             SWEEP=_sweep(codes, f"a{stages}p", f"a{stages}n"))
    return ngspice.Job(LANE_DECK, tag or f"{corner.name}{'-nopeak' if nopeak else ''}", p, corner)


def lane_measure(result: ngspice.Result) -> list[dict]:
    """One entry a code the run swept (a code whose file is missing is an error, never left out)."""
    codes = [int(c) for c in result.job.params["CODES"].split()]
    nopeak = result.job.params["LANE_CELL"] == "lane_nopeak"
    out = []
    for code in codes:
        data = result.table(f"chain_bw_{code}.txt")
        f, mag = data[:, 0], data[:, 1]
        if len(f) < 2 or not np.all(np.isfinite(mag)) or mag[0] <= 0 or not np.isfinite(bandwidth(f, mag)):
            raise config.DialPeakError(f"{result.job.bench}/{result.job.tag}, code {code}: no -3 dB point in "
                                       f"{AC['FSTART']}-{AC['FSTOP']} Hz, or a response that does not read "
                                       f"(see {result.job.run_dir})")
        out.append({"corner": result.job.corner.name, "peaked": not nopeak, "code": code, "f": f, "mag": mag,
                    "gain_db": float(20 * np.log10(mag[0])), "bw": bandwidth(f, mag), "peak_db": peaking_db(mag)})
    return out


def lane_run(corners, lanes: dict[str, Path] | None = None, codes=range(16), tag: str = "",
             plot_name: str | None = None) -> tuple[list[dict], list[Check]]:
    """The chain bandwidth with and without peaking, measured in the lane: at each corner the lane (lanes[corner]:
    an extracted lane netlist, pex.lane_extracted or pex.lane_wrapped; default: the schematic lane) over the
    peaking codes, against the schematic lane with its triode pfets shorted. The row's check (gates.chain_bw): the
    widest bandwidth among the codes whose in-band peaking stays within design.yaml's max_inband_peaking_db, at
    least min_ratio x the unpeaked one. An extracted lane is held against the schematic's unpeaked chain (its
    own triode pfets cannot be shorted): extraction adds R and C to an unpeaked chain too, which slows it, so that
    reference asks more of the extracted lane than its own would."""
    d = config.design()
    bench = LANE_BENCH[lanes is not None]
    jobs = []
    for c in corners:
        jobs.append(lane_job(c, nopeak=True, codes=[0]))
        jobs.append(lane_job(c, lanes[c.name] if lanes is not None else None, codes,
                             orient="extracted" if lanes is not None else "schematic",
                             tag=f"{c.name}{'-pex' if lanes is not None else ''}{tag}"))
    meas = [m for r in ngspice.run_all(jobs) for m in lane_measure(r)]
    checks = []
    for c in corners:
        ref = next(m for m in meas if m["corner"] == c.name and not m["peaked"])
        best = best_peaked(meas, c.name, d["max_inband_peaking_db"])
        cond = (f"{d['stages']} stages in the lane, peaking code {best['code']} ({best['peak_db']:.1f} dB peaking, "
                f"gain {best['gain_db']:.1f} dB)" if best else
                f"{d['stages']} stages in the lane, no peaking code within {d['max_inband_peaking_db']} dB peaking")
        checks.append(gates.chain_bw(best["bw"] if best else None, ref["bw"], bench, c.name,
                                     cond + (f", {tag.lstrip('-')}" if tag else "")))
    level = "extracted" if lanes is not None else "schematic"
    plot(meas, plot_name or bench.replace("-", "_") + tag.replace("-", "_"),
         lambda c: f"chain in the lane ({level}), {c} ({config.corners(c)[0].temp:g} C), 8 mA",
         lambda m: f"code {m['code']}" if m["peaked"] else "schematic, no peaking (R = 0)")
    return meas, checks
