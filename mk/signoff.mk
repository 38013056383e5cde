# Sign-off flow on our laid-out cells (issue 5): kit DRC (every rule group of the
# kit deck, antenna included, but density: density/fill apply to a finished tile only), kit LVS (deep) against the xschem
# netlist, klayout-pex 2.5D extraction, and pre/post-layout re-simulation.
SIGNOFF_CELLS ?= inv ring
PEX_CELLS     ?= ring
KPEX_VENV     := $(BUILD)/kpex-venv
KPEX_VERSION  := 0.6.12
KPEX_STAMP    := $(KPEX_VENV)/.installed-v2
KPEX_PYTHON   ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) $(shell command -v python3.12) python3)

.PHONY: drc lvs pex kpex resim signoff
drc: setup
	$(PY) -m shiver.signoff drc $(SIGNOFF_CELLS)
lvs: setup
	$(PY) -m shiver.signoff lvs $(SIGNOFF_CELLS)

# klayout-pex in its own venv (needs Python >= 3.11); idempotent
kpex: $(KPEX_STAMP)
$(KPEX_STAMP):
	@{ $(KPEX_PYTHON) -m venv $(KPEX_VENV) && $(KPEX_VENV)/bin/pip install -q uv && \
	   $(KPEX_VENV)/bin/uv pip install -q --python $(KPEX_VENV)/bin/python \
	     klayout-pex==$(KPEX_VERSION) klayout==$(KLAYOUT_VERSION); } || \
	  { echo "make kpex: could not install klayout-pex $(KPEX_VERSION) in $(KPEX_VENV) (pip/uv); install it by hand" >&2; exit 1; }
	touch $@

pex: setup kpex
	$(PY) -m shiver.signoff pex $(PEX_CELLS)

# DRC + LVS + PEX + pre/post re-simulation -> reports/signoff.md
signoff resim: setup kpex
	$(PY) -m shiver.resim
ALL_TARGETS += signoff
