# A second extractor on every core (issue 29): Magic 8.3 (shiver/magic_pex.py, flattened
# top cell, C only, netlist in kpex's style) on the GDS each core's kpex run read, held
# against kpex (MOS W per model and L) and read by the cores' own readers; --r adds Magic's
# extresist run on C's block.  Needs the three kpex runs first (make rival_a-pex rival_b-pex
# rival_c_block-pex; a missing one is an error naming its target).
#   magic-pex  -> reports/magic_pex.md
.PHONY: magic-pex
magic-pex: setup
	$(PY) -m shiver.flows.magic_cores --r

# The two extractors compared net by net on every core, and one figure per core
# re-simulated on each (issue 29; shiver/flows/extraction.py; resumable); RC=<kpex --mode RC
# netlist of C's block> adds C's race on it.  Needs the three kpex runs as magic-pex does.
#   extraction -> reports/extraction_nets.md, reports/extraction_resim.csv
.PHONY: extraction
extraction: setup
	$(PY) -m shiver.flows.extraction --tables --resim --jobs $${NPROC:-2} $(if $(RC),--rc $(RC))
