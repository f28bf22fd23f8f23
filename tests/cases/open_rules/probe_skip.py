"""Probe for tests/test_open.py: a plain skip must fail the run."""
import pytest


def test_skipped():
    pytest.skip("no reason")
