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

# The suite as two pytest processes side by side, each in a build folder of its own and each taking its worker
# count from the cores it may use: the lane's simulation modules, and the layout sign-off with everything else,
# whose tools mostly run one at a time. Both must pass.
SIM_TESTS = tests/test_lane.py tests/test_faults.py tests/test_benches.py tests/test_supply_current.py
test: setup
	@mkdir -p build; DIAL_PEAK_BUILD=$(CURDIR)/build/tests/sim $(BIN)/pytest -q -rx -p no:cacheprovider $(SIM_TESTS) \
	    > build/test-sim.out 2>&1 & sims=$$!; \
	DIAL_PEAK_BUILD=$(CURDIR)/build/tests/rest $(BIN)/pytest -q -rx $(addprefix --ignore=,$(SIM_TESTS)); rest=$$?; \
	wait $$sims; sims=$$?; echo "--- the simulation modules ($(SIM_TESTS)):"; cat build/test-sim.out; \
	echo "make test: simulation modules exit $$sims, the rest exit $$rest"; [ $$sims -eq 0 ] && [ $$rest -eq 0 ]

# A benchmark, not a test: the whole suite with its wall time and tool runs (ngspice, Magic, netgen, KLayout,
# xschem; reused results apart) per module, test and fixture, printed at the end and written beside the tests'
# build folder. Nothing fails on seconds. Pin it as CI is pinned: taskset -c 0,1 make bench-ci
bench-ci: setup
	$(BIN)/pytest -q -rx --ci-profile $${DIAL_PEAK_BUILD:-build/tests}/ci-profile.md

clean:
	rm -rf build
