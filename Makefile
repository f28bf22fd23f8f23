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

# The main job for now: the spec table, the hand analysis (first milestone) and the two benches.
demo: setup
	$(BIN)/dial-peak spec
	$(BIN)/dial-peak hand
	$(BIN)/dial-peak bench load-z
	$(BIN)/dial-peak bench chain-bw

test: setup
	$(BIN)/pytest -q

clean:
	rm -rf build
