"""First milestone: hand analysis as code.

From ngspice .op values of one gain stage in its chain (benches/stage_op) it derives the Eq. 3 load
(Requ = 1/gm, Lequ = Cgs*R/gm, R = 1/gds of the triode pfet), the RLC of each stage with its real load
capacitance, the N-stage chain with and without peaking, the headroom stack at 1.5 V, power and area.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import config, gates, netlist, ngspice

NF = "msky130_fd_pr__nfet_01v8_lvt"
PF = "msky130_fd_pr__pfet_01v8"


def dev(block: dict, inst: str, model: str, param: str) -> float:
    return block[f"@m.{inst}.{model}[{param}]"]


@dataclass
class StagePoint:
    """Small-signal picture of one stage at one corner and one Vctrl."""
    corner: str
    vctrl: float
    gm_load: float
    cgs_load: float     # intrinsic + gate-to-body (body on the source) + overlap, F
    r_pfet: float       # 1/gds of the triode pfet, ohm
    gm_pair: float
    g_out: float        # every conductance at the output node but the load's gm
    c_load: float       # next pair's gate + own drain junctions, F
    vgs_load: float
    vgs_pair: float
    vds_pair: float
    vdsat_pair: float
    vds_tail: float
    vdsat_tail: float
    i_tail: float
    v_out: float
    i_keepalive: float  # one keep-alive sink's current (cells/keepalive), A
    i_supply: float     # the op bench's whole supply current: the bias cell, its external resistor, every stage
    vds_replica: float  # VDS of the bias cell's tail replica (cells/bias_mirror MR, node nr)

    @property
    def i_stage(self) -> float:
        """Supply current of one stage: its tail plus the two keep-alive sinks (the pfet carries no DC)."""
        return self.i_tail + 2 * self.i_keepalive

    @property
    def requ(self) -> float:
        return 1.0 / self.gm_load

    @property
    def lequ_eq3(self) -> float:
        """Lequ = Cgs R / gm, Eq. 3 as printed."""
        return self.cgs_load * self.r_pfet / self.gm_load

    @property
    def lequ(self) -> float:
        """Net inductance once the current through Cgs is kept: Cgs (R - 1/gm) / gm (zero when R = 1/gm)."""
        return max(self.cgs_load * (self.r_pfet - 1 / self.gm_load) / self.gm_load, 1e-15)

    @property
    def gain(self) -> float:
        return self.gm_pair / (self.gm_load + self.g_out)

    @property
    def wn(self) -> float:
        return 1.0 / np.sqrt(self.lequ * self.c_load)

    @property
    def zeta(self) -> float:
        return 0.5 * self.requ * np.sqrt(self.c_load / self.lequ)

    @property
    def m(self) -> float:
        """Shunt-peaking ratio L / (R^2 C)."""
        return self.lequ / (self.requ ** 2 * self.c_load)

    def headroom_check(self, bench: str = "hand", cond: str = "") -> gates.Check:
        """The supply row's criterion (tail VDS >= VDSAT + guard, the pair in saturation), held by its gate."""
        return gates.tail_headroom(self.vds_tail, self.vdsat_tail, self.vds_pair, self.vdsat_pair, bench,
                                   self.corner, cond)

    @property
    def headroom_ok(self) -> bool:
        return self.headroom_check().ok

    @property
    def tail_margin(self) -> float:
        return self.vds_tail - self.vdsat_tail

    def stage_z(self, f: np.ndarray, peaking: bool = True) -> np.ndarray:
        """Output impedance: (Requ + sLequ) in parallel with C_load and the other conductances."""
        s = 2j * np.pi * f
        z_ai = self.requ + (s * self.lequ if peaking else 0)
        y = 1 / z_ai + s * self.c_load + self.g_out
        return 1 / y


