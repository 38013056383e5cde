# shiver-rings: the two entry points are `make all` and `make test`.
SHELL        := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
BUILD        := build
VENV         := $(BUILD)/venv
PY           := $(VENV)/bin/python
STAMP        := $(VENV)/.installed-v2
KLAYOUT_VERSION := 0.30.12
PYPKGS       := numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 pytest-xdist==3.9.0 klayout==$(KLAYOUT_VERSION)
# command:Debian package of every tool the flows and tests run (apt-get when missing)
APT_TOOLS    := ngspice:ngspice klayout:klayout xschem:xschem yosys:yosys iverilog:iverilog vvp:iverilog patch:patch magic:magic
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS ?= 1

ALL_TARGETS  :=
# each block/bench/flow adds its own targets (and appends to ALL_TARGETS) in mk/<name>.mk
-include mk/*.mk

.PHONY: all test setup spec params milestone1 bits benches drc lvs pex clean
all: setup spec params milestone1 $(ALL_TARGETS)
	$(PY) -m shiver.flows.crosscheck
	$(PY) -m shiver.flows.datasheet

# --- set-up: idempotent; everything a fresh machine needs -----------------
setup: $(STAMP)
$(STAMP):
	@for t in $(APT_TOOLS); do x=$${t%%:*}; pkg=$${t#*:}; \
	  command -v $$x >/dev/null || { apt-get update && apt-get install -y $$pkg && command -v $$x >/dev/null; } || \
	  { echo "make setup: could not install $$pkg (apt-get); install it by hand" >&2; exit 1; }; done
	@{ python3 -m venv $(VENV) && $(VENV)/bin/pip install -q --upgrade pip && \
	   $(VENV)/bin/pip install -q $(PYPKGS); } || \
	  { echo "make setup: could not install $(PYPKGS) in $(VENV) (pip); install them by hand" >&2; exit 1; }
	touch $@

test: setup kpex
	$(PY) -m pytest -n $${NPROC:-$$(nproc)} --dist loadgroup -q -rfE --durations=30 --whole-suite tests

spec: setup
	$(PY) -m shiver.spec

params: setup
	$(PY) -m shiver.devparams --out reports/devparams.csv

clean:
	rm -rf $(BUILD)/work


milestone1: setup
	$(PY) -m shiver.sizing
