# Rival B core layout and sign-off (issues 7 and 5): own-device rows on the
# 3.78 um stdcell pitch, kit sg13g2_stdcell flops/XORs by reference (the kit GDS
# is read at build time; GDS only under build/rival_b_layout/).
#   rival_b-layout : draw build/rival_b_layout/core/rival_b.gds, print the area
#   rival_b-drc    : kit DRC, full deck, --no_density (density/fill: finished tile only)
#   rival_b-lvs    : kit LVS (deep) vs the xschem netlist + kit CDL stdcell subckts
#   rival_b-pex    : klayout-pex 2.5D of the core
#   rival_b-resim  : pre- vs post-layout (kpex) f_slow, f_fast, I_core at tt/ff/ss in short
#                    noiseless windows + the max-step check (~12 min on 2 cores); prints the
#                    table of reports/rival_b_signoff.md (build/rival_b_layout/resim/resim.json)
.PHONY: rival_b-layout rival_b-drc rival_b-lvs rival_b-pex rival_b-resim
rival_b-layout: setup
	$(PY) blocks/rival_b/layout.py
rival_b-drc: setup
	$(PY) blocks/rival_b/layout.py drc
rival_b-lvs: setup
	$(PY) blocks/rival_b/layout.py lvs
rival_b-pex: setup kpex
	$(PY) -c "import importlib.util as u; from shiver import signoff, paths; \
	s = u.spec_from_file_location('L', 'blocks/rival_b/layout.py'); L = u.module_from_spec(s); \
	s.loader.exec_module(L); b = L.build(paths.BUILD / 'rival_b_layout' / 'pex'); \
	print(signoff.pex(b['gds'], 'rival_b', b['dir'] / 'pex', schematic=L.lvs_netlist(b['dir'])))"
rival_b-resim: setup kpex
	$(PY) blocks/rival_b/layout.py resim tt ff ss