def point_from_block(corner: str, b: dict) -> StagePoint:
    gds_pfet = dev(b, "xdut.xres.xm6", PF, "gds")
    return StagePoint(
        corner=corner, vctrl=float(b["_label"]),
        gm_load=dev(b, "xdut.xload.xm4", NF, "gm"),
        # the follower's body is tied to its source (cells/ai_load): gate-to-body is gate-to-output too
        cgs_load=(abs(dev(b, "xdut.xload.xm4", NF, "cgs")) + abs(dev(b, "xdut.xload.xm4", NF, "cgb"))
                  + dev(b, "xdut.xload.xm4", NF, "cgso")),
        r_pfet=1.0 / gds_pfet,
        gm_pair=dev(b, "xdut.xpair.xm2", NF, "gm"),
        g_out=dev(b, "xdut.xpair.xm2", NF, "gds") + dev(b, "xdut.xka.xm9", NF, "gds") + dev(b, "xdut.xload.xm4", NF, "gds"),
        c_load=(dev(b, "xnext.xpair.xm1", NF, "cgg") + abs(dev(b, "xdut.xpair.xm2", NF, "cdb"))
                # Miller: the next pair's gate-drain overlap sees that stage's gain
                + dev(b, "xdut.xpair.xm2", NF, "cgdo") * dev(b, "xdut.xpair.xm2", NF, "gm") / dev(b, "xdut.xload.xm4", NF, "gm")
                + abs(dev(b, "xdut.xka.xm9", NF, "cdb")) + dev(b, "xdut.xpair.xm2", NF, "cgdo")
                + dev(b, "xdut.xka.xm9", NF, "cgdo")),
        vgs_load=dev(b, "xdut.xload.xm4", NF, "vgs"),
        vgs_pair=dev(b, "xdut.xpair.xm2", NF, "vgs"),
        vds_pair=dev(b, "xdut.xpair.xm2", NF, "vds"),
        vdsat_pair=dev(b, "xdut.xpair.xm2", NF, "vdsat"),
        vds_tail=dev(b, "xdut.xtail.xm7", NF, "vds"),
        vdsat_tail=dev(b, "xdut.xtail.xm7", NF, "vdsat"),
        i_tail=dev(b, "xdut.xtail.xm7", NF, "id"),
        v_out=b["v(outp)"],
        i_keepalive=dev(b, "xdut.xka.xm9", NF, "id"),
        i_supply=-b["i(vdd)"],
        vds_replica=b["v(xb.nr)"],
    )


def chain_response(p: StagePoint, f: np.ndarray, n: int, peaking: bool = True) -> np.ndarray:
    return (p.gm_pair * p.stage_z(f, peaking)) ** n


def bandwidth(f: np.ndarray, h: np.ndarray) -> float:
    """-3 dB frequency relative to the DC gain (first crossing, log-interpolated)."""
    mag = np.abs(h) / abs(h[0])
    below = np.nonzero(mag < 1 / np.sqrt(2))[0]
    if len(below) == 0:
        return float("nan")
    i = below[0]
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = mag[i - 1], mag[i]
    return float(np.exp(x0 + (1 / np.sqrt(2) - y0) * (x1 - x0) / (y1 - y0)))


def peaking_db(h: np.ndarray) -> float:
    return float(20 * np.log10(np.max(np.abs(h)) / abs(h[0])))


def stage_op_jobs(corners, cell_netlist, subckt: str, tag: str) -> list[ngspice.Job]:
    d = config.design()
    return [ngspice.Job("stage_op", f"{c.name}-{tag}", {
        "STAGE": cell_netlist, "SUBCKT": subckt, "SFX": subckt.removeprefix("gain_stage"), "VDD": config.supply(),
        "REXT": d["rext"], "VINCM": d["input_cm"],
        "VCTRLS": " ".join(f"{v:g}" for v in d["vctrl_sweep"])}, c) for c in corners]


