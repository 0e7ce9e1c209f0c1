# CONVERTER MODEL
# The record testbench runs in Verilator for the model bench, and the logic's self-checking bench runs in
# Icarus, whose four-state levels show an unknown output. Each is built in the other simulator as well.

MODEL_SOURCES := model/sar10_model.sv rtl/sar10_logic.sv
MODEL_TB := build/model/sar10_model_tb
LOGIC_TB := build/model/sar10_logic_tb.vvp
VERILATOR_FLAGS := --binary --timing -O3 -j 2 --timescale 1ns/1ps

.PHONY: model logic-bench
all: model
model: $(MODEL_TB) build/model/sar10_model_tb.vvp $(LOGIC_TB) build/model/sar10_logic_tb

$(MODEL_TB): model/sar10_model_tb.sv $(MODEL_SOURCES) mk/model.mk
	@mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --top-module sar10_model_tb -Mdir build/model/verilator -o ../sar10_model_tb \
	  model/sar10_model_tb.sv $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	@test -x $@ || { echo "verilator made no $@"; exit 1; }

build/model/sar10_model_tb.vvp: model/sar10_model_tb.sv $(MODEL_SOURCES) mk/model.mk
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ model/sar10_model_tb.sv $(MODEL_SOURCES)

build/model/sar10_logic_tb: tb/sar10_logic_tb.sv $(MODEL_SOURCES) mk/model.mk
	@mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --top-module sar10_logic_tb -Mdir build/model/verilator_logic -o ../sar10_logic_tb \
	  tb/sar10_logic_tb.sv $(MODEL_SOURCES) > build/model/verilator_logic.log 2>&1 || { cat build/model/verilator_logic.log; exit 1; }
	@test -x $@ || { echo "verilator made no $@"; exit 1; }

$(LOGIC_TB): tb/sar10_logic_tb.sv $(MODEL_SOURCES) mk/model.mk
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/sar10_logic_tb.sv $(MODEL_SOURCES)

# The bench prints bench_failures itself and exits non-zero when it cannot run.
logic-bench: $(LOGIC_TB)
	vvp -n $(LOGIC_TB) +parameters=tests/cases/model_ideal.params
