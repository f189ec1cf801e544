# mk/datasheet.mk: the datasheet's plots (committed; remake after a change to the model or the core).
# Included by the Makefile.

PYTHON        ?= python3
SIGNOFF       ?= signoff
SPECTRUM_FAST ?= tests/cases/model_ideal_fast.json
SPECTRUM_LP   ?= tests/cases/model_ideal_lp.json
RESIDUE_RUN   := build/plots/residue_ss_cold

.PHONY: datasheet-plots

# the model's spectrum in each mode (seconds), and the residue bench at ss_cold: both modes at VCM
# and the rows' ends of the common-mode range, six runs (about 2.5 minutes on two cores)
datasheet-plots: extract
	$(PYTHON) tools/datasheet_plots.py spectrum --fast $(SPECTRUM_FAST) --lp $(SPECTRUM_LP)
	$(SIGNOFF) sim signoff/initpredict.toml residue --corner ss_cold -j 2 --out $(RESIDUE_RUN)
	$(PYTHON) tools/datasheet_plots.py residue $(RESIDUE_RUN)
