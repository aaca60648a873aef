// ------------------------------------------------------------------------------
// acquisition.hpp  Band search and lock after one divide change
// ------------------------------------------------------------------------------
#pragma once

#include "fit.hpp"
#include "logic.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace tulip {

struct AcquisitionRow {
    double         time   = 0.0;       // s from the ref edge before the write
    int            band   = 0;
    double         error  = 0.0;       // Hz, ring against N fref of the new setting
    double         vctrl  = 0.0;       // V
    SequencerState state  = SequencerState::bias;
    bool           locked = false;
};

struct Acquisition {
    std::string corner;
    int         from    = 0;           // divide ratios
    int         to      = 0;
    double      scale   = 1.0;
    double      period  = 0.0;         // s
    long        periods = -1;          // from the write to locked or search_fail
    bool        locked  = false;
    std::vector<AcquisitionRow> rows;
};

// Locks at FROM after reset, then writes TO and records every reference period until
// the search ends and for tail periods after that.
Acquisition trace_divide_change(const LoopFit& fit, int from, int to, double scale, long tail);
void print_acquisition(std::ostream& output, const Acquisition& acquisition,
                       const std::string& source);

// locktime --fit FIT --trace FILE --divide-change FROM TO [--scale S] [--tail PERIODS]
int trace_program(const std::vector<std::string>& arguments, std::ostream& error);

}  // namespace tulip
