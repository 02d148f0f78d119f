# Logic builds, Icarus tests and ngspice co-simulation

RTL_BUILD ?= build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
IVERILOG_FLAGS ?= -g2012 -Wall
COSIM_TIMEOUT ?= 900

MASH_SOURCES := rtl/mash.sv
RTL_LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_TEST_HELPERS := tests/logic_plant_tb.sv
RTL_TESTS := test_mash_mean test_mash_reset test_mash_shaping test_mash_word_change \
             test_regs test_watchdog test_counter test_lock_detect test_coil_logic test_coil_logic_gates
RTL_COSIM := mash_cosim divider_behav divider_phase
COSIM_CASES := cosim_mash cosim_divider

YOSYS ?= yosys
VERILATOR ?= verilator

.PHONY: rtl test-rtl test-cosim lint-rtl synth-rtl

rtl: $(RTL_COSIM:%=$(RTL_BUILD)/%.vvp) $(RTL_TESTS:%=$(RTL_BUILD)/%.vvp)

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/mash_cosim.vvp: $(MASH_SOURCES) model/mash_cosim.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s mash_cosim -o $@ $^

$(RTL_BUILD)/divider_behav.vvp: $(MASH_SOURCES) model/divider_behav.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s divider_behav -o $@ $^

$(RTL_BUILD)/divider_phase.vvp: $(MASH_SOURCES) model/divider_phase.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s divider_phase -o $@ $^

$(RTL_BUILD)/test_%.vvp: $(RTL_LOGIC_SOURCES) $(RTL_TEST_HELPERS) tests/test_%.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s test_$* -o $@ $^

# The netlist test compares a Yosys netlist of the top, renamed, with the RTL
$(RTL_BUILD)/coil_logic_gates.v: $(RTL_LOGIC_SOURCES) | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/coil_logic_gates.log -p "read_slang $(RTL_LOGIC_SOURCES); \
	    hierarchy -top coil_logic; synth -flatten -top coil_logic; rename coil_logic coil_logic_gates; \
	    write_verilog -noattr $@"

$(RTL_BUILD)/test_coil_logic_gates.vvp: $(RTL_LOGIC_SOURCES) $(RTL_BUILD)/coil_logic_gates.v $(RTL_TEST_HELPERS) \
        tests/test_coil_logic_gates.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s test_coil_logic_gates -o $@ $(filter %.sv %.v,$^) $$($(YOSYS)-config --datdir)/simcells.v

$(RTL_BUILD)/logic_reset_tb.vvp: $(RTL_LOGIC_SOURCES) tests/logic_reset_tb.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s logic_reset_tb -o $@ $^

# Every test runs, and the target fails if any of them failed
test-rtl: lint-rtl synth-rtl $(RTL_TESTS:%=$(RTL_BUILD)/%.vvp)
	@failed=0; \
	for test in $(RTL_TESTS); do \
	    $(VVP) -n $(RTL_BUILD)/$$test.vvp || failed=1; \
	done; \
	exit $$failed

# Every module on its own, with no warning
lint-rtl:
	@failed=0; \
	for module in $(basename $(notdir $(RTL_LOGIC_SOURCES))); do \
	    $(VERILATOR) --lint-only -Wall $(RTL_LOGIC_SOURCES) --top-module $$module || failed=1; \
	done; \
	exit $$failed

# Yosys must read and synthesise the top for the flow
synth-rtl: | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/yosys.log -p "read_slang $(RTL_LOGIC_SOURCES); hierarchy -top coil_logic; synth -top coil_logic"

# The decks name build/rtl relative to the repository root, and ngspice can
# hang when the .vvp is missing, so the decks run from here under a timeout.
test-cosim: $(RTL_COSIM:%=$(RTL_BUILD)/%.vvp)
	@test "$(RTL_BUILD)" = build/rtl || { echo "FAIL test-cosim: the decks expect RTL_BUILD = build/rtl"; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "FAIL test-cosim: PDK_ROOT is not set"; exit 1; }
	@failed=0; pids=; \
	for case in $(COSIM_CASES); do \
	    timeout $(COSIM_TIMEOUT) $(NGSPICE) -b tests/cases/$$case.spice > $(RTL_BUILD)/$$case.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for case in $(COSIM_CASES); do \
	    grep -E '^(PASS|FAIL|FATAL)|^[a-z_]+ = ' $(RTL_BUILD)/$$case.log; \
	done; \
	exit $$failed
