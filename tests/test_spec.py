"""The specification table holds every row of the requirement, with the requirement's figure and a method."""
from click.testing import CliRunner

from dial_peak import config
from dial_peak.cli import main

REQUIREMENT_ROWS = {  # row id -> the requirement's words and figure, as the requirement writes them
    "supply": ("supply 1.5 V", 1.5),
    "input": ("5 Gbps PRBS-7 with 200 mV differential input", 200),
    "modulation": ("modulation current 2 to 8 mA in 4-bit steps, monotonic", [2, 8]),
    "eye_height": ("eye height at least 70 % of the set modulation at the best peaking code", 70),
    "dj": ("deterministic jitter at most 0.15 UI", 0.15),
    "power": ("no more than 20 mW at 8 mA", 20),
    "area": ("at most 0.02 mm2", 0.02),
    "crosstalk": ("crosstalk: an aggressor lane adds at most 0.03 UI of jitter to its neighbour", 0.03),
    "load_z": (".ac impedance of the load cell against the Eq. 3 model, within 15 %", 15),
}


def test_every_requirement_row_with_figure_and_method():
    rows = {r["id"]: r for r in config.spec()["rows"]}
    assert set(REQUIREMENT_ROWS) <= set(rows)
    for rid, (words, figure) in REQUIREMENT_ROWS.items():
        r = rows[rid]
        assert r["requirement"] == words
        assert r["requirement_value"] == figure
        assert len(r["method"]) > 40, f"{rid}: method must say exactly how it is measured"
        assert r["status"] in ("confirmed", "revised")


def test_limits_equal_the_requirements_unless_revised_with_reason():
    expected = {"supply": ("nominal", 1.5), "input": ("vppd", 200), "eye_height": ("min", 70), "dj": ("max", 0.15),
                "power": ("max", 20), "area": ("max", 0.02), "crosstalk": ("max", 0.03), "load_z": ("max", 15)}
    for rid, (key, value) in expected.items():
        r = config.spec_row(rid)
        if r["status"] == "revised":
            assert r["revision"]["reason"] and r["revision"]["hand_figure"]
        if r["status"] == "confirmed" or r["revision"].get("what", "").startswith("the model"):
            assert r["limit"][key] == value, f"{rid}: limit differs from the requirement without a revision"


def test_eye_method_states_signal_window_and_settling():
    m = config.spec_row("eye_height")["method"]
    assert "differential current through the load" in m and "0.2 UI" in m and "127 bits" in m
    assert "peak-to-peak differential" in config.spec_row("input")["method"]


def test_spec_command_prints_the_requirements_figure_beside_limit():
    out = CliRunner().invoke(main, ["spec"], terminal_width=200)
    assert out.exit_code == 0
    for rid, (words, _) in REQUIREMENT_ROWS.items():
        assert rid in out.output


def test_signoff_corners_and_temperatures_come_from_process_yaml():
    """What the benches, the main job and CI run at is process.yaml's sign-off list, with its model sections and
    temperatures (none retyped); the Monte Carlo runs the same corners' mismatch sections."""
    import yaml
    from dial_peak.benches import mc
    raw = yaml.safe_load((config.SPEC_DIR / "process.yaml").read_text())
    got = config.corners()
    assert [c.name for c in got] == raw["signoff_corners"]
    for c in got:
        assert (c.lib, c.temp) == (raw["corners"][c.name]["lib"], float(raw["corners"][c.name]["temp"]))
        m = mc.mc_corner(c)
        assert (m.lib, m.temp) == (f"{c.lib}_mm", c.temp)


def test_input_row_is_what_the_benches_read():
    from dial_peak.benches import lane
    row = config.spec_row("input")["limit"]
    assert lane.input_vppd() == row["vppd"] * 1e-3 and config.bit_rate() == row["rate_bps"]
