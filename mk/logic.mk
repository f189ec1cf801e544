# mk/logic.mk: the logic's library, lint, Icarus bench and smoke deck; included by the Makefile.

LOGIC_RTL     := rtl/ip_logic.sv
LOGIC_COSIM   := rtl/ip_logic_cosim.sv
LOGIC_SO      := build/cosim/ip_logic_cosim.so
LOGIC_HOLDOFF := build/cosim/holdoff.inc
LOGIC_TB      := tests/logic/tb_ip_logic.sv
LOGIC_VVP     := build/logic/tb_ip_logic.vvp
LOGIC_DUMP    := build/logic/tb_dump.txt
LOGIC_SMOKE   := tests/cosim/smoke.cir
LOGIC_REF     := model/logic_ref.py

NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
PYTHON    ?= python3

.PHONY: logic-so logic-lint logic-icarus logic-smoke logic-ref-test logic-test

logic-so: $(LOGIC_SO)

# Built in build/cosim/new and renamed into place: a run that has the old library open keeps it.
# vlnggen names the library after its first *.v argument, so both sources go into one .v file; it
# returns 0 when Verilator fails: the result is checked. -march=native is refused (gcc 12 miscompiles).
$(LOGIC_SO): $(LOGIC_RTL) $(LOGIC_COSIM)
	rm -rf build/cosim/new
	mkdir -p build/cosim/new
	cat $(LOGIC_RTL) $(LOGIC_COSIM) > build/cosim/new/ip_logic_cosim.v
	cd build/cosim/new && $(NGSPICE) vlnggen -- --top-module ip_logic_cosim ip_logic_cosim.v \
	  > vlnggen.log 2>&1 < /dev/null
	@test -f build/cosim/new/ip_logic_cosim.so \
	  || { tail -40 build/cosim/new/vlnggen.log; echo "logic-so: library not built"; exit 1; }
	@! grep -q -e '-march=native' build/cosim/new/vlnggen.log \
	  || { echo "logic-so: -march=native in the build (gcc 12 miscompiles under it)"; exit 1; }
	rm -rf build/cosim/ip_logic_cosim_obj_dir
	mv build/cosim/new/ip_logic_cosim_obj_dir build/cosim/new/ip_logic_cosim.v \
	  build/cosim/new/vlnggen.log build/cosim/
	mv -f build/cosim/new/ip_logic_cosim.so $@
	rmdir build/cosim/new

# HOLDOFF for the smoke deck, read from rtl/ip_logic.sv by the reference
$(LOGIC_HOLDOFF): $(LOGIC_RTL) $(LOGIC_REF)
	mkdir -p build/cosim
	h=$$($(PYTHON) $(LOGIC_REF) holdoff) && echo ".param holdoff = $$h" > $@.tmp
	mv $@.tmp $@

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module ip_logic_cosim $(LOGIC_RTL) $(LOGIC_COSIM)

# The bench comes first on the command line: its `timescale then covers the RTL, which has none.
logic-icarus:
	mkdir -p build/logic
	$(IVERILOG) -g2012 -o $(LOGIC_VVP) $(LOGIC_TB) $(LOGIC_RTL)
	@$(VVP) -n $(LOGIC_VVP) +dump=$(LOGIC_DUMP) > build/logic/tb_ip_logic.log 2>&1; s=$$?; \
	  cat build/logic/tb_ip_logic.log; \
	  grep -q '^[0-9]* passed, 0 failed, 0 check errors$$' build/logic/tb_ip_logic.log || s=1; \
	  test $$s -eq 0 || echo "logic-icarus: FAILED"; exit $$s

logic-ref-test: logic-icarus
	$(PYTHON) -m unittest discover -s tests -p test_logic_ref.py -v

# a crash, a missing library or a failed check prints no smoke_pass = 1
logic-smoke: $(LOGIC_SO) $(LOGIC_HOLDOFF)
	@$(NGSPICE) -b $(LOGIC_SMOKE) > build/cosim/smoke.log 2>&1 < /dev/null; s=$$?; \
	  grep -E '^(check|edge|smoke)' build/cosim/smoke.log; \
	  if [ $$s -ne 0 ] || ! grep -q '^smoke_pass = 1$$' build/cosim/smoke.log; then \
	    tail -20 build/cosim/smoke.log; echo "logic-smoke: FAILED (exit $$s), see build/cosim/smoke.log"; exit 1; fi

logic-test: logic-lint logic-icarus logic-ref-test logic-smoke
