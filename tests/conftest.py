import pytest

from dial_peak import config


@pytest.fixture(scope="session")
def signoff():
    return config.corners()
