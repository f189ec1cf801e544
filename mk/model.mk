# converter model's records, not gating

PYTHON ?= python3

.PHONY: model-records

# SNDR against sampling rate (bit-exact model) and against residue gain (algorithmic loop), ideal
# parameters: doc/records/model_sndr_*.csv and doc/model_sndr_*.png (about 20 core-seconds)
model-records:
	$(PYTHON) tools/model_records.py
