"""The lane's structure, defined once: which leaf cells, how many of each, and the net on every pin.

`build` reads it for the placement, the Magic straps and the SPICE top level; the xschem lane
(cells/lane/lane.sch) is the independent drawing the generated top is compared with. A gain stage is the
group of five leaf cells of cells/gain_stage/gain_stage.sch; its internal nets are prefixed with the stage's
name (x1_outp ...), its ports take the lane's nets. Stage k's outputs are a<k>p / a<k>n; the last stage
drives the pre-driver. Only stage 1's triode sources take the offset DAC's tsp / tsn; the others sit on vdd."""
from __future__ import annotations

from dataclasses import dataclass

from ..config import DialPeakError

# What the drawn cells support: the lane of spec/design.yaml's stage count (cells/lane, the chosen chain:
# docs/stage-count.md) and four stages, the requirement's example (cells/lane4), each an xschem lane the generated top
# is compared with (DRAWN_LANES); and the 4-bit DACs (peak_dac p0..p3, mod_dac m0..m3 are drawn with four bits).
DRAWN_LANES = {2: "lane", 4: "lane4"}
SUPPORTED_STAGES = tuple(sorted(DRAWN_LANES))
SUPPORTED_IMOD_BITS = (4,)
SUPPORTED_LANES = (1,)          # the array (2, 4, 8 lanes) comes with its own issue
# Stage counts the sizing model (benches/sizing.py) writes: a model is the schematic cells at any count, never drawn.
MODEL_STAGES = tuple(range(1, 9))
# The leaf cells of one gain stage (cells/gain_stage), and the ones a stage cannot do without.
STAGE_CELLS = ("in_pair", "ai_load", "keepalive", "triode_res", "tail_src")
STAGE_CORE = ("in_pair", "ai_load", "triode_res", "tail_src")

POWER_NETS = ("vdd", "vss")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict            # cell pin -> lane net (non-port labels such as vdd_ring included)
    group: str = ""       # the gain stage it belongs to ("" for the lane-level cells)


@dataclass(frozen=True)
class Lane:
    stages: int
    imod_bits: int
    pins: tuple[str, ...]
    instances: tuple[Instance, ...]

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        """net -> [(instance, pin)], in instance order."""
        out: dict[str, list] = {}
        for inst in self.instances:
            for pin, net in inst.nets.items():
                out.setdefault(net, []).append((inst.name, pin))
        return out

    def instance(self, name: str) -> Instance:
        return next(i for i in self.instances if i.name == name)


def _gain_stage(k: int, inp: str, inn: str, outp: str, outn: str, sp: str, sn: str) -> list[Instance]:
    g = f"x{k}"
    loc = lambda n: f"{g}_{n}"      # a stage-internal net
    return [
        Instance(f"{g}_xpair", "in_pair", {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "tail": loc("tail"),
                                           "vdd_ring": "vdd"}, g),
        Instance(f"{g}_xload", "ai_load", {"outp": outp, "outn": outn, "g3": loc("g3"), "g4": loc("g4"),
                                           "vdd": "vdd"}, g),
        Instance(f"{g}_xka", "keepalive", {"vtb": "vtb", "outp": outp, "outn": outn, "vss": "vss"}, g),
        Instance(f"{g}_xres", "triode_res", {"g3": loc("g3"), "g4": loc("g4"), "vctrl": "vctrl", "vdd": "vdd",
                                             "sp": sp, "sn": sn}, g),
        Instance(f"{g}_xtail", "tail_src", {"tail": loc("tail"), "vtb": "vtb", "vss": "vss"}, g),
    ]


def lane(stages: int | None = None, imod_bits: int = 4, lanes: int = 1, model: bool = False, drop: tuple[str, ...] = ()) -> Lane:
    """The 1-lane driver: bias, peaking DAC, offset DAC, `stages` gain stages, pre-driver, output stage,
    modulation DAC; stages None: spec/design.yaml's. Unsupported sizes are refused with the supported ones named.
    model: the sizing model's lane
    (any of MODEL_STAGES, never drawn); drop: stage cells it leaves out of every stage (of STAGE_CELLS, not
    STAGE_CORE)."""
    if stages is None:
        from ..config import design
        stages = design()["stages"]
    if lanes not in SUPPORTED_LANES:
        raise DialPeakError(f"--lanes {lanes}: the compiler builds {', '.join(map(str, SUPPORTED_LANES))} lane(s)")
    if model:
        if stages not in MODEL_STAGES:
            raise DialPeakError(f"model of {stages} stages: {MODEL_STAGES[0]}-{MODEL_STAGES[-1]}")
    elif drop:
        raise DialPeakError("only the sizing model leaves stage cells out")
    elif stages not in SUPPORTED_STAGES:
        raise DialPeakError(f"--stages {stages}: the cells support {', '.join(map(str, SUPPORTED_STAGES))} gain stages")
    if imod_bits not in SUPPORTED_IMOD_BITS:
        raise DialPeakError(f"--imod-bits {imod_bits}: the drawn DACs have "
                            f"{', '.join(map(str, SUPPORTED_IMOD_BITS))} bits")
    p = [f"p{i}" for i in range(4)]
    m = [f"m{i}" for i in range(imod_bits)]
    o = [f"o{i}" for i in range(4)]
    insts = [
        Instance("xbias", "bias_mirror", {"rref": "rref", "vmb": "vmb", "vtb": "vtb", "vdd": "vdd", "vss": "vss"}),
        Instance("xpk", "peak_dac", {"vmb": "vmb", **{f"p{i}": p[i] for i in range(4)}, "vctrl": "vctrl",
                                     "vdd": "vdd", "vss": "vss"}),
        Instance("xos", "offset_dac", {"vmb": "vmb", **{f"o{i}": o[i] for i in range(4)}, "os": "os",
                                       "sp": "tsp", "sn": "tsn", "vdd": "vdd", "vss": "vss"}),
    ]
    for k in range(1, stages + 1):
        inp, inn = ("inp", "inn") if k == 1 else (f"a{k - 1}p", f"a{k - 1}n")
        sp, sn = ("tsp", "tsn") if k == 1 else ("vdd", "vdd")
        insts += [i for i in _gain_stage(k, inp, inn, f"a{k}p", f"a{k}n", sp, sn) if i.cell not in drop]
    insts += [
        Instance("xpre", "pre_driver", {"inp": f"a{stages}p", "inn": f"a{stages}n", "vtb": "vtb", "outp": "bp",
                                        "outn": "bn", "vdd": "vdd", "vss": "vss"}),
        Instance("xout", "out_stage", {"inp": "bp", "inn": "bn", "outp": "outp", "outn": "outn", "s": "s",
                                       "vdd_ring": "vdd"}),
        Instance("xmod", "mod_dac", {"vmb": "vmb", **{f"m{i}": m[i] for i in range(imod_bits)}, "s": "s",
                                     "vdd": "vdd", "vss": "vss"}),
    ]
    pins = ("inp", "inn", *p, *m, *o, "os", "outp", "outn", "rref", "vdd", "vss")
    return Lane(stages, imod_bits, pins, tuple(insts))
