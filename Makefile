# ==============================================================================
# Makefile    Build, tests and sign-off of pelmdll
# ==============================================================================

CXX      = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
BUILD    = build
BIN      = $(BUILD)/bin
OBJ      = $(BUILD)/obj
JOBS    ?= $(shell nproc 2>/dev/null || echo 1)

# Objects compile in parallel to keep make test short. A run that also
# cleans stays serial, so the clean cannot overtake the build, and so do the
# sign-off targets, whose output must stream.
ifeq ($(filter clean check loop loop-corners crossings timing gap-phase,$(MAKECMDGOALS)),)
MAKEFLAGS += --jobs=$(JOBS) --output-sync=target
endif

# ==============================================================================
# Sources
# ==============================================================================

MEAS_SOURCES = $(filter-out src/main.cpp,$(wildcard src/*.cpp))
MEAS_OBJECTS = $(MEAS_SOURCES:%.cpp=$(OBJ)/%.o)
TEST_SOURCES = $(wildcard tests/test_*.cpp)
CHECK_OBJECT = $(OBJ)/tests/check.o
TEST_OBJECTS = $(TEST_SOURCES:%.cpp=$(OBJ)/%.o) $(CHECK_OBJECT)

PELMEAS      = $(BIN)/pelmeas
TEST_RUNNER  = $(BIN)/pelmeas_tests
TEST_WORK    = $(BUILD)/test

# ==============================================================================
# Targets
# ==============================================================================

.PHONY: all test check loop loop-corners lock-plot tables plots clean crossings timing gap-phase

all: $(PELMEAS) model

include src/model/model.mk

$(PELMEAS): $(OBJ)/src/main.o $(MEAS_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TEST_RUNNER): $(TEST_OBJECTS) $(MEAS_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -MMD -MP -c $< -o $@

test: $(TEST_RUNNER) model-test
	@rm -rf $(TEST_WORK)/measure && mkdir -p $(TEST_WORK)/measure
	@$(TEST_RUNNER) tests/cases $(TEST_WORK)/measure
	@rm -rf $(TEST_WORK)/close && mkdir -p $(TEST_WORK)/close
	@bash tests/close_test.sh $(TEST_WORK)/close

# Unit tests, the controller's lint and synthesis, then the whole sign-off run
check:
	$(MAKE) all test lint synth
	signoff run signoff/pelmdll.toml

# The whole transistor close at the typical corner, at the slow and fast
# ones, and the lock transient of the typical run
loop:
	$(MAKE) all
	signoff sim signoff/pelmdll.toml close --corner tt --out $(BUILD)/close-tt -j 1

loop-corners:
	$(MAKE) all
	signoff sim signoff/pelmdll.toml close --corner ss,ff --out $(BUILD)/close-corners -j 2

lock-plot:
	@command -v gnuplot > /dev/null || { echo "lock-plot: gnuplot is not installed" >&2; exit 2; }
	gnuplot -e "run='$(BUILD)/close-tt/spec/close/tt/n18'; out='doc/lock_tt.png'" doc/lock_plot.gp

# The controller's timing on transistors: tc's edges at the three corners,
# then at the typical corner the ratio write with late codes and the
# reference outage, whole or, with RECOVER=recover_check, cut to three
# periods past the outage's start.
# gap-phase times the gap detector's sampling on the routed controller of
# FLOW_RUN (a flow bench run folder) with tc's edges of those runs.
TIMING         = $(BUILD)/timing
RECOVER        ?= recover
FLOW_RUN       ?= $(BUILD)/flow/spec/flow/tt
timing:
	$(MAKE) all
	@mkdir -p $(TIMING)
	git rev-parse --short HEAD > $(TIMING)/commit
	status=0; \
	for corner in tt ss ff; do \
	    signoff sim signoff/pelmdll.toml tcphase --corner $$corner --out $(TIMING)/tcphase-$$corner -j 1 || status=1; \
	done; \
	signoff sim signoff/pelmdll.toml codes --corner tt --out $(TIMING)/codes-tt -j 1 || status=1; \
	signoff sim signoff/pelmdll.toml $(RECOVER) --corner tt --out $(TIMING)/$(RECOVER)-tt -j 1 || status=1; \
	exit $$status

gap-phase:
	bash benches/gap_phase.sh $(FLOW_RUN) $(TIMING)

# Results table and margin moves from the values of a signoff run, whose
# folder and name are VALUES and RUN
VALUES ?= $(BUILD)/signoff/pelmdll/spec/values.csv
RUN ?= the signoff run of commit $(shell git rev-parse --short HEAD)
tables:
	@mkdir -p $(BUILD)
	doc/results.sh $(VALUES) "$(RUN)" > $(BUILD)/results.md
	doc/margins.sh $(VALUES) signoff/pelmdll.limits.toml "$(RUN)" > $(BUILD)/margins.md
	mv $(BUILD)/results.md doc/results.md
	mv $(BUILD)/margins.md doc/margins.md
	doc/datasheet.sh $(VALUES) signoff/pelmdll.limits.toml "$(RUN)" doc/datasheet.rst

# Plots of the datasheet from the spec folder of a signoff run, RUN_DIR
RUN_DIR ?= $(BUILD)/signoff/pelmdll/spec
plots:
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed" >&2; exit 2; }
	gnuplot -e "run='$(RUN_DIR)'; out='doc/tuning_curves.png'" doc/tuning_plot.gp
	gnuplot -e "run='$(RUN_DIR)'; out='doc/phase_noise_ss.png'" doc/phase_noise_plot.gp

# Block benches at the two crossings, ss cold and ff hot at 0.665 V, with
# the passives at the other end. signoff sim refuses --at for a parameter
# that a deck names only inside its cells, so each bench is given only the
# passives that its own deck names, and the others keep the corner's value.
# Every run is made before a failed one stops the target.
CROSSINGS         = $(BUILD)/crossings
CROSS_BENCHES     = line bandstep window pfd pump loopcap counter bias buffer
CROSS_SS          = --corner ss --at temp=-40 --at vdd=0.665
CROSS_FF          = --corner ff --at temp=125 --at vdd=0.665
PASSIVES_line     = cscale
PASSIVES_bandstep = cscale
PASSIVES_window   = cscale
PASSIVES_counter  = cscale
PASSIVES_buffer   = cscale
PASSIVES_loopcap  = rscale
crossings:
	$(MAKE) all
	@mkdir -p $(CROSSINGS)
	git rev-parse --short HEAD > $(CROSSINGS)/commit
	status=0; \
	$(foreach bench,$(CROSS_BENCHES),\
	signoff sim signoff/pelmdll.toml $(bench) $(CROSS_SS) $(foreach name,$(PASSIVES_$(bench)),--at $(name)=0.8) \
	    --out $(CROSSINGS)/$(bench)-ss -j 1 || status=1; \
	signoff sim signoff/pelmdll.toml $(bench) $(CROSS_FF) $(foreach name,$(PASSIVES_$(bench)),--at $(name)=1.2) \
	    --out $(CROSSINGS)/$(bench)-ff -j 1 || status=1; ) \
	exit $$status

# Only what this Makefile builds is removed, so signoff results under
# build/signoff survive.
clean: model-clean
	rm -rf $(OBJ) $(BIN) $(TEST_WORK)

-include $(MEAS_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d) $(OBJ)/src/main.d
