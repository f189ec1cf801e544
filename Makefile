# initpredict: make logic-so, make test (every test), make NAME (one bench at tt). GNU make, root.

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/initpredict.toml
BENCHES := converter lock bias_enable bias_startup residue ota_loop comparator

.DEFAULT_GOAL := test
.DELETE_ON_ERROR:

include mk/logic.mk

.PHONY: test unittest $(BENCHES)

test: logic-lint logic-icarus logic-smoke unittest

# after the Icarus bench: tests/test_logic_ref.py reads its dump
unittest: logic-icarus
	$(PYTHON) -m unittest discover -s tests

converter lock: logic-so

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# ---- records (not gating; each names the run that made it)
.PHONY: flash ci-cost

# nine flash thresholds on the real OTA output at tt (about 10 core-minutes)
flash:
	$(PYTHON) benches/flash.py record --corner tt

# core-minutes a bench from the last whole `signoff run` of the configuration
ci-cost:
	$(PYTHON) tools/ci_cost.py build/signoff/initpredict --label "signoff run $(CONFIG), $$(date -u +%F)" > doc/records/ci_cost.csv
	cat doc/records/ci_cost.csv
