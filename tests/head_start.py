"""The head start's extracted eye runs (tests/conftest.py), in a process of its own: the extracted lane's eye at each
corner's pick (tests/test_eye_pex.py's runs) into the tests' build folder's run store, where the suite reads them
back. Argument: the finished build's folder. Not a test module."""
import sys
from pathlib import Path

from plans import PEX_PICKS

from dial_peak import config, trim
from dial_peak.benches import eye_pex

if __name__ == "__main__":
    eye_pex.run(config.corners(), range(16), trim.imod_codes("both"), build_dir=Path(sys.argv[1]), picks=PEX_PICKS)
