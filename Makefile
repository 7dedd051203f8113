PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
WORKERS ?= $(shell nproc)
CORNER ?= tt
CELL ?= sg13g2_dfrbp_1
ROW ?= 0
COLUMN ?= 0
KIND ?= recovery removal

.PHONY: setup kit library liberty report test check-entry signoff

# editable, so that the command runs the sources as they are and pip writes nothing into build/
$(VENV)/installed: pyproject.toml Makefile
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --editable ".[test]"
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
	$(PY) -m recoverfit check-entry --corner $(CORNER) --cell $(CELL) --row $(ROW) --column $(COLUMN) \
		$(addprefix --kind ,$(KIND))

signoff: library
	signoff run signoff/recoverfit.toml
