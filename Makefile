# LOISA: make tt | corners | crossings | test | rtl | signoff | model | core | datasheet
# Every target installs what it needs (Python packages from PyPI; the EDA tools and the
# `signoff` command come with the machine, and a missing one stops with its name).
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/loisa.toml
BUILD   := build
CORNERS := tt slow fast

.PHONY: tt corners crossings test rtl deps tools signoff model core datasheet clean

tools:
	@for t in ngspice iverilog vvp $(SIGNOFF); do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.vpi -o -f /usr/lib/ngspice/ivlng.vpi || { echo "missing ngspice's ivlng (d_cosim for Icarus)"; exit 1; }

deps:
	@$(PY) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || $(PY) -m pip install -q numpy scipy pytest matplotlib

# The logic as d_cosim runs it (Icarus), for every bench that holds the whole converter.
rtl: $(BUILD)/rtl/loisa_cosim.vvp
$(BUILD)/rtl/loisa_cosim.vvp: rtl/loisa_cosim.sv rtl/loisa_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/loisa_cosim.sv rtl/loisa_ctrl.sv

# The main job: trim search, then three conversions of 0.3 V at typical; prints the codes.
tt: tools deps rtl
	$(SIGNOFF) sim $(CONFIG) adc --corner tt

# The converter, stability, start-up, DAC and comparator benches at every corner (nominal).
corners: tools deps rtl
	@for c in $(CORNERS); do for b in adc adc_wake05 int1_stb int2_stb startup sleep dac_lin dac_step quant_dec sar_cmp; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --samples 0 || exit 1; done; done
	$(SIGNOFF) sim $(CONFIG) pd --corner fast

# The shortest benches at the crossings of process, passives, supply and temperature (outside CI);
# writes doc/crossings.md.
crossings: tools deps rtl
	$(PY) benches/crossings.py -j 4

test: tools deps rtl
	$(PY) -m pytest -q tests

signoff: tools deps rtl
	$(SIGNOFF) run $(CONFIG)

model core datasheet:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf $(BUILD)