def run(corners) -> dict:
    """Run the op benches (cell as drawn, and a bodies-on-ground copy) and derive every figure."""
    cell = netlist.netlist_cell("lane")  # the stage with the lane's bias_mirror cell beside it
    gnd = netlist.with_bodies_grounded(cell)
    jobs = stage_op_jobs(corners, cell, "gain_stage", "tied") + stage_op_jobs(corners, gnd, "gain_stage_gndbody", "gndbody")
    results = ngspice.run_all(jobs)
    tied = {c.name: [point_from_block(c.name, b) for b in r.blocks()] for c, r in zip(corners, results[:len(corners)])}
    gndb = {c.name: [point_from_block(c.name, b) for b in r.blocks()] for c, r in zip(corners, results[len(corners):])}
    return {"tied": tied, "gndbody": gndb}


def chain_summary(points: list[StagePoint], n: int, max_peak_db: float) -> dict:
    """Chain gain and bandwidth without peaking (R = 0) and at the best Vctrl (widest BW within max_peak_db)."""
    f = np.logspace(6, 11.3, 1500)
    p0 = points[0]
    nopeak = chain_response(p0, f, n, peaking=False)
    rows = []
    for p in points:
        h = chain_response(p, f, n)
        rows.append({"vctrl": p.vctrl, "bw": bandwidth(f, h), "peak_db": peaking_db(h)})
    usable = [r for r in rows if r["peak_db"] <= max_peak_db and np.isfinite(r["bw"])]
    best = max(usable, key=lambda r: r["bw"]) if usable else None
    return {"gain_db": 20 * np.log10(abs(nopeak[0])), "bw_nopeak": bandwidth(f, nopeak), "sweep": rows, "best": best}


# Leaf cells of a lane other than the gain stages, for the area estimate.
OTHER_CELLS = ("pre_driver", "out_stage", "mod_dac", "peak_dac", "bias_mirror")
ROUTING_FACTOR = 2.0   # wiring channels and spacing between devices, on top of the devices' own area
# The devices the op bench reads (point_from_block), as (subckt, instance) of the gain stage's LVS netlist.
PAIR, LOAD, TAIL, KEEPALIVE, PFET = (("in_pair", "XM2"), ("ai_load", "XM4"), ("tail_src", "XM7"),
                                     ("keepalive", "XM9"), ("triode_res", "XM6"))


def device_area_um2(w: float, l: float, nf: int) -> float:
    """Drawn area of one multi-finger device: each finger (L + 0.55 um contacted pitch) x (W/nf + 0.6 um),
    plus a tap/guard ring 0.7 um wide around it."""
    x, y = nf * (l + 0.55) + 0.55, w / nf + 0.6
    return x * y + 2 * (x + y) * 0.7 + 4 * 0.49


def devices(spice: str) -> list[tuple[float, float, int]]:
    """(W, L, nf) of every device of an xschem LVS netlist."""
    out = []
    for line in spice.splitlines():
        if line.startswith("XM"):
            kv = dict(t.split("=", 1) for t in line.split() if "=" in t)
            out += [(float(kv["W"]), float(kv["L"]), int(kv.get("nf", 1)))] * int(float(kv.get("m", 1)))
    return out


def subckt_devices(spice: str) -> dict[str, dict[str, dict]]:
    """Every XM device of an xschem LVS netlist, per subckt: instance -> nodes, model, W, L, nf, m."""
    out: dict[str, dict[str, dict]] = {}
    cur = None
    for line in spice.splitlines():
        f = line.split()
        if f and f[0] == ".subckt":
            cur = out.setdefault(f[1], {})
        elif f and f[0] == ".ends":
            cur = None
        elif f and f[0].startswith("XM") and cur is not None:
            kv = dict(t.split("=", 1) for t in f if "=" in t)
            pos = [t for t in f[1:] if "=" not in t]
            cur[f[0]] = {"nodes": pos[:4], "model": pos[4], "W": float(kv["W"]), "L": float(kv["L"]),
                         "nf": int(kv.get("nf", 1)), "m": int(float(kv.get("m", 1)))}
    return out


