# mendac build, simulation and checks

NGSPICE   ?= ngspice
PYTHON    ?= python3
SIGNOFF   ?= signoff
OPENVAF   ?= openvaf
BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/mendac_ctrl_cosim.so
GMID_DIR  := $(BUILD)/gmid

LOGIC_SOURCES := logic/mendac_ctrl.sv logic/mendac_ctrl_cosim.sv
COSIM_FLAGS   := --top-module mendac_ctrl_cosim

BENCHES   := function linearity fullscale rout wake wake_led powerdown supply settle biasload sequencing powerup skew skew_wake op
CONFIGS   := $(wildcard signoff/*.toml)
RUNS      := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim tables model generated layout sim crossed spread flow logic plots test check clean FORCE

all: cosim tables model layout

cosim: $(COSIM_LIB)

# Record the parameters, so that a change rebuilds the library
$(COSIM_DIR)/parameters: FORCE
	@mkdir -p $(@D)
	@echo '$(COSIM_FLAGS)' | cmp -s - $@ || echo '$(COSIM_FLAGS)' > $@

# Build the d_cosim library with vlnggen
# vlnggen names its output after a .v source and finds none among the .sv
# sources, so it writes .so and _obj_dir. It also exits with status 0 when
# Verilator fails, which the mv catches.
$(COSIM_LIB): $(LOGIC_SOURCES) $(COSIM_DIR)/parameters
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(COSIM_FLAGS) \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) < /dev/null
	mv $(COSIM_DIR)/.so $@

# Build the gm/ID tables at the three process corners
TEMP_tt := 27
TEMP_ss := 0
TEMP_ff := 70

tables: $(GMID_DIR)/tt.done $(GMID_DIR)/ss.done $(GMID_DIR)/ff.done

$(GMID_DIR)/%.done: tools/gmid.py
	$(PYTHON) tools/gmid.py build --corner $* --temp $(TEMP_$*) && mkdir -p $(@D) && touch $@

# Compile the Verilog-A model
MODEL_OSDI := $(BUILD)/model/mendac.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/mendac.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# Draw every analog leaf block, then check the drawn placement of the array and of the bias block's row
GDS_DIR      := $(BUILD)/gds
ARRAY_GDS    := $(GDS_DIR)/mendac_array.gds
BIAS_GDS     := $(GDS_DIR)/mendac_bias.gds
SWITCH_GDS   := $(foreach weight,16 8 4 2 1,$(GDS_DIR)/mendac_switch$(weight).gds)
DUMP_GDS     := $(GDS_DIR)/mendac_dump.gds

layout: $(ARRAY_GDS) $(BIAS_GDS) $(SWITCH_GDS) $(DUMP_GDS)
	$(PYTHON) layout/check_placement.py $(ARRAY_GDS)
	$(PYTHON) layout/check_bias_row.py $(BIAS_GDS)

$(ARRAY_GDS): layout/draw_array.py layout/make_array.py layout/mendac_array.placement layout/kit.py
	$(PYTHON) layout/draw_array.py --out $@

$(BIAS_GDS): layout/draw_bias.py layout/bias_mirror.py layout/bias_control.py layout/draw_array.py layout/kit.py
	$(PYTHON) layout/draw_bias.py --out $@

# One run of the script writes all five switch cells
$(SWITCH_GDS) &: layout/draw_switch.py layout/kit.py
	$(PYTHON) layout/draw_switch.py

$(DUMP_GDS): layout/draw_dump.py layout/kit.py
	$(PYTHON) layout/draw_dump.py

# Regenerate the committed netlist and deck that scripts write
generated:
	$(PYTHON) layout/make_array.py
	$(PYTHON) tools/function_bench.py

# Run every bench once at typical and print its figures
# signoff exits non-zero when a bench gives no value, and pipefail keeps that status through the filter.
sim: SHELL := /bin/bash
sim: .SHELLFLAGS := -o pipefail -c
sim: all
	@for bench in $(BENCHES); do \
		echo "== $$bench"; \
		$(SIGNOFF) sim signoff/mendac.toml $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

# Run every bench once at the crossed corners, outside CI (doc/crossed_corners.rst)
crossed: all
	$(PYTHON) tools/crossed.py --jobs 4

# Run the logic benches in Icarus, and the OpenROAD flow on mendac_ctrl
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run_flow.py

# Draw cell currents of both ranges over many seeds from the measured unit sigmas, outside CI (doc/spread.rst)
SPREAD_SEEDS   ?= 2000
SPREAD_SAMPLES ?= 8
SPREAD_JOBS    ?= 4

spread: all
	$(PYTHON) tools/spread.py --seeds $(SPREAD_SEEDS) --samples $(SPREAD_SAMPLES) --jobs $(SPREAD_JOBS) \
		--plot doc/spread.png --record doc/spread.rst

# Draw the datasheet's plots from the last sign-off run of signoff/mendac.toml
SIGNOFF_RUN ?= $(BUILD)/signoff/mendac
PLOT_SAMPLE ?= 8

plots:
	$(PYTHON) tools/plot_linearity.py $(SIGNOFF_RUN)/spec/linearity/tt_sample_$(PLOT_SAMPLE)/linearity.dat \
		--out doc/linearity_tt.png --title "tt, mismatch sample $(PLOT_SAMPLE), every block extracted"
	$(PYTHON) tools/plot_wake.py $(SIGNOFF_RUN)/spec/wake/tt --spiceinit $(SIGNOFF_RUN)/spice/.spiceinit \
		--out doc/wake_tt.png --title "Wake at code 255, tt, every block extracted"
	$(PYTHON) tools/plot_array.py $(ARRAY_GDS) --out doc/array_layout.png
	$(PYTHON) tools/plot_blocks.py --gds $(GDS_DIR) --out doc/blocks_layout.png

test:
	$(PYTHON) -m pytest -q tests

# Run the tests, then the whole sign-off of every configuration
check: all test
	@status=0; for config in $(RUNS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
