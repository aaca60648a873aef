// ------------------------------------------------------------------------------
// monitor.hpp  Monitor count against the divided clock's frequency
// ------------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace tulip {

struct MonitorRun {
    double open;                       // mon_gate at the front end, mid-level
    double close;
    double reference_hz;               // ref edges inside the window
    double divided_hz;                 // clk2 rising edges inside the window
    double shortest_period;            // of clk2 inside the window
    double expected;                   // divided_hz * cycles / reference_hz
    double done_at;
    long   count;
};

// Columns ref, gate, clk2, done and count0 (least significant) upward
MonitorRun read_monitor(const Waveform& wave, double vdd, double nominal_reference,
                        std::size_t cycles, std::size_t count_bits);

struct BandCount {
    long   band;
    long   count;
    double expected;
};

struct WorstCount {
    long   band;
    double error;                      // count - expected, signed
};

// 'name = number' lines with band, count and expected among them
BandCount read_band_count(std::istream& input, const std::string& source);
WorstCount worst_count(const std::vector<BandCount>& counts, const std::vector<long>& bands);

}  // namespace tulip
