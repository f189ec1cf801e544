# drawn DAC array

LAYOUT_GDS := build/gds/ip_dac.gds
PYTHON     ?= python3
# a Python with KLayout's module, for the picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: gds extract layout-png

# Always rewritten, as the script takes a second and a planted fault patches it in a copy.
gds:
	mkdir -p build/gds
	$(PYTHON) layout/ip_dac.py $(LAYOUT_GDS)

# the extraction that the converter's benches simulate (signoff/initpredict.toml, cell ip_dac)
extract: gds
	$(SIGNOFF) extract signoff/ip_dac.toml ip_dac

# doc/ip_dac_layout.png from the GDS (committed; remake after a layout change)
layout-png: gds
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(LAYOUT_GDS) doc/ip_dac_layout.png
