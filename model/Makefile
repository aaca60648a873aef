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
