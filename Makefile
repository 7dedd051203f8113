PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
WORKERS ?= $(shell nproc)
CORNER ?= tt

.PHONY: setup kit library liberty report test check-entry signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check ".[test]"
	touch $@

setup: $(VENV)/installed

kit: setup
	$(PY) -m recoverfit kit

library: setup
	$(PY) -m recoverfit all --corner $(CORNER) --workers $(WORKERS)

liberty: setup
	$(PY) -m recoverfit liberty --corner $(CORNER)

report: setup
	$(PY) -m recoverfit report --corner $(CORNER)

test: setup
	$(PY) -m pytest -q

check-entry: setup
	$(PY) -m recoverfit check-entry --corner $(CORNER) --row 0 --column 0

signoff: library
	signoff run signoff/recoverfit.toml
