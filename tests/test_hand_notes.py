"""The hand notes of spec/spec.yaml and the hand-analysis report carry no typed figures: every figure is a named
placeholder filled from the run. Fast: synthetic stage points and netlists, no simulator, no xschem."""
import re
from string import Formatter

import pytest

from dial_peak import config, hand, hand_report
from dial_peak.cli import hand_cmd
from dial_peak.hand import StagePoint

PLACEHOLDER = re.compile(r"\{[^{}]*\}")
CITATION = re.compile(r"\b(?:Eq|Fig)\. \d+(?:\([a-z]\))?|\b1/gm\b")  # "Eq. 3", "Fig. 1(b)", "1/gm": labels and formulas
NUMBER = re.compile(r"\d+(?:\.\d+)?")


def requirement_figures() -> set[float]:
    """The requirement's own figures, as each row's requirement_value states them."""
    out = set()
    for r in config.spec()["rows"]:
        v = r["requirement_value"]
        out.update(float(x) for x in (v if isinstance(v, list) else [v]))
    return out


def typed_figures(text: str, allowed: set[float]) -> list[str]:
    """Numbers written into a template outside its {placeholders}, other than the requirement's figures."""
    bare = CITATION.sub("", PLACEHOLDER.sub("", text))
    return [n for n in NUMBER.findall(bare) if float(n) not in allowed]


def templates() -> list[tuple[str, str]]:
    out = []
    for r in config.spec()["rows"]:
        if "hand_note" in r:
            out.append((f"{r['id']}.hand_note", r["hand_note"]))
        if (r.get("revision") or {}).get("hand_figure"):
            out.append((f"{r['id']}.revision.hand_figure", r["revision"]["hand_figure"]))
        if (r.get("revision") or {}).get("reason"):
            out.append((f"{r['id']}.revision.reason", r["revision"]["reason"]))
    return out


@pytest.mark.parametrize("where,text", templates())
def test_notes_carry_no_typed_figure(where, text):
    assert typed_figures(text, requirement_figures()) == [], f"{where}: typed figure(s) in {text!r}"


def test_typed_figure_check_can_fail():
    allowed = requirement_figures()
    assert typed_figures("a 4-stage chain gain of about 22-24 dB turns 200 mVppd into 1 Vppd", allowed) == \
        ["4", "22", "24", "1"]
    assert typed_figures("at ss/85 C, hand budget 16.8 mW", allowed) == ["85", "16.8"]
    assert typed_figures("{stages} stages within 0.15 UI and 20 mW (Eq. 3, Fig. 1(b))", allowed) == []


# ---- a synthetic run: two corners, five Vctrl, and the LVS netlists the budgets read ----

NETLISTS = {
    "gain_stage": """.subckt gain_stage inp inn vctrl vtb outp outn vdd vss
xpair inp inn outp outn tail in_pair
.ends
.subckt in_pair inp inn outp outn tail
XM1 outn inp tail tail sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=10 m=1
XM2 outp inn tail tail sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=10 m=1
.ends
.subckt ai_load outp outn g3 g4 vdd
XM4 vdd g4 outp outp sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 m=1
.ends
.subckt keepalive vtb outp outn vss
XM9 outp vtb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=9 nf=1 m=1
.ends
.subckt triode_res g3 g4 vctrl vdd
XM6 g4 vctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=3 m=1
.ends
.subckt tail_src tail vtb vss
XM7 tail vtb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=210 nf=14 m=1
.ends
""",
    "pre_driver": """.subckt pre_driver inp inn vtb outp outn vdd vss
XM1 outn inp tail tail sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=10 m=1
XM7 tail vtb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=420 nf=21 m=1
.ends
""",
}
OTHER = """.subckt {cell} a b
XM1 a b a a sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 m=2
.ends
"""


def point(corner, vctrl, r_pfet, gnd=False, i_tail=0.68e-3):
    return StagePoint(corner=corner, vctrl=vctrl, gm_load=5.6e-3, cgs_load=22e-15, r_pfet=r_pfet, gm_pair=6.1e-3,
                      g_out=0.15e-3, c_load=144e-15, vgs_load=0.75 if gnd else 0.69, vgs_pair=0.6, vds_pair=0.6,
                      vdsat_pair=0.08, vds_tail=0.11 if gnd else 0.21, vdsat_tail=0.09, i_tail=i_tail,
                      v_out=0.75 if gnd else 0.81, i_keepalive=4.2e-5, i_supply=2.7e-3, vds_replica=0.27)


