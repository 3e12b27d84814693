# Logic rules

IVERILOG    ?= iverilog
VVP         ?= vvp
LOGIC_BUILD := build/logic
LOGIC_FLAGS := -g2012 -Wall
LOGIC_RTL   := rtl/midrac_seq.sv rtl/midrac_corr.sv rtl/midrac_testmux.sv rtl/midrac_logic.sv
LOGIC_COSIM := $(LOGIC_BUILD)/midrac_logic_cosim.vvp
LOGIC_MODEL := model/midrac_model.sv
# checks that the logic benches `include
LOGIC_TB_INC := tb/midrac_tb_checks.svh

.PHONY: logic logic-bench logic-test logic-clean

# Build the Icarus image that analog/midrac_logic_if.spice loads
logic: $(LOGIC_COSIM)

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_COSIM): rtl/midrac_logic_cosim.sv $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s midrac_logic_cosim -o $@ $^

$(LOGIC_BUILD)/midrac_logic_tb.vvp: tb/midrac_logic_tb.sv $(LOGIC_MODEL) $(LOGIC_RTL) $(LOGIC_TB_INC) | $(LOGIC_BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -I tb -s midrac_logic_tb -o $@ $(filter-out $(LOGIC_TB_INC),$^)

$(LOGIC_BUILD)/midrac_pair_tb.vvp: tb/midrac_pair_tb.sv $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s midrac_pair_tb -o $@ $^

$(LOGIC_BUILD)/midrac_test_tb.vvp: tb/midrac_test_tb.sv $(LOGIC_MODEL) $(LOGIC_RTL) $(LOGIC_TB_INC) | $(LOGIC_BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -I tb -s midrac_test_tb -o $@ $(filter-out $(LOGIC_TB_INC),$^)

# Run the self-check around model/midrac_model.sv, the I and Q release pair and the test mode.
# Each prints its counts and stops with $fatal only when it cannot finish (signoff's logic bench).
logic-bench: $(LOGIC_BUILD)/midrac_logic_tb.vvp $(LOGIC_BUILD)/midrac_pair_tb.vvp \
             $(LOGIC_BUILD)/midrac_test_tb.vvp $(LOGIC_COSIM)
	cd $(LOGIC_BUILD) && $(VVP) -n midrac_logic_tb.vvp
	cd $(LOGIC_BUILD) && $(VVP) -n midrac_pair_tb.vvp
	cd $(LOGIC_BUILD) && $(VVP) -n midrac_test_tb.vvp

# Fail on a failed check, an unknown output or a pair mismatch
logic-test: | $(LOGIC_BUILD)
	$(MAKE) -s logic-bench | tee $(LOGIC_BUILD)/logic-test.log
	grep -q '^failures = ' $(LOGIC_BUILD)/logic-test.log
	! grep -E '^(failures|unknown_outputs|pair_mismatches) = [1-9]' $(LOGIC_BUILD)/logic-test.log

logic-clean:
	rm -rf $(LOGIC_BUILD)
