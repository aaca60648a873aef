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

LIBRARY  := measure text waveform bands monitor programs
PROGRAMS := loopmeas freqmeas bandsum monmeas
TESTS    := tests/runner tests/test_measure tests/test_waveform tests/test_bands \
            tests/test_programs tests/test_monitor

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
VERILATED_TRIM := $(BUILD)/verilated_trim
RTL            := $(wildcard ../rtl/*.sv) ../rtl/trim_map.svh
TRIM_TEST_MAP  := ../tests/cases/logic/trim_map.svh
LOGIC_LIBRARY  := $(OBJ)/logic.o $(VERILATED)/libVtulip_ctrl.a $(VERILATED)/libverilated.a
LOGIC_BENCH    := logic_plant logic_bench logic_bench_cases logic_bench_trim logic_bench_model \
                  logic_bench_faults
LOGIC_OBJECTS  := $(OBJ)/logic.o $(LOGIC_BENCH:%=$(OBJ)/%.o)
LOGIC_LDLIBS   := -pthread

.PHONY: logic logic-clean

all: logic
clean: logic-clean

logic: $(BIN)/logic_bench

$(BIN)/logic_bench: $(LOGIC_BENCH:%=$(OBJ)/%.o) $(OBJ)/loop_model.o $(OBJ)/fit.o \
                    $(LIBRARY_OBJECTS) $(VERILATED_TRIM)/libVtulip_trim.a $(LOGIC_LIBRARY) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LOGIC_LDLIBS)

$(LOGIC_OBJECTS): CPPFLAGS += -I$(VERILATED) -I$(VERILATED_TRIM) \
                             -isystem $(VERILATOR_ROOT)/include \
                             -isystem $(VERILATOR_ROOT)/include/vltstd
$(LOGIC_OBJECTS): $(VERILATED)/libVtulip_ctrl.a $(VERILATED_TRIM)/libVtulip_trim.a

# Lint warnings are left to the logic bench, so they do not stop the build. Unknown values
# and initial values are drawn at run time, so a register that reset leaves unset starts
# wherever the bench's seed puts it instead of at zero.
$(VERILATED)/libVtulip_ctrl.a: $(RTL)
	@test -n "$(VERILATOR_ROOT)" || { echo "error: verilator is not installed" >&2; exit 1; }
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	$(VERILATOR) --cc -Wno-fatal --x-assign unique --x-initial unique -I../rtl \
	    --top-module tulip_ctrl -Mdir $(VERILATED) \
	    $(filter %.sv,$(RTL)) > /dev/null
	$(MAKE) -C $(VERILATED) -f Vtulip_ctrl.mk CXX=$(CXX) libVtulip_ctrl.a libverilated.a

$(VERILATED)/libverilated.a: $(VERILATED)/libVtulip_ctrl.a ;

# the trim lookup alone, around the test map
$(VERILATED_TRIM)/libVtulip_trim.a: ../rtl/tulip_trim.sv $(TRIM_TEST_MAP)
	@test -n "$(VERILATOR_ROOT)" || { echo "error: verilator is not installed" >&2; exit 1; }
	rm -rf $(VERILATED_TRIM)
	mkdir -p $(VERILATED_TRIM)
	$(VERILATOR) --cc -Wno-fatal -I$(dir $(TRIM_TEST_MAP)) --top-module tulip_trim \
	    -Mdir $(VERILATED_TRIM) ../rtl/tulip_trim.sv > /dev/null
	$(MAKE) -C $(VERILATED_TRIM) -f Vtulip_trim.mk CXX=$(CXX) libVtulip_trim.a

logic-clean:
	rm -rf $(VERILATED) $(VERILATED_TRIM) $(LOGIC_OBJECTS) $(LOGIC_OBJECTS:.o=.d) \
	    $(BIN)/logic_bench

-include $(wildcard $(LOGIC_OBJECTS:.o=.d))

# ------------------------------------------------------------------------------
# Loop model, its program and tests
# ------------------------------------------------------------------------------

MODEL          := fit fitting loop_model loop_analysis zdomain sweep jitter
MODEL_OBJECTS  := $(MODEL:%=$(OBJ)/%.o)
MODEL_TESTS    := tests/test_fit tests/test_zdomain tests/test_loop_model tests/test_sweep \
                  tests/test_acquisition tests/test_jitter
ACQUISITION    := $(OBJ)/acquisition.o $(LOGIC_LIBRARY)
MODEL_CASES    := $(abspath ../tests/cases/model)
MODEL_SCRATCH  := $(abspath $(BUILD)/tmp/model_tests)

.PHONY: loop-model loop-model-test loop-model-clean

all: loop-model
test: loop-model-test
clean: loop-model-clean

loop-model: $(BIN)/loopmodel $(BIN)/model_tests $(BIN)/locktime

$(BIN)/loopmodel: $(OBJ)/loopmodel.o $(MODEL_OBJECTS) $(LIBRARY_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/model_tests: $(OBJ)/tests/runner.o $(MODEL_TESTS:%=$(OBJ)/%.o) $(ACQUISITION) \
                    $(MODEL_OBJECTS) $(LIBRARY_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LOGIC_LDLIBS)

# lock time needs the Verilated logic of the section above
$(BIN)/locktime: $(OBJ)/locktime.o $(ACQUISITION) $(MODEL_OBJECTS) $(LIBRARY_OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LOGIC_LDLIBS)

$(OBJ)/locktime.o $(OBJ)/acquisition.o: $(VERILATED)/libVtulip_ctrl.a

loop-model-test: loop-model
	$(BIN)/model_tests --cases $(MODEL_CASES) --scratch $(MODEL_SCRATCH)

loop-model-clean:
	rm -rf $(MODEL_OBJECTS) $(MODEL_OBJECTS:.o=.d) $(OBJ)/loopmodel.o $(OBJ)/loopmodel.d \
	    $(OBJ)/locktime.o $(OBJ)/locktime.d $(BIN)/locktime \
	    $(OBJ)/acquisition.o $(OBJ)/acquisition.d \
	    $(MODEL_TESTS:%=$(OBJ)/%.o) $(MODEL_TESTS:%=$(OBJ)/%.d) $(BIN)/loopmodel \
	    $(BIN)/model_tests $(MODEL_SCRATCH)

-include $(wildcard $(MODEL_OBJECTS:.o=.d) $(OBJ)/loopmodel.d $(OBJ)/locktime.d $(OBJ)/acquisition.d \
                   $(MODEL_TESTS:%=$(OBJ)/%.d))
