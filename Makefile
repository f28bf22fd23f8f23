# dial-peak: the two commands a new user types (see README).
PY ?= python3
VENV ?= .venv
BIN = $(VENV)/bin

.PHONY: setup demo test bench-ci bench-eye clean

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

# A benchmark, not a test: one 8 mA eye transient at tt on each level (the extracted lane's pick, code 5, and the
# schematic lane's, code 7) in the reference method (spec/design.yaml eye_method_reference) and in the spec's, run
# fresh side by side under GNU time (/usr/bin/time): wall time and peak memory, and their ratios. Builds the lane
# into build/drv1 first unless BUILD names a finished build. Needs two free cores: taskset -c 2,3 make bench-eye
bench-eye: setup
	$(BIN)/dial-peak bench method --cost --corners tt --codes 'pex:tt=5;sch:tt=7' --methods spec $(if $(BUILD),--build $(BUILD))

clean:
	rm -rf build