@pytest.fixture
def run(monkeypatch, tmp_path):
    def netlist_cell(cell, lvs=False, **_):
        p = tmp_path / f"{cell}.spice"
        p.write_text(NETLISTS.get(cell, OTHER.format(cell=cell)))
        return p
    monkeypatch.setattr(hand.netlist, "netlist_cell", netlist_cell)
    stages = config.design()["stages"]
    rs = (190, 260, 330, 450, 670)
    tied = {c: [point(c, v, r, i_tail=it) for v, r in zip((0, 0.2, 0.3, 0.4, 0.5), rs)]
            for c, it in (("tt", 0.68e-3), ("ss85", 0.70e-3))}
    gnd = {c: [point(c, 0, rs[0], gnd=True)] for c in tied}
    summaries = {c: hand.chain_summary(p, stages, config.design()["max_inband_peaking_db"]) for c, p in tied.items()}
    budgets = hand.budgets(tied, stages)
    bench = {c: {"bw_nopeak": 1.5e9, "gain_db": 2.0, "best": {"bw": 3.5e9, "vctrl": 0.5}} for c in tied}
    return tied, gnd, summaries, budgets, bench, stages


def test_budgets_read_ratio_and_bias_from_netlist_and_run(run):
    tied, _, _, b, _, stages = run
    assert b["pre_driver_ratio"] == pytest.approx(2.0)          # 420/0.3 over 210/0.3, not a typed ratio
    assert b["op_bench_stages"] == 3                              # Xdrv, Xdut, Xnext in benches/stage_op
    p = tied["tt"][0]
    assert b["currents_a"]["tt"]["bias"] == pytest.approx(p.i_supply - 3 * (p.i_tail + 2 * p.i_keepalive))
    assert b["currents_a"]["tt"]["peak_dac"] == config.design()["peak_dac_current_max"]
    assert b["power_w"]["tt"] == pytest.approx(config.supply() * sum(b["currents_a"]["tt"].values()))


def test_every_placeholder_is_a_figure_the_report_provides(run):
    figs = hand_report.figures(*run)
    for where, text in templates():
        names = {f for _, f, _, _ in Formatter().parse(text) if f is not None}
        assert names <= set(figs), f"{where}: unknown {sorted(names - set(figs))}"
        filled = hand_report.fill(text, figs)
        assert "{" not in filled and "}" not in filled, where
    power = hand_report.fill(config.spec_row("power")["hand_note"], figs)
    assert figs["power_mw_max"] in power and figs["pre_driver_ratio"] == "2.00"


def test_report_renders_every_note_filled(run):
    text = hand_report.render(*run)
    assert not re.findall(r"\{\w*\}", text)   # the limit column prints the limit's dict, so braces alone are fine
    f = hand_report.figures(*run)
    for key in ("chain_gain_db_min", "power_mw_max", "area_mm2", "pair_w_um", "tail_w_um", "pre_tail_w_um"):
        assert f[key] in text, key
    tied, gnd, summaries, budgets, _, stages = run
    text = hand_report.render(tied, gnd, summaries, budgets, None, stages)   # --no-bench still renders
    assert "chain bench was not run" in text


def test_fill_fails_loudly_on_an_unknown_placeholder(run):
    figs = hand_report.figures(*run)
    with pytest.raises(config.DialPeakError, match="chain_gain_db_typo"):
        hand_report.fill("gain {chain_gain_db_typo} dB", figs)
    for bad in ("gain {} dB", "gain {stages:.2f}", "gain {stages!r}", "gain {stages", "gain {stages.real}"):
        with pytest.raises(config.DialPeakError):
            hand_report.fill(bad, figs)
    assert hand_report.fill("{stages} stages", {"stages": "4"}) == "4 stages"


def test_hand_writes_the_checkout_only_when_asked():
    assert hand_report.DEFAULT_PATH == config.BUILD_DIR / "reports" / "hand-analysis.md"
    assert hand_report.DOCS_PATH == config.ROOT / "docs" / "hand-analysis.md"
    opts = {p.name: p for p in hand_cmd.params}
    assert opts["to_docs"].default is False and opts["to_docs"].is_flag
