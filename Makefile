# dial-peak: the two commands a new user types (see README).
PY ?= python3
VENV ?= .venv
BIN = $(VENV)/bin

.PHONY: setup demo test clean

$(BIN)/dial-peak: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

setup: $(BIN)/dial-peak

# The main job: the spec table, the hand analysis (first milestone), the stage benches and the lane benches.
demo: setup
	$(BIN)/dial-peak spec
	$(BIN)/dial-peak hand
	$(BIN)/dial-peak bench load-z
	$(BIN)/dial-peak bench chain-bw
	$(BIN)/dial-peak bench modulation
	$(BIN)/dial-peak bench peak-dac
	$(BIN)/dial-peak bench startup
	$(BIN)/dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40
	$(BIN)/dial-peak trim --corner ss --temp 85
	$(BIN)/dial-peak bench supply-step --codes 3,4,5,6,7,8,9,10,11
	$(BIN)/dial-peak bench mc --corners tt --runs 30
	$(BIN)/dial-peak cells --check
	$(BIN)/dial-peak bench load-z --pex
	$(BIN)/dial-peak bench peak-dac --pex
	$(BIN)/dial-peak bench modulation --pex

test: setup
	$(BIN)/pytest -q

clean:
	rm -rf build
