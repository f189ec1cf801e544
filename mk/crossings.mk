# block benches at the crossing corners, a record outside CI

CROSS_CONFIG  := tools/crossings.toml
CROSS_CORNERS := ss_cold,ff_hot_lv,ff_hot_wcs,ss_cold_bcs
CROSS_BENCHES := bias_enable,bias_startup,residue,ota_loop,comparator

.PHONY: crossings

# 32 ngspice runs, two at a time (about 4 minutes, 9 core-minutes); exits non-zero if any line fails
crossings: extract
	$(PYTHON) tools/crossings.py run --config $(CROSS_CONFIG) --corners $(CROSS_CORNERS) \
	  --benches $(CROSS_BENCHES) -j 2 -o doc/records/crossings.csv
