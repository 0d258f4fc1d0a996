# mendac top-level Makefile

KICK_CYCLES   ?= 10
SETTLE_CYCLES ?= 20

NGSPICE   ?= ngspice
BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/mendac_ctrl_cosim.so

LOGIC_SOURCES := logic/mendac_ctrl.sv logic/mendac_ctrl_cosim.sv
COSIM_FLAGS   := --top-module mendac_ctrl_cosim \
                 -GKICK_CYCLES=$(KICK_CYCLES) -GSETTLE_CYCLES=$(SETTLE_CYCLES)

.PHONY: all cosim clean FORCE

all: cosim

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

clean:
	rm -rf $(BUILD)
