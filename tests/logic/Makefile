# Control logic benches, synthesis and lint, from the project's root:
#   make -C tests/logic          reset test and stand-in bench (seconds)
#   make -C tests/logic bench    the logic bench around the model (under a minute;
#                                PARAMS=FILE for another parameter file)
#   make -C tests/logic synth    Yosys, romsa_ctrl
#   make -C tests/logic lint     Verilator -Wall
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
ROOT  := ../..
RTL   := $(wildcard $(ROOT)/rtl/*.sv)
BUILD := $(ROOT)/build/logic
# the RTL has no delays, so it takes the benches' timescale
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: all reset standin bench synth lint clean

all: reset standin

$(BUILD):
	mkdir -p $@

reset: | $(BUILD)
	$(IVERILOG) -o $(BUILD)/reset.vvp reset_tb.sv $(RTL)
	vvp -n $(BUILD)/reset.vvp | tail -2

standin: | $(BUILD)
	$(IVERILOG) -o $(BUILD)/standin.vvp pll_standin.sv ctrl_standin_tb.sv $(RTL)
	vvp -n $(BUILD)/standin.vvp | grep -v '^ok '

PARAMS ?= tests/cases/model_tt_typical.txt

bench:
	cd $(ROOT) && python3 benches/logic.py --params $(PARAMS)

synth:
	cd $(ROOT) && yosys -q -p "read_slang rtl/*.sv --top romsa_ctrl; synth -top romsa_ctrl; check -assert; stat"

lint:
	cd $(ROOT) && verilator --lint-only -Wall --top-module romsa_ctrl rtl/*.sv

clean:
	rm -rf $(BUILD)
