# Rival C as one block on die (issue 28): the trimmed core (ring with its trim headers,
# collapse counter) and the tuning loop in one hierarchical schematic.
#   rival_c_block-sch  write blocks/rival_c_block/*.sch, *.sym from shiver/cores/c/ and
#                      the loop's yosys netlist, netlist with xschem -> rival_c_block.spice
.PHONY: rival_c_block-sch
rival_c_block-sch: setup
	$(PY) -m shiver.cores.c.block
