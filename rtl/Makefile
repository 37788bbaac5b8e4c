# Logic of LOISA: build the d_cosim wrapper, lint, synthesise, test.
# Usage: make -C rtl [cosim|lint|synth|test|smoke|clean]. Outputs go to build/rtl (never committed).

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/rtl
SRC   := $(ROOT)/rtl/loisa_ctrl.sv
WRAP  := $(ROOT)/rtl/loisa_cosim.sv

.PHONY: all cosim lint synth test smoke clean

all: lint cosim test

# the compiled wrapper that ngspice d_cosim (simulation="ivlng") runs
cosim: $(BUILD)/loisa_cosim.vvp

$(BUILD)/loisa_cosim.vvp: $(WRAP) $(SRC)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(WRAP) $(SRC)

lint:
	verilator --lint-only -Wall $(SRC)
	verilator --lint-only -Wall $(WRAP) $(SRC)

synth:
	mkdir -p $(BUILD)
	yosys -p "read_slang $(SRC); synth -top loisa_ctrl; stat" > $(BUILD)/synth_slang.log
	yosys -p "read_verilog -sv $(SRC); synth -top loisa_ctrl; stat" > $(BUILD)/synth_sv.log
	grep -E "^ +[0-9]+ cells" $(BUILD)/synth_slang.log | tail -1

test:
	cd $(ROOT) && python3 -m pytest -q tests/test_rtl.py

# run from the project root: the deck names build/rtl/loisa_cosim.vvp relative to it
smoke: cosim
	cd $(ROOT) && ngspice -b tests/cases/cosim_smoke.sp | grep -E "^cosim_"

clean:
	rm -rf $(BUILD)
