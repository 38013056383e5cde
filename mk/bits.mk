# Bit streams from the behavioural generators (issue 3): >= 10^6 bits per
# rival per corner into build/bits/, table into reports/bits.md.  Figures come
# from reports/rival_a_jitter.csv, rival_b_jitter.csv and (C: the trimmed core with its
# tuning loop, shiver.cores.c.gen) rival_c_trim_jitter.csv where they exist, else the
# placeholders in tests/cases/nominal_corners.csv (shiver.bitgen.load_corners).
ALL_TARGETS += bits
.PHONY: bits bits-fault
bits: setup
	$(PY) -m shiver.flows.bits_report --n 1000000 --out $(BUILD)/bits --report reports/bits.md

# planted fault: every jitter noise figure x 1/10, tests/faults/noise_tenth.patch applied to copies
# of the jitter tables (tests/noise_fault.py); must fail the entropy row
bits-fault: setup
	$(PY) tests/noise_fault.py --copies $(BUILD)/bits-fault/tables
	$(PY) -m shiver.flows.bits_report --n 1000000 \
	    --corners $(addprefix $(BUILD)/bits-fault/tables/,rival_a_jitter.csv rival_b_jitter.csv rival_c_trim_jitter.csv) \
	    --out $(BUILD)/bits-fault --report $(BUILD)/bits-fault.md

# The larger bit run (issue 21), not part of `make all` (several CPU-hours):
#   jitter-all  each rival's own noisy benches at all 27 corners, pre-layout (tt/ss/ff copied from
#               each rival's table, 24 corners run) -> reports/rival_<x>_jitter_all.csv (resumable)
#   bits-large  10^8 bits per rival, corner and stage (27 pre, tt/ss/ff post) through SP800-22 over
#               100 sequences and the SP800-90B estimators, the delivered check against IID twins and
#               the restart test -> reports/bits_large.{csv,md} (resumable per stream in build/bits_large)
.PHONY: jitter-all bits-large
jitter-all: setup
	for r in a b c; do $(PY) -m shiver.flows.jitter_all --rival $$r --jobs $${NPROC:-2} || exit 1; done
bits-large: setup
	$(PY) -m shiver.flows.bits_large_run --jobs $${NPROC:-2}
