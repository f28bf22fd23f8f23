# dial-peak: the two commands a new user types (see README).
PY ?= python3
VENV ?= .venv
BIN = $(VENV)/bin

.PHONY: setup demo test bench-ci clean

$(BIN)/dial-peak: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

setup: $(BIN)/dial-peak

# The main job: the spec table with each row's state, then every bench at tt, ss/85 C and ff/-40 C, the leaf
# cells' DRC/LVS/extraction and the extracted benches, to the end; one summary of every check and the open list.
# Exits non-zero only for a failing figure that spec/open.yaml does not list. Writes only under build/.
demo: setup
	$(BIN)/dial-peak spec
	$(BIN)/dial-peak signoff

test: setup
	$(BIN)/pytest -q -rx

# A benchmark, not a test: the whole suite with its wall time and tool runs (ngspice, Magic, netgen, KLayout,
# xschem; reused results apart) per module, test and fixture, printed at the end and written beside the tests'
# build folder. Nothing fails on seconds. Pin it as CI is pinned: taskset -c 0,1 make bench-ci
bench-ci: setup
	$(BIN)/pytest -q -rx --ci-profile $${DIAL_PEAK_BUILD:-build/tests}/ci-profile.md

clean:
	rm -rf build
