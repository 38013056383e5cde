# Rival C core layout and sign-off (issue 8): own-device racing ring, launch
# gates and taps on the 3.78 um stdcell pitch, kit sg13g2_stdcell inv_1 /
# dfrbp_1 by reference (the kit GDS is read at build time; GDS only under
# build/rival_c_layout/).
#   rival_c-layout : draw build/rival_c_layout/core/rival_c.gds, print the area
#   rival_c-drc    : kit DRC, full deck, --no_density (density/fill: finished tile only)
#   rival_c-lvs    : kit LVS (deep) vs the xschem netlist + kit CDL stdcell subckts
.PHONY: rival_c-layout rival_c-drc rival_c-lvs
rival_c-layout: setup
	$(PY) blocks/rival_c/layout.py
rival_c-drc: setup
	$(PY) blocks/rival_c/layout.py drc
rival_c-lvs: setup
	$(PY) blocks/rival_c/layout.py lvs
