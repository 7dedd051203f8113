PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
WORKERS ?= $(shell nproc)
CORNER ?= tt
CELL ?= sg13g2_dfrbp_1
ROW ?= 0
COLUMN ?= 0
# SLEW=NS compares the pulse widths at a slew between the grid points, of the clock or of PIN; SLEWS="NS NS" the
# constraints at a constrained and a related pin slew between the points of the constraint index
SLEW ?=
SLEWS ?=
PIN ?=
KIND ?= $(if $(SLEW),min_pulse_width,recovery removal)
# SAMPLE=1 limits a stage to the configuration's sample, the cells that CI characterises
SAMPLE ?=
ONLY := $(if $(SAMPLE),--sample)

.PHONY: setup kit library sample liberty report kit-report test check-entry signoff

# editable, so that the command runs the sources as they are and pip writes nothing into build/
$(VENV)/installed: pyproject.toml Makefile
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --editable ".[test]"
	touch $@

setup: $(VENV)/installed

kit: setup
	$(PY) -m recoverfit kit

library: setup
	$(PY) -m recoverfit all --corner $(CORNER) --workers $(WORKERS) $(ONLY)

sample: setup
	$(PY) -m recoverfit all --corner $(CORNER) --workers $(WORKERS) --sample

liberty: setup
	$(PY) -m recoverfit liberty --corner $(CORNER) $(ONLY)

report: setup
	$(PY) -m recoverfit report --corner $(CORNER) $(ONLY)

# after signoff has judged the committed library
kit-report: setup
	$(PY) -m recoverfit kit-report --corner $(CORNER) --library liberty/recoverfit_sg13g2_$(CORNER).lib \
		--reference build/signoff/recoverfit-committed/models/reference.$(CORNER).csv

# the ngspice tests run one per worker
test: setup
	$(PY) -m pytest -q -rxX -n $(WORKERS)

check-entry: setup
	$(PY) -m recoverfit check-entry --corner $(CORNER) --cell $(CELL) \
		$(if $(SLEW),--slew $(SLEW),$(if $(SLEWS),--slews $(SLEWS),--row $(ROW) --column $(COLUMN))) \
		$(addprefix --kind ,$(KIND)) \
		$(if $(PIN),--pin $(PIN)) $(ONLY)

signoff: sample
	signoff run signoff/recoverfit.toml
