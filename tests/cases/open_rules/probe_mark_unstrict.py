"""Probe for tests/test_open.py: a non-strict xfail mark is refused at collection."""
import pytest

from dial_peak import open_list


@pytest.mark.xfail(reason=f"open: {open_list.entries()[0].id}")
def test_marked():
    assert False
