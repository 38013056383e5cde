# shiver-rings: the two entry points are `make all` and `make test`.
SHELL        := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
BUILD        := build
VENV         := $(BUILD)/venv
PY           := $(VENV)/bin/python
STAMP        := $(VENV)/.installed-v1
PYPKGS       := numpy scipy pytest pytest-xdist klayout
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS ?= 1

ALL_TARGETS  :=
# each block/bench/flow adds its own targets (and appends to ALL_TARGETS) in mk/<name>.mk
-include mk/*.mk

.PHONY: all test setup spec params milestone1 bits benches drc lvs pex clean
all: setup spec params milestone1 $(ALL_TARGETS)
	$(PY) -m shiver.datasheet

# --- set-up: idempotent; everything a fresh machine needs -----------------
setup: $(STAMP)
$(STAMP):
	@command -v ngspice >/dev/null || { apt-get update && apt-get install -y ngspice; }
	@command -v klayout >/dev/null || { apt-get update && apt-get install -y klayout; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q $(PYPKGS)
	touch $@

test: setup kpex
	$(PY) -m pytest -n $${NPROC:-$$(nproc)} -q -rfE --durations=30 --whole-suite tests

spec: setup
	$(PY) -m shiver.spec

params: setup
	$(PY) -m shiver.devparams --out reports/devparams.csv

clean:
	rm -rf $(BUILD)/work


milestone1: setup
	$(PY) -m shiver.sizing
