// ------------------------------------------------------------------------------
// acquisition.hpp  Band search and lock after one divide change
// ------------------------------------------------------------------------------
#pragma once

#include "fit.hpp"
#include "logic.hpp"
#include "loop_model.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace tulip {

// Logic and loop model stepped together a reference period at a time
class LogicLoop {
public:
    LogicLoop(const LoopFit& fit, double scale) : model_(fit) { model_.set_ring_scale(scale); }

    void step() { run_period(logic_, model_, edges_); }

    // Periods until the condition holds, or -1 after limit periods
    template <typename Condition>
    long run_until(Condition condition, long limit)
    {
        for (long k = 0; k < limit; ++k) {
            if (condition())
                return k;
            step();
        }
        return condition() ? limit : -1;
    }

    bool settled() const
    {
        const Status status = logic_.status();
        return status.locked || status.search_fail;
    }

    Logic&     logic() { return logic_; }
    LoopModel& model() { return model_; }

protected:
    Logic                    logic_;
    LoopModel                model_;
    std::vector<MonitorEdge> edges_;
};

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
