# logic library, lint, Icarus bench and smoke deck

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

# Build in build/cosim/new and rename into place, so that a run with the old library open keeps it.
# The project's own d_cosim interface (LOGIC_SHIM) replaces vlnggen's, which frees the model's
# VerilatedContext while the model still uses it. Any -march flag in Verilator's compile lines (from
# CXXFLAGS in the environment, say) fails the build: nothing is tuned to the host, as gcc 12
# miscompiles host-tuned code on some hosts.
LOGIC_SHIM    := benches/cosim/ip_logic_shim.cpp
CXX           ?= g++
VERILATOR_INC  = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include
NGSPICE_INC   ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)
COSIM_NEW     := build/cosim/new
COSIM_OBJ     := $(COSIM_NEW)/obj

$(LOGIC_SO): $(LOGIC_RTL) $(LOGIC_COSIM) $(LOGIC_SHIM)
	@test -f $(NGSPICE_INC)/ngspice/cosim.h \
	  || { echo "logic-so: ngspice's cosim.h not found under $(NGSPICE_INC)"; exit 1; }
	rm -rf $(COSIM_NEW)
	mkdir -p $(COSIM_NEW)
	cat $(LOGIC_RTL) $(LOGIC_COSIM) > $(COSIM_NEW)/ip_logic_cosim.v
	$(VERILATOR) --cc --build --Mdir $(COSIM_OBJ) --prefix Vlng --top-module ip_logic_cosim \
	  -CFLAGS -fPIC $(COSIM_NEW)/ip_logic_cosim.v > $(COSIM_NEW)/verilator.log 2>&1 < /dev/null \
	  || { tail -40 $(COSIM_NEW)/verilator.log; echo "logic-so: Verilator failed"; exit 1; }
	$(CXX) -std=c++17 -O2 -fPIC -I$(COSIM_OBJ) -I$(VERILATOR_INC) -I$(VERILATOR_INC)/vltstd \
	  -I$(NGSPICE_INC) -c $(LOGIC_SHIM) -o $(COSIM_OBJ)/ip_logic_shim.o
	$(CXX) -shared $(COSIM_OBJ)/ip_logic_shim.o $(COSIM_OBJ)/Vlng__ALL.a $(COSIM_OBJ)/verilated.o \
	  $(COSIM_OBJ)/verilated_threads.o -pthread -o $(COSIM_NEW)/ip_logic_cosim.so
	@grep -q -e '-fPIC' $(COSIM_NEW)/verilator.log \
	  || { echo "logic-so: no compile line in Verilator's log to check for -march"; exit 1; }
	@! grep -q -e '-march=' $(COSIM_NEW)/verilator.log \
	  || { echo "logic-so: a -march flag in Verilator's compile lines (see its log)"; exit 1; }
	rm -rf build/cosim/obj
	mv $(COSIM_OBJ) $(COSIM_NEW)/ip_logic_cosim.v $(COSIM_NEW)/verilator.log build/cosim/
	mv -f $(COSIM_NEW)/ip_logic_cosim.so $@
	rmdir $(COSIM_NEW)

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
