# Rival A core layout and sign-off (issue 6): two own-device rows on the
# 3.78 um stdcell pitch around one Metal1/Metal2 channel (no kit cells);
# GDS only under build/rival_a_layout/.
#   rival_a-layout : draw build/rival_a_layout/core/rival_a.gds, print the area
#   rival_a-drc    : kit DRC, full deck, --no_density (density/fill: finished tile only)
#   rival_a-lvs    : kit LVS (deep) vs the xschem LVS netlist of rival_a.sch
#   rival_a-pex    : klayout-pex 2.5D of the core
.PHONY: rival_a-layout rival_a-drc rival_a-lvs rival_a-pex
rival_a-layout: setup
	$(PY) blocks/rival_a/layout.py
rival_a-drc: setup
	$(PY) blocks/rival_a/layout.py drc
rival_a-lvs: setup
	$(PY) blocks/rival_a/layout.py lvs
rival_a-pex: setup kpex
	$(PY) -c "import importlib.util as u; from shiver import signoff, paths; \
	s = u.spec_from_file_location('L', 'blocks/rival_a/layout.py'); L = u.module_from_spec(s); \
	s.loader.exec_module(L); b = L.build(paths.BUILD / 'rival_a_layout' / 'pex'); \
	print(signoff.pex(b['gds'], 'rival_a', b['dir'] / 'pex', schematic=L.lvs_netlist(b['dir'])))"
