# Rival C as one block on die (issue 28): the trimmed core (ring with its trim headers,
# collapse counter) and the tuning loop in one hierarchical schematic.
#   rival_c_block-sch  write blocks/rival_c_block/*.sch, *.sym from shiver/cores/c/ and
#                      the loop's yosys netlist, netlist with xschem -> rival_c_block.spice
.PHONY: rival_c_block-sch
rival_c_block-sch: setup
	$(PY) -m shiver.cores.c.block
# Layout of the whole block (blocks/rival_c_block/layout.py; GDS under build/rival_c_block_layout/):
#   rival_c_block-layout  draw the block, print its area by part
#   rival_c_block-drc     kit DRC, every rule group but density, antenna on
#   rival_c_block-lvs     kit LVS (deep) vs the xschem LVS netlist of rival_c_block.sch + kit CDL
#   rival_c_block-pex     klayout-pex 2.5D (C) of the flattened block (signoff.flat_copy; canonical
#                         card order), read back against the schematic with the kit cells expanded
#                         and written with its net names (shiver.cores.c.block_post)
#                         -> build/rival_c_block_layout/block/pex/rival_c_block_post.spice
#   rival_c_block-pex-rc  the same in R + C mode (spec extraction_rc_args), the ring's resistor
#                         networks kept -> build/rival_c_block_layout/block/pex_rc/rival_c_block_post_rc.spice
.PHONY: rival_c_block-layout rival_c_block-drc rival_c_block-lvs rival_c_block-pex rival_c_block-pex-rc
rival_c_block-layout: setup
	$(PY) blocks/rival_c_block/layout.py
rival_c_block-drc: setup
	$(PY) blocks/rival_c_block/layout.py drc
rival_c_block-lvs: setup
	$(PY) blocks/rival_c_block/layout.py lvs
rival_c_block-pex: setup kpex
	$(PY) blocks/rival_c_block/layout.py pex
rival_c_block-pex-rc: setup kpex
	$(PY) blocks/rival_c_block/layout.py pex-rc
# Post-layout races of the whole block (issue 29, item 2; shiver/cores/c/block_race.py, block_drift.py):
#   rival_c_block-drift  noiseless races of the block at preset trim codes (tt 0, 16, 31; tt, ss, ff at the
#                        settled code and its neighbour) on its schematic netlist (pre) and the kpex 2.5D
#                        netlist (post), at most 3 ngspice at a time, resumes -> reports/rival_c_block_drift.csv,
#                        .md; another extraction: make rival_c_block-drift DRIFT_ARGS="--netlist post_rc=PATH"
POST_NET := $(BUILD)/rival_c_block_layout/block/pex/rival_c_block_post.spice
DRIFT_ARGS ?=
.PHONY: rival_c_block-drift
$(POST_NET):
	$(MAKE) rival_c_block-pex
rival_c_block-drift: setup $(if $(DRIFT_ARGS),,$(POST_NET))
	$(PY) -m shiver.cores.c.block_drift --jobs 3 $(DRIFT_ARGS)
# C's plant after layout (issue 30; shiver/cores/c/block_ring.py, post_plant.py):
#   rival_c-post-plant  noiseless races of the ring cut of the R + C extraction: the whole block's drift
#                       points, 27 corners x codes 0, 8, 15, 16, 24, 31 and the settled code +-1, 40 dice at
#                       tt and ss x codes 0, 16, 31; NPROC at a time, resumes -> reports/rival_c_post_plant.csv
POST_RC := $(BUILD)/rival_c_block_layout/block/pex_rc/rival_c_block_post_rc.spice
.PHONY: rival_c-post-plant
$(POST_RC):
	$(MAKE) rival_c_block-pex-rc
rival_c-post-plant: setup $(POST_NET) $(POST_RC)
	$(PY) -m shiver.cores.c.post_plant --jobs $${NPROC:-2}
