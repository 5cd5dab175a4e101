# ----------------------------------------------------------------------------
# Makefile   build, tests and sign-off of durable-segments
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build

# ----------------------------------------------------------------------------
# logic for d_cosim
# ----------------------------------------------------------------------------
# ngspice's d_cosim loads the compiled design through its Icarus shim.

all: $(BUILD)/sar_control.vvp $(BUILD)/sar_control.synth.log

$(BUILD)/sar_control.vvp: rtl/sar_control.sv | $(BUILD)
	iverilog -g2012 -o $@ $<

$(BUILD)/sar_control.synth.log: rtl/sar_control.sv | $(BUILD)
	yosys -q -l $@ -p "read_slang $<; synth -top sar_control; stat"

$(BUILD):
	mkdir -p $@

# ----------------------------------------------------------------------------
# drawn DAC array
# ----------------------------------------------------------------------------
# doc/layout.png is committed; remake it with `make layout_png` after a change.

GDS := $(BUILD)/gds/dac_array.gds

all: $(GDS)

layout: $(GDS)

$(GDS): layout/dac_array.py
	$(PYTHON) layout/dac_array.py $@

layout_png: $(GDS)
	klayout -zz -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/layout.png

# ----------------------------------------------------------------------------
# sizing tables (committed; regenerate only when the kit changes)
# ----------------------------------------------------------------------------

tables:
	$(PYTHON) tables/make_tables.py

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/adc.toml

adc: all
	signoff sim signoff/adc.toml adc --corner tt

clean:
	rm -rf $(BUILD)

.PHONY: all layout layout_png tables test signoff adc clean
