"""pytest plugin for tests/test_gates.py's self-check: with DIAL_PEAK_FORCE_VERDICT=pass (or fail) every gate's
verdict is forced that way, so the gate tests must fail wherever a verdict was bypassed."""
import os


def pytest_configure(config):
    from dial_peak import gates
    forced = os.environ["DIAL_PEAK_FORCE_VERDICT"] == "pass"
    gates._verdict = lambda ok: forced
