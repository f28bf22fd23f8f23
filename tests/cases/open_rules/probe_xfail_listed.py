"""Probe for tests/test_open.py: an xfail naming a row of spec/open.yaml is allowed."""
import pytest

from dial_peak import open_list


def test_xfail_listed():
    pytest.xfail(f"open: {open_list.entries()[0].id}")
