# RESET TEST IN ICARUS
LOGIC_WORK := build/logic

.PHONY: logic-reset flow
logic-reset: tb/sar10_logic_reset_tb.sv rtl/sar10_logic.sv
	@mkdir -p $(LOGIC_WORK)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_WORK)/reset_tb.vvp tb/sar10_logic_reset_tb.sv rtl/sar10_logic.sv
	@vvp -n $(LOGIC_WORK)/reset_tb.vvp > $(LOGIC_WORK)/reset_tb.log 2>&1 || { cat $(LOGIC_WORK)/reset_tb.log; exit 1; }
	@grep -q '^reset_unknown_outputs = [0-9][0-9]*$$' $(LOGIC_WORK)/reset_tb.log || \
	  { cat $(LOGIC_WORK)/reset_tb.log; echo "the reset testbench printed no count"; exit 1; }
	@grep -v '^reset_unknown_outputs = ' $(LOGIC_WORK)/reset_tb.log | grep -v 'finish called' || true
	@grep '^reset_unknown_outputs = ' $(LOGIC_WORK)/reset_tb.log

# STOCK OPENROAD FLOW
# Takes about two minutes, so it stays out of all and test.
flow:
	@flow/run_flow.sh