def sizes() -> dict[str, dict]:
    """Sizes of the devices the hand analysis names, read from the LVS netlists (cells/*.sch, one source of truth):
    the stage's pair, load, tail, keep-alive sink and triode pfet, and the pre-driver's tail (its device on vtb)."""
    stage = subckt_devices(netlist.netlist_cell("gain_stage", lvs=True).read_text())
    out = {name: stage[cell][inst] for name, (cell, inst) in
           zip(("pair", "load", "tail", "keepalive", "pfet"), (PAIR, LOAD, TAIL, KEEPALIVE, PFET))}
    pre = subckt_devices(netlist.netlist_cell("pre_driver", lvs=True).read_text())["pre_driver"]
    on_vtb = [d for d in pre.values() if d["nodes"][1] == "vtb"]
    if len(on_vtb) != 1:
        raise config.DialPeakError(f"pre_driver: expected one tail device on vtb, found {len(on_vtb)}")
    out["pre_tail"] = on_vtb[0]
    return out


def op_bench_stages() -> int:
    """Gain stages the stage_op bench instantiates (driver, device under test, next stage), counted from its deck."""
    deck = (config.BENCH_DIR / "stage_op" / "stage_op.cir").read_text()
    return sum(1 for line in deck.splitlines() if line[:1] in "xX" and line.split()[-1] == "@SUBCKT@")


def budgets(points: dict[str, list[StagePoint]], stages: int) -> dict:
    """Power at the largest Imod and the area estimate.

    Supply current per corner, each term measured or read from the design:
    - N stages x (tail + two keep-alive sinks), measured in the op bench;
    - the pre-driver's tail: the stage tail's measured current x (W/L of the pre-driver's tail) / (W/L of a stage
      tail), both on the same vtb (LVS netlists);
    - Imod (spec/design.yaml modulation_max);
    - the bias cell with its external resistor: the op bench's supply current less its stages' (measured);
    - the peaking DAC's largest current (spec/design.yaml peak_dac_current_max).
    """
    vdd = config.supply()
    d = config.design()
    imod, i_dac = d["modulation_max"], d["peak_dac_current_max"]
    sz = sizes()
    ratio = (sz["pre_tail"]["W"] / sz["pre_tail"]["L"]) / (sz["tail"]["W"] / sz["tail"]["L"])
    n_op = op_bench_stages()
    currents = {}
    for c, pts in points.items():
        p = pts[0]
        i_bias = p.i_supply - n_op * p.i_stage
        if i_bias <= 0:
            raise config.DialPeakError(f"{c}: the op bench's supply current ({p.i_supply*1e3:.3f} mA) does not exceed "
                                       f"its {n_op} stages' ({n_op * p.i_stage*1e3:.3f} mA)")
        currents[c] = {"stages": stages * p.i_stage, "pre_driver": ratio * p.i_tail, "output": imod,
                       "bias": i_bias, "peak_dac": i_dac}
    power = {c: vdd * sum(i.values()) for c, i in currents.items()}
    stage_devs = devices(netlist.netlist_cell("gain_stage", lvs=True).read_text())
    stage_area = sum(device_area_um2(*d) for d in stage_devs)
    out_area = sum(device_area_um2(*d) for cell in OTHER_CELLS
                   for d in devices(netlist.netlist_cell(cell, lvs=True).read_text()))
    area_um2 = ROUTING_FACTOR * (stages * stage_area + out_area)
    return {"power_w": power, "currents_a": currents, "pre_driver_ratio": ratio, "op_bench_stages": n_op,
            "imod_a": imod, "peak_dac_a": i_dac, "sizes": sz, "routing_factor": ROUTING_FACTOR,
            "stage_area_um2": stage_area, "area_mm2": area_um2 * 1e-6}
