# CLAMP RECORDS OUTSIDE CI

CLAMP_DIR := build/clamp
CLAMP_JOBS := 2

.PHONY: clamp-records

# Every clamp deck at the five corners of doc/clamp.md, schematic only
clamp-records: python-packages
	python3 benches/clamp/run.py --out $(CLAMP_DIR) -j $(CLAMP_JOBS)
