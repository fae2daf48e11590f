# Recapo: deck templates -> device LUT/fit -> ratio -> cell model -> pin charge -> Liberty -> sign-off.
# Every stage is cached by deck hash, so a second `make` on an unchanged tree runs no ngspice.
# `make` builds the default set (all cells at the four spine corners); `make test` runs the tests,
# which regenerate the fixed CI sample (CI_CELLS x CI_CORNERS) and check the committed samples.
SHELL := /bin/bash
PYTHON3 ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
CELLS := a221oi_1 nor3_4 clkbuf_8 mux2i_2 fa_1 inv_1 nand2_1 ebufn_4 dlxtp_1 sdfxtp_1 dfxtp_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v20
# The fixed sample CI regenerates afresh and compares byte for byte with samples/ (README).
CI_CELLS := a221oi_1 mux2i_2 dfxtp_1
CI_CORNERS := tt_025C_1v80 tt_025C_0v20
SAMPLES := $(CORNERS:%=samples/recapo_hd__%.lib)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export TMPDIR := /tmp
# One BLAS thread per process: the work runs in parallel by decks and processes, and a BLAS pool
# per process spins on the cores the other workers use (measured: the gate-part prediction of
# a221oi_1 at tt_025C_1v80 took 61 s of CPU with OpenBLAS's default threads on 6 cores and 11 s
# with one, 11.3 s and 13.5 s of wall; bench/ci_time.sh).
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export MKL_NUM_THREADS := 1
export RECAPO_CELLS ?= $(CELLS)
export RECAPO_CORNERS ?= $(CORNERS)

.PHONY: all setup device ratio extract cells pincap predict nldm seq steps frags candidates gates verdict liberty signoff verify path report test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: setup device ratio extract cells pincap predict nldm seq steps candidates gates verdict liberty signoff verify path report

setup: $(VENV)/ok

$(VENV)/ok: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	touch $@

device: setup
	$(PY) -m recapo.device.cv_lut
	$(PY) -m recapo.device.charge_check
	$(PY) -m recapo.device.cv_fit

ratio: setup
	$(PY) -m recapo.ratio.solver

extract: setup
	$(PY) -m recapo.pincap.extract

# The cell model at every corner: truth tables, Vmin scans, speed probes.
cells: setup
	$(PY) -m recapo.cell.truth
	$(PY) -m recapo.cell.speed

pincap: cells extract
	$(PY) -m recapo.pincap.pin_charge
	$(PY) -m recapo.pincap.pin_charge_seq

predict: device pincap
	$(PY) -m recapo.pincap.predict

# NLDM: the drive ladder sets the axes and limits (docs/NLDM.md), then one deck per cell, corner
# and related pin; `steps` re-runs every table with the time step and reltol halved.
nldm: cells pincap
	$(PY) -m recapo.liberty.drive
	$(PY) -m recapo.liberty.nldm

# Tri-state, latch and flop cells (docs/SEQUENTIAL.md): delay tables of every arc (their own
# ladder sets max_capacitance), then setup / hold / min_pulse_width by bisection.
# The ladders first; then the table and the constraint decks side by side (each stage alone leaves
# cores idle: a flop has 2 table decks and 6 constraint decks of a few minutes each).
seq: cells pincap
	$(PY) -m recapo.liberty.seq_table --ladders
	@$(PY) -m recapo.liberty.seq_table & t=$$!; $(PY) -m recapo.liberty.constraint; c=$$?; wait $$t; s=$$?; \
	  [ $$c -eq 0 ] && [ $$s -eq 0 ]

steps: nldm
	$(PY) -m recapo.liberty.nldm --steps

# One fragment per (cell, corner) in work/frag/<corner>/, merged per corner into samples/.
frags: pincap nldm seq
	@set -e; for k in $(RECAPO_CORNERS); do for c in $(RECAPO_CELLS); do \
	  $(PY) -m recapo.liberty.writer frag sky130_fd_sc_hd__$${c#sky130_fd_sc_hd__} $$k; done; done

# The candidate library per corner: every fragment, what the accuracy gates measure (not for use).
candidates: frags
	@set -e; for k in $(RECAPO_CORNERS); do \
	  $(PY) -m recapo.liberty.writer candidate $$k \
	    $$(for c in $(RECAPO_CELLS); do echo work/frag/$$k/sky130_fd_sc_hd__$${c#sky130_fd_sc_hd__}.lib; done); done

# The accuracy gates measured on the candidates (docs/GATES.md): pin caps and tables against the
# kit, every arc and state against an independent simulation at points the tables never saw.
gates: candidates
	$(PY) -m recapo.liberty.shipped
	$(PY) -m recapo.liberty.shipped_tables
	$(PY) -m recapo.liberty.verify $(RECAPO_CORNERS:%=work/lib/candidate__%.lib)
	$(PY) -m recapo.liberty.verify_seq $(RECAPO_CORNERS:%=work/lib/candidate__%.lib)

# One verdict per corner (reports/verdict__<corner>.json): a cell that misses a gate is left out
# of the written library and listed by name in UNMET.md.
verdict: gates
	$(PY) -m recapo.liberty.verdict $(RECAPO_CORNERS)
	$(PY) -m recapo.liberty.verdict --unmet

# The written libraries: the fragments whose verdict passes (the merge refuses one without).
liberty: verdict
	@set -e; for k in $(RECAPO_CORNERS); do \
	  $(PY) -m recapo.liberty.writer merge $$k samples/recapo_hd__$$k.lib \
	    $$(for c in $(RECAPO_CELLS); do echo work/frag/$$k/sky130_fd_sc_hd__$${c#sky130_fd_sc_hd__}.lib; done); done

signoff: liberty
	$(PY) -m recapo.liberty.qa $(SAMPLES)
	$(PY) -m recapo.liberty.seq_signoff

# The verification gate on the written libraries: every cell written passes (cached decks).
verify: liberty
	$(PY) -m recapo.liberty.verify --gate $(SAMPLES)
	$(PY) -m recapo.liberty.verify_seq --gate $(SAMPLES)

# OpenSTA (sample, SDC, SPEF wires) against ngspice on a >= 6-stage chain per corner; SDF round
# trip. A corner whose path misses is left out whole (recapo.liberty.verdict --path).
path: liberty
	@$(PY) -m recapo.liberty.path_timing; p=$$?; $(PY) -m recapo.liberty.verdict --path $(RECAPO_CORNERS); \
	  v=$$?; $(PY) -m recapo.liberty.verdict --unmet && [ $$p -eq 0 ] && [ $$v -eq 0 ]

report: signoff predict ratio device steps verify path
	$(PY) -m recapo.report

# Tests by part, each stage timed (CI prints the times); the fixed sample is built by the tests.
test: setup
	@RECAPO_CELLS="$(CI_CELLS)" RECAPO_CORNERS="$(CI_CORNERS)" RECAPO_REPORTS="$(CURDIR)/work/reports" \
	  bash tests/stages.sh

clean:
	rm -rf work
