# Eurilo build

VERILATOR ?= verilator
OPENVAF   ?= openvaf
NGSPICE   ?= ngspice
PYTHON    ?= python3
JOBS      ?= 2

# Headers that ngspice installs for d_cosim shims (cmtypes.h, cosim.h)
NGSPICE_COSIM_INCLUDE ?= /usr/local/share/ngspice/scripts/src

BUILD      := build
COSIM_DIR  := $(BUILD)/cosim
OSDI_DIR   := $(BUILD)/osdi
LOOP_DIR   := $(BUILD)/behav-loop

RTL_SOURCES   := $(wildcard rtl/*.sv)
BEHAV_SOURCES := $(wildcard model/behav/*.sv)
SHIM          := model/cosim/eurilo_cosim_shim.cpp

LOOP_SO   := $(COSIM_DIR)/eurilo_loop_cosim.so
BLOCKS_SO := $(COSIM_DIR)/eurilo_blocks_behav.so
OSC_SO    := $(COSIM_DIR)/eurilo_osc_behav.so
DCO_OSDI  := $(OSDI_DIR)/eurilo_dco_behav.osdi

# Build a shared library for d_cosim: the "executable" is linked with -shared.
# d_cosim loads every library with RTLD_GLOBAL, so each one keeps its symbols
# hidden and bound to itself, and two Verilated models never share one copy
# of the Verilator runtime.
VERILATE_SO = $(VERILATOR) --cc --exe --build -j $(JOBS) \
	-CFLAGS "-fPIC -O2 -fvisibility=hidden -fvisibility-inlines-hidden" \
	-CFLAGS "-I$(abspath $(NGSPICE_COSIM_INCLUDE))" \
	-LDFLAGS "-shared -Wl,-Bsymbolic"

.PHONY: all setup cosim osdi behav-loop test signoff check loop tables lock-gain clean layout layout-plot

all: cosim osdi

cosim: $(LOOP_SO) $(BLOCKS_SO) $(OSC_SO)

osdi: $(DCO_OSDI)

$(LOOP_SO): $(RTL_SOURCES) model/cosim/eurilo_loop_cosim.sv $(SHIM)
	@echo "building $@"
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/loop_obj
	$(VERILATE_SO) --prefix Vloop --Mdir $(COSIM_DIR)/loop_obj -o ../$(notdir $@) \
		-CFLAGS "-DVL_MODEL=Vloop -DIN_WIDTH=20 -DOUT_WIDTH=25" \
		-y rtl --top-module eurilo_loop_cosim model/cosim/eurilo_loop_cosim.sv $(SHIM) \
		> $(COSIM_DIR)/loop_build.log
	@echo "built $@"

$(BLOCKS_SO): $(BEHAV_SOURCES) $(SHIM)
	@echo "building $@"
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/blocks_obj
	$(VERILATE_SO) --prefix Vblocks --timing --no-sched-zero-delay \
		--Mdir $(COSIM_DIR)/blocks_obj -o ../$(notdir $@) \
		-CFLAGS "-DVL_MODEL=Vblocks -DWITH_TIMING -DIN_WIDTH=13 -DOUT_WIDTH=21" \
		--top-module eurilo_blocks_behav $(filter-out %/eurilo_osc_behav.sv,$^) > $(COSIM_DIR)/blocks_build.log
	@echo "built $@"

$(OSC_SO): model/behav/eurilo_osc_behav.sv model/behav/eurilo_mmd_behav.sv $(SHIM)
	@echo "building $@"
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/osc_obj
	$(VERILATE_SO) --prefix Vosc --timing --no-sched-zero-delay \
		--Mdir $(COSIM_DIR)/osc_obj -o ../$(notdir $@) \
		-CFLAGS "-DVL_MODEL=Vosc -DWITH_TIMING -DIN_WIDTH=18 -DOUT_WIDTH=1" \
		--top-module eurilo_osc_behav $^ > $(COSIM_DIR)/osc_build.log
	@echo "built $@"

$(DCO_OSDI): model/va/eurilo_dco_behav.va
	@echo "building $@"
	@mkdir -p $(OSDI_DIR)
	$(OPENVAF) $< -o $@

# Two loops of 2.5 us each, about 75 s of CPU
behav-loop: cosim osdi
	@mkdir -p $(LOOP_DIR)
	@echo "running benches/loop_behav.sp"
	{ $(NGSPICE) -b benches/loop_behav.sp 2>&1; echo "ngspice_exit $$?"; } | tee $(LOOP_DIR)/loop_behav.log
	@grep -q "^ngspice_exit 0" $(LOOP_DIR)/loop_behav.log
	@grep -q "^cpu_seconds = " $(LOOP_DIR)/loop_behav.log
	@echo "figures:"
	@grep -E "^[a-z_]+ = " $(LOOP_DIR)/loop_behav.log

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup cosim osdi
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; an open row is listed in signoff/pending.
# The DTC's configuration and the DCO's passives crossings are short, so they
# run beside the project's and their output follows once all have ended.
signoff: setup cosim osdi layout
	@mkdir -p $(BUILD)
	@echo "signoff run signoff/eurilo_dtc.toml (output in $(BUILD)/signoff_dtc.log)"
	@echo "signoff run signoff/eurilo_crossings.toml (output in $(BUILD)/signoff_crossings.log)"
	@signoff run signoff/eurilo_dtc.toml > $(BUILD)/signoff_dtc.log 2>&1 & dtc=$$!; \
		signoff run signoff/eurilo_crossings.toml > $(BUILD)/signoff_crossings.log 2>&1 & crossings=$$!; \
		echo "signoff run signoff/eurilo.toml"; signoff run signoff/eurilo.toml; main=$$?; \
		wait $$dtc; drawn=$$?; wait $$crossings; crossed=$$?; \
		echo "signoff run signoff/eurilo_dtc.toml"; cat $(BUILD)/signoff_dtc.log; \
		echo "signoff run signoff/eurilo_crossings.toml"; cat $(BUILD)/signoff_crossings.log; \
		test $$main -eq 0 && test $$drawn -eq 0 && test $$crossed -eq 0
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

# DTC layout and its extracted netlist, merged for simulation, written to
# build/layout (never committed). signoff extract runs Magic and the match
# against the schematic; the benches of signoff/eurilo.toml simulate the
# merged copy, signoff/eurilo_dtc.toml Magic's own netlist.
layout: setup
	$(PYTHON) layout/eurilo_dtc.py
	signoff extract signoff/eurilo_dtc.toml eurilo_dtc
	$(PYTHON) layout/merge_extracted.py

# Layout plot, with the klayout module of $$PYTHON_EXE
layout-plot: layout
	$(PYTHON_EXE) layout/plot_dtc.py

check: test signoff

# Whole transistor loop at the typical corner
loop: setup cosim osdi
	signoff sim signoff/eurilo.toml loop --corner tt

tables:
	$(PYTHON) model/sizing.py

# Results table of the datasheet from the last signoff run of every
# configuration; RUN names that run in the text, for example
# make results RUN="clean-clone CI run of commit 05884f8"
RESULTS_CONFIGS := signoff/eurilo.toml signoff/eurilo_dtc.toml signoff/eurilo_crossings.toml

.PHONY: results

results:
	@test -n "$(RUN)" || { echo "make results: set RUN to the name of the signoff run"; exit 1; }
	$(PYTHON) doc/results_table.py --run "$(RUN)" \
		$(foreach config,$(RESULTS_CONFIGS),--report $(config) build/signoff/$(basename $(notdir $(config)))/report.json)

# TDC gain in lock and the LOCKSCALE reset word (outside CI, about three
# minutes on 6 cores); writes model/lock_gain.txt
lock-gain: event
	$(PYTHON) model/lock_gain.py

# Prescaler bench at the crossed corners (outside CI, about four minutes of
# CPU on one core); writes benches/prescaler_crossings.txt
.PHONY: prescaler-crossings

prescaler-crossings:
	$(PYTHON) benches/prescaler_crossings.py

clean:
	rm -rf $(COSIM_DIR) $(OSDI_DIR) $(LOOP_DIR)

# Event-driven loop: the Verilated logic with real-number block models
EVENT_DIR     := $(BUILD)/event
EVENT_HEADERS := $(wildcard model/event/*.h)
EVENT_MAIN    := model/event/eurilo_event.cpp model/event/loop.cpp model/event/blocks.cpp model/event/case_file.cpp
EVENT_PROBE   := model/event/probe.cpp model/event/loop.cpp model/event/blocks.cpp model/event/case_file.cpp

.PHONY: event

event: $(EVENT_DIR)/eurilo_event $(EVENT_DIR)/eurilo_probe

$(EVENT_DIR)/eurilo_event: $(RTL_SOURCES) $(EVENT_MAIN) $(EVENT_HEADERS)
	@echo "building $@"
	@mkdir -p $(EVENT_DIR)
	rm -rf $(EVENT_DIR)/obj
	$(VERILATOR) --cc --exe --build -j $(JOBS) -Wno-fatal --x-initial unique --prefix Vlogic --top-module eurilo_logic \
		-CFLAGS "-O2 -I$(abspath model/event)" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
		--Mdir $(EVENT_DIR)/obj -o ../eurilo_event $(RTL_SOURCES) $(abspath $(EVENT_MAIN)) \
		> $(EVENT_DIR)/build.log 2>&1 || { tail -40 $(EVENT_DIR)/build.log; exit 1; }
	@echo "built $@"

$(EVENT_DIR)/eurilo_probe: $(EVENT_PROBE) $(EVENT_HEADERS)
	@mkdir -p $(EVENT_DIR)
	$(CXX) -O2 -std=c++17 -Wall -Wextra -o $@ $(EVENT_PROBE)

# OpenROAD flow of the logic on 4 threads, as the flow bench runs it; writes
# build/flow/
.PHONY: flow flow-plot
flow:
	$(PYTHON) flow/run.py

# Routed logic plot from the last flow run, with the klayout module of
# $$PYTHON_EXE
flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py
