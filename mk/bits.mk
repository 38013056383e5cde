# Bit streams from the behavioural generators (issue 3): >= 10^6 bits per
# rival per corner into build/bits/, table into reports/bits.md.  Figures come
# from reports/rival_a_jitter.csv, rival_b_jitter.csv and (C: the trimmed core with its
# tuning loop, shiver.gen_c) rival_c_trim_jitter.csv where they exist, else the
# placeholders in tests/cases/nominal_corners.csv (shiver.bitgen.load_corners).
ALL_TARGETS += bits
.PHONY: bits bits-fault
bits: setup
	$(PY) -m shiver.bitgen --n 1000000 --out $(BUILD)/bits --report reports/bits.md

# planted fault: every jitter noise source x 1/10; must fail the entropy row
bits-fault: setup
	$(PY) -m shiver.bitgen --n 1000000 --noise-scale 0.1 --out $(BUILD)/bits-fault \
	    --report $(BUILD)/bits-fault.md
