# ------------------------------------------------------------------------------
# Makefile  Measurement library, programs and tests
# ------------------------------------------------------------------------------

CXX      := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
CPPFLAGS := -I. -MMD -MP

BUILD    := ../build
OBJ      := $(BUILD)/obj
BIN      := $(BUILD)/bin
CASES    := $(abspath ../tests/cases/meas)
SCRATCH  := $(abspath $(BUILD)/tmp/meas_tests)

LIBRARY  := measure text waveform bands programs
PROGRAMS := loopmeas freqmeas bandsum
TESTS    := tests/runner tests/test_measure tests/test_waveform tests/test_bands \
            tests/test_programs

LIBRARY_OBJECTS := $(LIBRARY:%=$(OBJ)/%.o)
TEST_OBJECTS    := $(TESTS:%=$(OBJ)/%.o)
OBJECTS         := $(LIBRARY_OBJECTS) $(TEST_OBJECTS) $(PROGRAMS:%=$(OBJ)/%.o)

.PHONY: all test clean

all: $(PROGRAMS:%=$(BIN)/%) $(BIN)/meas_tests

test: all
	$(BIN)/meas_tests --cases $(CASES) --scratch $(SCRATCH)

clean:
	rm -rf $(OBJECTS) $(OBJECTS:.o=.d) $(PROGRAMS:%=$(BIN)/%) $(BIN)/meas_tests $(SCRATCH)

# ------------------------------------------------------------------------------
# Link
# ------------------------------------------------------------------------------

$(BIN)/%: $(OBJ)/%.o $(LIBRARY_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/meas_tests: $(TEST_OBJECTS) $(LIBRARY_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------

$(OBJ)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c -o $@ $<

$(BIN):
	mkdir -p $@

-include $(wildcard $(OBJECTS:.o=.d))

# ------------------------------------------------------------------------------
# Control logic, Verilated, and its bench
# ------------------------------------------------------------------------------

VERILATOR      := verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2> /dev/null)
VERILATED      := $(BUILD)/verilated
RTL            := $(wildcard ../rtl/*.sv) ../rtl/trim_map.svh
LOGIC_LIBRARY  := $(OBJ)/logic.o $(VERILATED)/libVtulip_ctrl.a $(VERILATED)/libverilated.a
LOGIC_BENCH    := logic_plant logic_bench logic_bench_cases
LOGIC_OBJECTS  := $(OBJ)/logic.o $(LOGIC_BENCH:%=$(OBJ)/%.o)
LOGIC_LDLIBS   := -pthread

.PHONY: logic logic-clean

all: logic
clean: logic-clean

logic: $(BIN)/logic_bench

$(BIN)/logic_bench: $(LOGIC_BENCH:%=$(OBJ)/%.o) $(LOGIC_LIBRARY) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LOGIC_LDLIBS)

$(LOGIC_OBJECTS): CPPFLAGS += -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include \
                             -isystem $(VERILATOR_ROOT)/include/vltstd
$(LOGIC_OBJECTS): $(VERILATED)/libVtulip_ctrl.a

# Lint warnings are left to the logic bench, so they do not stop the build.
$(VERILATED)/libVtulip_ctrl.a: $(RTL)
	@test -n "$(VERILATOR_ROOT)" || { echo "error: verilator is not installed" >&2; exit 1; }
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	$(VERILATOR) --cc -Wno-fatal -I../rtl --top-module tulip_ctrl -Mdir $(VERILATED) \
	    $(filter %.sv,$(RTL)) > /dev/null
	$(MAKE) -C $(VERILATED) -f Vtulip_ctrl.mk CXX=$(CXX) libVtulip_ctrl.a libverilated.a

$(VERILATED)/libverilated.a: $(VERILATED)/libVtulip_ctrl.a ;

logic-clean:
	rm -rf $(VERILATED) $(LOGIC_OBJECTS) $(LOGIC_OBJECTS:.o=.d) $(BIN)/logic_bench

-include $(wildcard $(LOGIC_OBJECTS:.o=.d))
