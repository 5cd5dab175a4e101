# ----------------------------------------------------------------------------
# Makefile   build, tests and sign-off of durable-segments
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# The benches, the layout script and the tests import these, so every target
# that runs them installs the pinned versions first.

PACKAGES := $(BUILD)/requirements.installed

all: $(PACKAGES)

$(PACKAGES): requirements.txt | $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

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
# real-number model in Verilator
# ----------------------------------------------------------------------------

MODEL_SOURCES := model/adc_model.sv rtl/sar_control.sv model/harness.cpp model/parameters.cpp \
                 model/parameters.h
VERILATOR     := verilator -Wall -O3 --build -j 2 -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model"

all: $(BUILD)/model/adc_model

model: $(BUILD)/model/adc_model

$(BUILD)/model/adc_model: $(MODEL_SOURCES)
	mkdir -p $(BUILD)/model
	$(VERILATOR) --cc --exe --top-module adc_model -Mdir $(BUILD)/model/obj -o ../adc_model \
	    $(filter-out %.h,$^) > $(BUILD)/model.log

# self-checking logic bench around the model
all: $(BUILD)/logic_bench/logic_bench

logic_bench: $(BUILD)/logic_bench/logic_bench

$(BUILD)/logic_bench/logic_bench: benches/logic_bench.sv $(MODEL_SOURCES)
	mkdir -p $(BUILD)/logic_bench
	verilator --binary --timing -O3 -j 2 -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model" \
	    --top-module logic_bench -Mdir $(BUILD)/logic_bench/obj -o ../logic_bench \
	    benches/logic_bench.sv model/adc_model.sv rtl/sar_control.sv model/parameters.cpp \
	    > $(BUILD)/logic_bench.log

# ----------------------------------------------------------------------------
# drawn DAC array
# ----------------------------------------------------------------------------
# doc/layout.png and doc/comparator_layout.png are committed; remake them
# with `make layout_png` after a change.

GDS := $(BUILD)/gds/dac_array.gds

all: $(GDS)

layout: $(GDS)

$(GDS): layout/dac_array.py $(PACKAGES)
	$(PYTHON) layout/dac_array.py $@

layout_png: $(GDS) $(BUILD)/gds/comparator.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/layout.png
	klayout -zz -r layout/plot_layout.py -rd gds=$(BUILD)/gds/comparator.gds \
	    -rd layers=transistor -rd png=doc/comparator_layout.png

# ----------------------------------------------------------------------------
# drawn transistor blocks
# ----------------------------------------------------------------------------
# One Magic script for each block places the kit's generated devices, wires
# them, runs Magic's full DRC and writes the GDS. A script with DRC errors
# exits non-zero.

MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCK_GDS  := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(filter-out layout/magic_common.tcl,$(wildcard layout/*.tcl)))

all: $(BLOCK_GDS)

layout: $(BLOCK_GDS)

$(BUILD)/gds/%.gds: layout/%.tcl layout/magic_common.tcl
	mkdir -p $(BUILD)/gds
	$(MAGIC) $< > $(BUILD)/gds/$*.log 2>&1 || { tail -n 20 $(BUILD)/gds/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# sizing tables (committed; regenerate only when the kit changes)
# ----------------------------------------------------------------------------

tables:
	$(PYTHON) tables/make_tables.py

# driver settling and comparator decision time on the blocks' current netlists
delays:
	$(PYTHON) tables/make_delays.py

# ----------------------------------------------------------------------------
# OpenROAD flow of the logic
# ----------------------------------------------------------------------------
# Synthesis to routing in build/flow, then the gate-level activity run and the
# power report at typical (about 5 minutes).

FLOW_POWER := $(BUILD)/flow/reports/sky130hd/sar_control/base/6_power_tt.rpt

all: $(FLOW_POWER)

flow: $(FLOW_POWER)

$(FLOW_POWER): rtl/sar_control.sv $(wildcard flow/*) | $(BUILD)
	flow/run_flow.sh > $(BUILD)/flow.log 2>&1 || { tail -n 40 $(BUILD)/flow.log; exit 1; }

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# one configuration after another; .ci/run runs them side by side
signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

adc: all
	signoff sim signoff/adc.toml adc --corner tt

# Both integration methods side by side on the adc bench at tt, for the CPU
# cost of gear against trap.
integration: all
	mkdir -p $(BUILD)/integration
	signoff sim -D integration=trap --out $(BUILD)/integration/trap \
	    signoff/adc.toml adc --corner tt --samples 0 > $(BUILD)/integration/trap.log 2>&1 & \
	signoff sim -D integration=gear --out $(BUILD)/integration/gear \
	    signoff/adc.toml adc --corner tt --samples 0 > $(BUILD)/integration/gear.log 2>&1 & \
	wait
	grep -H "analysis time" $(BUILD)/integration/*/spec/adc/tt/run.log
	grep -H "^code_error_lsb" $(BUILD)/integration/*/spec/adc/tt/post.log

# ----------------------------------------------------------------------------
# crossing corners (outside CI, results committed)
# ----------------------------------------------------------------------------

crossings: all
	$(PYTHON) crossings/run_crossings.py

# ----------------------------------------------------------------------------
# datasheet curves (committed PNGs; needs a whole sign-off run in build/)
# ----------------------------------------------------------------------------

plots: all
	$(PYTHON) doc/make_plots.py

# ----------------------------------------------------------------------------
# whole ADC in test mode on transistors (outside CI, result in the README)
# ----------------------------------------------------------------------------

test_mode: all
	signoff sim test_mode/test_mode.toml adc_test_mode --corner tt --samples 0

# ----------------------------------------------------------------------------
# output spectrum on transistors (outside CI, result in the README)
# ----------------------------------------------------------------------------
# 128 conversions of a held sine in eight ngspice runs side by side, with the
# comparator noise added as a seeded source (about 10 minutes on 8 cores).

spectrum: all
	signoff sim spectrum/spectrum.toml spectrum --corner tt --samples 0

clean:
	rm -rf $(BUILD)

.PHONY: all model logic_bench layout layout_png tables delays flow test signoff adc integration crossings test_mode spectrum plots clean
