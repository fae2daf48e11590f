# Recapo spine: deck templates -> device LUT/fit -> ratio -> pin charge -> Liberty -> sign-off.
# Every stage is cached by deck hash, so a second `make` on an unchanged tree runs no ngspice.
SHELL := /bin/bash
PYTHON3 ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
CELL := sky130_fd_sc_hd__a221oi_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v20
SAMPLES := $(CORNERS:%=samples/recapo_hd__%.lib)
FRAGS := $(CORNERS:%=work/frag/%/$(CELL).lib)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export TMPDIR := /tmp

.PHONY: all setup device ratio extract pincap predict liberty signoff report test clean FORCE
.DELETE_ON_ERROR:
# Fragments are kept for inspection; make would otherwise delete them as intermediates.
.SECONDARY:

all: setup device ratio extract pincap predict liberty signoff report

setup: $(VENV)/ok

$(VENV)/ok: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	touch $@

device: setup
	$(PY) -m recapo.cv_lut
	$(PY) -m recapo.charge_check
	$(PY) -m recapo.cv_fit

ratio: setup
	$(PY) -m recapo.ratio

extract: setup
	$(PY) -m recapo.extract

pincap: setup extract
	$(PY) -m recapo.pin_charge

predict: device pincap
	$(PY) -m recapo.predict

work/frag/%/$(CELL).lib: FORCE setup
	$(PY) -m recapo.liberty frag $(CELL) $*

samples/recapo_hd__%.lib: work/frag/%/$(CELL).lib
	$(PY) -m recapo.liberty merge $* $@ $^

liberty: pincap $(SAMPLES)
	$(PY) -m recapo.truth

signoff: liberty
	$(PY) -m recapo.shipped
	$(PY) -m recapo.qa $(SAMPLES)

report: signoff predict ratio device
	$(PY) -m recapo.report

test: all
	$(PY) -m pytest -q

clean:
	rm -rf work
