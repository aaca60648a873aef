// ------------------------------------------------------------------------------
// logic_bench_trim.cpp  Trim map lookup against a test map
// ------------------------------------------------------------------------------
#include "logic_bench.hpp"

#include "Vtulip_trim.h"
#include "verilated.h"

namespace tulip::bench {

namespace {

struct TrimCase {
    const char* name;
    int         span;
    int         sum;
    long        numerator;
    long        denominator;
    int         code;
};

// The test map has gain bounds of 80 and 100 in 1/1024 and a lock point bound of 8/16, with
// codes 1 2 3 below the point bound and 5 6 7 above it. With sum 800 (mid 400) the gain bounds
// fall at spans of 31.25 and 39.06.
const TrimCase trim_cases[] = {
    {"trim_low_gain_low_point",         31, 800, 49, 100, 1},
    {"trim_middle_gain_low_point",      32, 800, 49, 100, 2},
    {"trim_high_gain_low_point",        40, 800, 49, 100, 3},
    {"trim_low_gain_point_at_bound",    31, 800, 50, 100, 5},
    {"trim_middle_gain_high_point",     39, 800, 50, 100, 6},
    {"trim_high_gain_high_point",       40, 800, 99, 100, 7},
    {"trim_gain_halved_by_doubled_sum", 40, 1600, 99, 100, 5},
    {"trim_point_swapped",              40, 800, 100, 49, 7},
    {"trim_point_swapped_back",         40, 800, 49, 100, 3},
};

}  // namespace

void trim_mechanism(Checks& checks)
{
    VerilatedContext context;
    Vtulip_trim      trim(&context, "tulip_trim");
    for (const TrimCase& test : trim_cases) {
        trim.span              = static_cast<unsigned>(test.span);
        trim.sum               = static_cast<unsigned>(test.sum);
        trim.point_numerator   = static_cast<unsigned>(test.numerator);
        trim.point_denominator = static_cast<unsigned>(test.denominator);
        trim.eval();
        checks.record(test.name, static_cast<int>(trim.code) == test.code,
                      format("code %d, expected %d", static_cast<int>(trim.code), test.code));
    }
    trim.final();
}

}  // namespace tulip::bench
