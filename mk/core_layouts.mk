# The three cores' layouts and sign-off (issues 6-8), one rule set per core:
# own-device rows on the 3.78 um stdcell pitch (kit sg13g2_stdcell cells by
# reference for B and C, read from the kit GDS at build time); GDS only under
# build/<core>_layout/.
#   <core>-layout : draw build/<core>_layout/core/<core>.gds, print the area
#   <core>-drc    : kit DRC, every rule group but density, antenna on (density/fill: finished tile only)
#   <core>-lvs    : kit LVS (deep) vs the xschem LVS netlist (+ kit CDL stdcell subckts)
#   <core>-pex    : klayout-pex 2.5D of the core
#   rival_b-resim : B pre- vs post-layout f_slow, f_fast, I_core at tt/ff/ss in short
#                   noiseless windows + the max-step check (~12 min on 2 cores)
CORES := rival_a rival_b rival_c

define core_layout
.PHONY: $(1)-layout $(1)-drc $(1)-lvs $(1)-pex
$(1)-layout: setup
	$$(PY) blocks/$(1)/layout.py
$(1)-drc: setup
	$$(PY) blocks/$(1)/layout.py drc
$(1)-lvs: setup
	$$(PY) blocks/$(1)/layout.py lvs
$(1)-pex: setup kpex
	$$(PY) -c "import importlib.util as u; from shiver import signoff, paths; \
	s = u.spec_from_file_location('L', 'blocks/$(1)/layout.py'); L = u.module_from_spec(s); \
	s.loader.exec_module(L); b = L.build(paths.BUILD / '$(1)_layout' / 'pex'); \
	print(signoff.pex(b['gds'], '$(1)', b['dir'] / 'pex', schematic=L.lvs_netlist(b['dir'])))"
endef
$(foreach c,$(CORES),$(eval $(call core_layout,$(c))))

.PHONY: rival_a-resim rival_b-resim
#   rival_a-resim : A whole core, noiseless, pre and post (kpex) at tt/ss/ff -> reports/rival_a_resim.csv
rival_a-resim: setup kpex
	$(PY) blocks/rival_a/layout.py resim tt ss ff
rival_b-resim: setup kpex
	$(PY) blocks/rival_b/layout.py resim tt ff ss
ALL_TARGETS += $(CORES:%=%-drc) $(CORES:%=%-lvs) rival_a-resim rival_b-resim
