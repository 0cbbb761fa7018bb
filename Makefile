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
ifeq ($(filter clean check loop,$(MAKECMDGOALS)),)
MAKEFLAGS += --jobs=$(JOBS) --output-sync=target
endif

# ==============================================================================
# Sources
# ==============================================================================

MEAS_SOURCES = $(filter-out src/main.cpp,$(wildcard src/*.cpp))
MEAS_OBJECTS = $(MEAS_SOURCES:%.cpp=$(OBJ)/%.o)
TEST_SOURCES = $(wildcard tests/test_*.cpp)
TEST_OBJECTS = $(TEST_SOURCES:%.cpp=$(OBJ)/%.o)

PELMEAS      = $(BIN)/pelmeas
TEST_RUNNER  = $(BIN)/pelmeas_tests
TEST_WORK    = $(BUILD)/test

# ==============================================================================
# Targets
# ==============================================================================

.PHONY: all test check loop clean

all: $(PELMEAS)

$(PELMEAS): $(OBJ)/src/main.o $(MEAS_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TEST_RUNNER): $(TEST_OBJECTS) $(MEAS_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -MMD -MP -c $< -o $@

test: $(TEST_RUNNER)
	@rm -rf $(TEST_WORK) && mkdir -p $(TEST_WORK)
	@$(TEST_RUNNER) tests/cases $(TEST_WORK)

# Unit tests, then the whole sign-off run
check:
	$(MAKE) all test
	signoff run signoff/pelmdll.toml

# The closed transistor loop at the typical corner
loop:
	$(MAKE) all
	signoff sim signoff/pelmdll.toml loop --corner tt

# Only what this Makefile builds is removed, so signoff results under
# build/signoff survive.
clean:
	rm -rf $(OBJ) $(BIN) $(TEST_WORK)

-include $(MEAS_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d) $(OBJ)/src/main.d
