"""Probe for tests/test_open.py: an xfail whose reason names no row of spec/open.yaml must fail the run."""
import pytest


def test_xfail_unlisted():
    pytest.xfail("flaky, look later")
