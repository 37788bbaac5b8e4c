# LOISA: make tt | corners | crossings | test | rtl | gds | signoff | core | model | model-long | linearity | datasheet
# Every target installs what it needs (Python packages from PyPI; the EDA tools and the
# `signoff` command come with the machine, and a missing one stops with its name).
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/loisa.toml
BUILD   := build
CORNERS := tt slow fast

.PHONY: tt corners crossings test rtl deps tools signoff model model-long linearity gds core datasheet clean

# CORNER = tt, ss (the sign-off's slow corner) or ff (fast); slow and fast are taken too.
CORNER ?= tt
SO_CORNER = $(or $(if $(filter ss slow,$(CORNER)),slow),$(if $(filter ff fast,$(CORNER)),fast),$(if $(filter tt,$(CORNER)),tt),$(error CORNER must be tt, ss or ff))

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
tt: tools deps rtl gds
	$(SIGNOFF) sim $(CONFIG) adc --corner tt

# The converter, stability, start-up, DAC and comparator benches at every corner (nominal).
corners: tools deps rtl gds
	@for c in $(CORNERS); do for b in adc adc_wake05 int1_stb int2_stb startup sleep dac_lin dac_step quant_dec sar_cmp; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --samples 0 || exit 1; done; done
	$(SIGNOFF) sim $(CONFIG) pd --corner fast

# The shortest benches at the crossings of process, passives, supply and temperature (outside CI);
# writes doc/crossings.md.
crossings: tools deps rtl gds
	$(PY) benches/crossings.py -j 4

test: tools deps rtl
	$(PY) -m pytest -q tests

signoff: tools deps rtl gds
	$(SIGNOFF) run $(CONFIG)

# The first integrator drawn. `make gds`: Magic draws int1 (layout/int1.tcl: the sub-cells int1_part
# and op-amp 1 int1_oa), then EXTBlock (and rhigh's nSD) is added (layout/fix_gds.py, KLayout's
# Python) into build/lay/int1.gds, which every bench of signoff/loisa.toml simulates extracted.
# `make core`: that, the layout's picture (build/lay/int1.png; doc/int1_layout.png is a copy), and
# `signoff run signoff/int1.toml`: DRC, LVS against spice/int1.sp, capacitance extraction and the row
# on int1 alone, at tt, slow and fast.
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAY     := $(BUILD)/lay

# Always redrawn (about 10 s): a planted layout fault patches layout/int1.tcl in a copy whose
# build folder is copied too, so a file's age must not decide whether int1 is drawn again.
gds:
	@command -v $(MAGIC) >/dev/null || { echo "missing tool: $(MAGIC)"; exit 1; }
	@mkdir -p $(LAY)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null >$(LAY)/magic.log 2>&1 || { tail -20 $(LAY)/magic.log; exit 1; }
	@grep "Magic DRC errors\|ERROR" $(LAY)/magic.log
	$(PYTHON_EXE) layout/fix_gds.py $(LAY)/int1_raw.gds $(LAY)/int1.gds

core: tools gds
	$(PYTHON_EXE) layout/png.py $(LAY)/int1.gds $(LAY)/int1.png 800 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	$(SIGNOFF) run signoff/int1.toml

# The real-number model at one corner: the trim, the block simulations that set its parameters, the
# -4 dBFS tone; prints the SNDR and its budget list (each mechanism off in turn) and the spectrum's path.
model: tools deps rtl gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(SO_CORNER) --out $(BUILD)/model_$(SO_CORNER)
	@grep -E "^(sndr_db|sndr_off_|gain =|ctrim =|noise_uv|# spectrum)" $(BUILD)/model_$(SO_CORNER)/spec/model/$(SO_CORNER)/command.log

# The model's long records (INL/DNL over a slow ramp, SNDR against level and against the gain word's
# error) on the parameters of that corner's model bench run; recorded in doc/model_long.md, failures too.
model-long: model
	$(PY) model/model.py --params $(BUILD)/model_$(SO_CORNER)/spec/model/$(SO_CORNER)/model_params.json --out $(BUILD)/model_long_$(SO_CORNER) --jobs 2 --long; \
	  rc=$$?; $(PY) benches/record.py model-long $(SO_CORNER) $(BUILD)/model_long_$(SO_CORNER) $(BUILD)/model_$(SO_CORNER) && exit $$rc

# The transistors' DC linearity over +-0.58 V (outside CI: 16 conversions side by side, ~45 minutes on 8
# cores), with the model's code at each input; recorded in doc/linearity.md, failures too.
linearity: tools deps rtl gds
	$(SIGNOFF) sim benches/linearity.toml linearity --corner $(SO_CORNER) --out $(BUILD)/linearity_$(SO_CORNER); \
	  rc=$$?; $(PY) benches/record.py linearity $(SO_CORNER) $(BUILD)/linearity_$(SO_CORNER) && exit $$rc

datasheet:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf $(BUILD)
