# ==============================================================================
# model.mk    Loop model, its controller and its known-answer tests
# ==============================================================================

-include rtl/rtl.mk

VERILATOR          ?= verilator
VERILATED           = $(BUILD)/verilated
VERILATOR_INCLUDE   = $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)/include
CONTROLLER_LIBRARY  = $(VERILATED)/Vpelmdll_ctrl__ALL.a

# The controller's side of the model needs the Verilated headers. The rest
# builds without them, so the known-answer tests do not wait for the RTL.
MODEL_CONTROLLER_SOURCES = $(addprefix src/model/,controller.cpp system.cpp figures.cpp close.cpp logic.cpp main.cpp)
MODEL_SOURCES            = $(filter-out $(MODEL_CONTROLLER_SOURCES),$(wildcard src/model/*.cpp))
MODEL_OBJECTS            = $(MODEL_SOURCES:%.cpp=$(OBJ)/%.o)
MODEL_CONTROLLER_OBJECTS = $(MODEL_CONTROLLER_SOURCES:%.cpp=$(OBJ)/%.o)
MODEL_TEST_SOURCES       = $(wildcard tests/model/test_*.cpp)
MODEL_TEST_OBJECTS       = $(MODEL_TEST_SOURCES:%.cpp=$(OBJ)/%.o)

PELMODEL       = $(BIN)/pelmodel
MODEL_TESTS    = $(BIN)/pelmodel_tests
MODEL_TEST_DIR = $(BUILD)/test/model

.PHONY: model model-test model-clean

model: $(PELMODEL) $(MODEL_TESTS)

model-test: $(MODEL_TESTS) $(PELMODEL)
	@rm -rf $(MODEL_TEST_DIR) && mkdir -p $(MODEL_TEST_DIR)
	@$(MODEL_TESTS) tests/cases $(MODEL_TEST_DIR)
	@bash tests/model/close_test.sh $(PELMODEL) $(MODEL_TEST_DIR)/close

# ==============================================================================
# Controller
# ==============================================================================

$(CONTROLLER_LIBRARY): $(RTL_SOURCES) src/model/model.mk
	@test -n "$(RTL_SOURCES)" || { echo "model: RTL_SOURCES is empty, rtl/rtl.mk is missing" >&2; exit 1; }
	@rm -rf $(VERILATED)
	$(VERILATOR) --cc --build -j 2 --Mdir $(VERILATED) --top-module pelmdll_ctrl \
	    -CFLAGS -std=c++17 -CFLAGS -O2 $(RTL_SOURCES)

$(MODEL_CONTROLLER_OBJECTS): $(CONTROLLER_LIBRARY)
$(OBJ)/src/model/controller.o: CXXFLAGS += -I$(VERILATED) -isystem $(VERILATOR_INCLUDE) \
    -isystem $(VERILATOR_INCLUDE)/vltstd

# ==============================================================================
# Binaries
# ==============================================================================

$(PELMODEL): $(MODEL_CONTROLLER_OBJECTS) $(MODEL_OBJECTS) $(OBJ)/src/table.o $(CONTROLLER_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_CONTROLLER_OBJECTS) $(MODEL_OBJECTS) $(OBJ)/src/table.o \
	    $(CONTROLLER_LIBRARY) $(VERILATED)/libverilated.a -pthread -o $@

$(MODEL_TESTS): $(MODEL_TEST_OBJECTS) $(MODEL_OBJECTS) $(OBJ)/src/table.o $(CHECK_OBJECT)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(MODEL_TEST_OBJECTS): CXXFLAGS += -Isrc/model

model-clean:
	rm -rf $(VERILATED) $(PELMODEL) $(MODEL_TESTS) $(OBJ)/src/model $(OBJ)/tests/model

-include $(MODEL_OBJECTS:.o=.d) $(MODEL_CONTROLLER_OBJECTS:.o=.d) $(MODEL_TEST_OBJECTS:.o=.d)
