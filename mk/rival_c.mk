# Rival C (issue 8): edge-racing collapse core. Netlist/schematic/symbol are
# written from shiver/rival_c.py sizes; benches in benches/rival_c_tran.tpl.
ALL_TARGETS += rival_c
.PHONY: rival_c rival_c-netlist
rival_c-netlist: setup
	$(PY) -m shiver.rival_c
rival_c: rival_c-netlist
	$(PY) -m pytest -q tests/test_rival_c.py
