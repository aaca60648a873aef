// ------------------------------------------------------------------------------
// sweep.hpp  Ring-scale sweep cases and their lock figures
// ------------------------------------------------------------------------------
#pragma once

#include "loop_analysis.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace tulip {

enum class CaseKind { reset, change, startup };
enum class Outcome { locked, search_fail, timeout };

struct SweepCase {
    double      scale    = 1.0;
    std::string name;
    int         div_sel  = 3;          // setting written, or the reset setting
    CaseKind    kind     = CaseKind::change;
    bool        holdable = false;      // some band's table range holds 16N
    Outcome     outcome  = Outcome::timeout;
    long        periods  = -1;         // to locked or search_fail, from the write or the search
    long        limit    = 0;          // the wait that a case without an end counts as
    long        from_reset = -1;       // reset case only, self-test included
    int         band     = -1;         // the logic's band at the end
    int         model_band = -1;       // the model's own search, divide changes only
    double      table_scale = 0.0;     // ring scale at the self-test, where it differs
};

struct SweepSummary {
    long        cases           = 0;
    long        search_failures = 0;   // search_fail while some band holds the target
    long        timeouts        = 0;
    long        unreachable     = 0;   // search_fail with no band holding the target
    long        mismatches      = 0;   // locked on another band than the model's search
    long        misses          = 0;
    double      lock            = 0.0; // s, worst over the cases that count
    double      lock_reset      = 0.0; // s, reset to locked with no write
    double      lock_locked     = 0.0; // s, worst over the cases that locked
    std::string worst;
};

bool holds_target(const BandTable& table, int div_sel);

// Some band's exact range, Vlo to Vhi, holds 16N
bool reaches_target(const BandTable& table, int div_sel);
bool is_miss(const SweepCase& sweep);
double counted_periods(const SweepCase& sweep);       // -1 where the case does not count
SweepSummary summarize(const std::vector<SweepCase>& cases, double period);
void print_sweep(std::ostream& output, const std::string& corner,
                 const std::vector<SweepCase>& cases, const SweepSummary& summary, double period);

// The divide changes with the table written at one ring scale and the ring at another.
// "Covered" is a case whose setting some band's exact range holds at the ring's own scale.
void print_drift(std::ostream& output, const std::string& corner,
                 const std::vector<SweepCase>& cases, const SweepSummary& summary);

}  // namespace tulip
