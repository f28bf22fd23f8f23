"""The main job (flow.py) runs every step to the end and exits non-zero only for a failing figure the open list
does not hold. Synthetic steps: no simulator."""
from dial_peak import config, flow, gates, open_list


def _steps(*results):
    def make(r):
        def run():
            if isinstance(r, Exception):
                raise r
            return r
        return run
    return lambda corners: [flow.Step(f"step {i}", make(r)) for i, r in enumerate(results)]


LISTED = open_list.Entry("x", "dj", "mc", "open", "c", "0.2 UI", "w", "l", "s", ("tt",), "modulation code 15")


def listed_failure() -> gates.Check:
    """A failure that the open list holds (an entry made here: the real list may hold no open row)."""
    e = LISTED
    return gates.Check("f", "-", "-", "-", "-", False, e.row, e.bench, e.corners[0], e.cond)


def passing() -> gates.Check:
    return gates.dj(0.01, config.bit_rate(), corner="tt")


def test_listed_failures_exit_zero(monkeypatch):
    monkeypatch.setattr(open_list, "entries", lambda: (LISTED,))
    monkeypatch.setattr(flow, "steps", _steps([passing()], [listed_failure()]))
    assert flow.run("tt") == 0


def test_unlisted_failure_exits_non_zero(monkeypatch):
    monkeypatch.setattr(flow, "steps", _steps([gates.dj(0.2, config.bit_rate(), corner="tt")], [passing()]))
    assert flow.run("tt") == 1


def test_a_step_that_cannot_run_does_not_stop_the_job(monkeypatch):
    ran = []

    def last():
        ran.append("last")
        return [passing()]
    monkeypatch.setattr(flow, "steps", lambda corners: [flow.Step("broken", _raise), flow.Step("last", last)])
    assert flow.run("tt") == 1 and ran == ["last"]


def _raise():
    raise config.DialPeakError("ngspice failed")
