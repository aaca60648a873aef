// ------------------------------------------------------------------------------
// test_acquisition.cpp  Divide-change trace through the logic
// ------------------------------------------------------------------------------
#include "acquisition.hpp"
#include "loop_model.hpp"
#include "model_cases.hpp"
#include "runner.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

constexpr long tail = 30;

std::string case_path(const std::string& name)
{
    return cases_folder() + "/" + name;
}

// The small fit with its two bands replaced by 16 exponential bands, 5.5 % apart at
// 0.6 V and 8 % wide between 0.45 and 0.75 V. N 16 lies in band 2 and N 28 in band 12.
LoopFit comb_fit()
{
    LoopFit fit = read_fit_file(case_path("fit_small.txt"));
    fit.ring.clear();
    const double gain = std::log(1.08) / 0.3;
    for (int band = 0; band < 16; ++band)
        for (double vctrl : {0.3, 0.6, 0.9})
            fit.ring[band].push_back(
                {vctrl, 1.45e9 * std::pow(1.055, band) * std::exp(gain * (vctrl - 0.6))});
    return fit;
}

void check_trace(const LoopFit& fit, int from, int to, int from_band, int to_band)
{
    const Acquisition acquisition = trace_divide_change(fit, from, to, 1.0, tail);
    const auto& rows = acquisition.rows;
    CHECK(acquisition.locked);
    CHECK(acquisition.periods > 2);
    CHECK(static_cast<long>(rows.size()) == acquisition.periods + tail + 1);

    // Rows a reference period apart from the write
    CHECK_NEAR(rows.front().time, 0.0, 1e-15);
    for (std::size_t k = 1; k < rows.size(); ++k)
        CHECK_NEAR(rows[k].time - rows[k - 1].time, 10e-9, 1e-15);

    // Locked at FROM before the write, at TO after the lock
    CHECK(rows.front().locked);
    CHECK(rows.front().band == from_band);
    CHECK_NEAR(rows.front().error, (from - to) * 100e6, 0.002 * to * 100e6);
    CHECK(rows[acquisition.periods].locked);
    CHECK(!rows[acquisition.periods - 1].locked);
    CHECK(rows.back().locked);
    CHECK(rows.back().band == to_band);
    CHECK(rows.back().state == SequencerState::track);
    CHECK(std::abs(rows.back().error) < 20e-6 * to * 100e6);
    const RingTable ring(fit.ring);
    CHECK_NEAR(rows.back().vctrl, ring.vctrl_for(to_band, to * 100e6), 0.01);

    // The band search runs between the two
    bool searched = false;
    for (const AcquisitionRow& sample : rows)
        searched = searched || sample.state == SequencerState::search;
    CHECK(searched);
}

struct Run {
    int         status;
    std::string error;
};

Run run(const std::vector<std::string>& arguments)
{
    std::ostringstream error;
    const int status = trace_program(arguments, error);
    return {status, error.str()};
}

std::string trace_path()
{
    return scratch_folder() + "/acquisition.txt";
}

}  // namespace

TEST_CASE(divide_change_up_locks_on_the_band_that_holds_the_target)
{
    check_trace(comb_fit(), 16, 28, 2, 12);
}

TEST_CASE(divide_change_down_locks_on_the_band_that_holds_the_target)
{
    check_trace(comb_fit(), 28, 16, 12, 2);
}

TEST_CASE(divide_change_needs_two_ratios_of_the_divider)
{
    const LoopFit fit = comb_fit();
    CHECK_MODEL_ERROR(trace_divide_change(fit, 16, 18, 1.0, tail), "two different ratios");
    CHECK_MODEL_ERROR(trace_divide_change(fit, 20, 20, 1.0, tail), "two different ratios");
}

TEST_CASE(printed_trace_is_in_time_order_and_ends_locked)
{
    const Acquisition acquisition = trace_divide_change(comb_fit(), 16, 28, 1.0, tail);
    std::ostringstream output;
    print_acquisition(output, acquisition, "comb");
    std::istringstream lines(output.str());
    std::string line;
    double lock = -1.0, last = -1.0;
    int rows = 0, locked = 0;
    while (std::getline(lines, line)) {
        if (std::sscanf(line.c_str(), "# lock_us = %lf", &lock) == 1 || line[0] == '#')
            continue;
        double time = 0.0, error = 0.0, vctrl = 0.0;
        int band = 0;
        char state[16];
        CHECK(std::sscanf(line.c_str(), "%lf %d %lf %lf %15s %d", &time, &band, &error, &vctrl,
                          state, &locked) == 6);
        CHECK(time > last);
        last = time;
        ++rows;
    }
    CHECK(output.str().find("# outcome = locked\n") != std::string::npos);
    CHECK_NEAR(lock, acquisition.periods * 0.01, 1e-6);
    CHECK(rows == static_cast<int>(acquisition.rows.size()));
    CHECK(locked == 1);
    CHECK(std::string(output.str(), output.str().rfind('\n', output.str().size() - 2) + 1)
              .find("track") != std::string::npos);
}

TEST_CASE(trace_program_refuses_a_missing_or_garbled_fit)
{
    std::remove(trace_path().c_str());
    for (const auto& [name, cause] : {std::make_pair("no_such_fit.txt", "cannot open"),
                                      std::make_pair("fit_garbled_line.txt", "fit_garbled_line"),
                                      std::make_pair("fit_garbled_number.txt", "fit_garbled_number")}) {
        const Run result = run({"--fit", case_path(name), "--trace", trace_path(),
                                "--divide-change", "16", "28"});
        CHECK(result.status == 1);
        CHECK(result.error.find(cause) != std::string::npos);
        CHECK(!std::ifstream(trace_path()));
    }
}

TEST_CASE(trace_program_refuses_bad_options)
{
    const std::string fit = case_path("fit_small.txt");
    for (const std::vector<std::string>& arguments :
         {std::vector<std::string>{"--fit", fit, "--divide-change", "16", "28"},
          std::vector<std::string>{"--fit", fit, "--trace", trace_path(), "--divide-change", "16"},
          std::vector<std::string>{"--fit", fit, "--trace", trace_path(), "--divide-change", "x", "28"},
          std::vector<std::string>{"--fit", fit, "--trace", trace_path(), "--divide-change", "16",
                                   "28", "--scale", "-1"}}) {
        const Run result = run(arguments);
        CHECK(result.status == 2);
        CHECK(result.error.find("usage:") != std::string::npos);
    }
}
