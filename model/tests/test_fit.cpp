// ------------------------------------------------------------------------------
// test_fit.cpp  Fit file reader and writer
// ------------------------------------------------------------------------------
#include "fit.hpp"
#include "model_cases.hpp"
#include "runner.hpp"

#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

std::string case_path(const std::string& name)
{
    return cases_folder() + "/" + name;
}

LoopFit parse_text(const std::string& text)
{
    std::istringstream input(text);
    return parse_fit(read_entries(input, "memory"), "memory", true);
}

std::string small_text()
{
    std::ostringstream output;
    write_fit(output, read_fit_file(case_path("fit_small.txt")));
    return output.str();
}

}  // namespace

TEST_CASE(fit_reads_every_section)
{
    const LoopFit fit = read_fit_file(case_path("fit_small.txt"));
    CHECK(fit.corner == "tt");
    CHECK_NEAR(fit.vdd, 1.2, 1e-12);
    CHECK_NEAR(fit.tune_delay, 0.4e-9, 1e-18);
    CHECK_NEAR(fit.tune_tau, 0.8e-9, 1e-18);
    CHECK(fit.ring.size() == 2);
    CHECK(fit.ring.at(4).size() == 3);
    CHECK_NEAR(fit.ring.at(4)[1].vctrl, 0.6, 1e-12);        // points sorted by voltage
    CHECK_NEAR(fit.ring.at(4)[1].frequency, 2.1e9, 1.0);
    CHECK_NEAR(fit.filter.update[3], 0.58, 1e-12);
    CHECK_NEAR(fit.filter.update[7], 0.35, 1e-12);
    CHECK_NEAR(fit.filter.share[7], 0.95, 1e-12);
    CHECK_NEAR(fit.filter.memory, 0.02, 1e-12);
    CHECK_NEAR(fit.filter.curve[0], 0.42, 1e-12);
    CHECK_NEAR(fit.filter.curve[9], 0.78, 1e-12);
    CHECK_NEAR(fit.filter.phi1_end, 0.5e-9, 1e-18);
    CHECK_NEAR(fit.divider_rise[0], 0.9e-9, 1e-18);
    CHECK_NEAR(fit.divider_fall[3], 0.98e-9, 1e-18);
    CHECK(fit.has_master);
    CHECK_NEAR(fit.master.tau_charge, 19e-9, 1e-18);
    CHECK_NEAR(fit.master.tau_discharge, 21e-9, 1e-18);
    CHECK_NEAR(fit.master.high_drop, 0.04, 1e-12);
    CHECK_NEAR(fit.master.low_rise, 0.015, 1e-12);
}

TEST_CASE(fit_round_trips_through_its_writer)
{
    const LoopFit again = parse_text(small_text());
    CHECK_NEAR(again.filter.update[5], 0.47, 1e-12);
    CHECK_NEAR(again.ring.at(3)[2].frequency, 2.1e9, 1.0);
    CHECK_NEAR(again.master.xor_delay, 0.3e-9, 1e-18);
    CHECK_NEAR(again.divider_rise[2], 0.92e-9, 1e-18);
}

TEST_CASE(fit_refuses_a_missing_file)
{
    CHECK_MODEL_ERROR(read_fit_file(case_path("no_such_fit.txt")), "cannot open");
}

TEST_CASE(fit_refuses_a_missing_key)
{
    CHECK_MODEL_ERROR(read_fit_file(case_path("fit_missing_update.txt")), "update_c5 is missing");
}

TEST_CASE(fit_refuses_a_line_without_equals)
{
    CHECK_MODEL_ERROR(read_fit_file(case_path("fit_garbled_line.txt")), "no '='");
}

TEST_CASE(fit_refuses_a_number_with_a_unit)
{
    CHECK_MODEL_ERROR(read_fit_file(case_path("fit_garbled_number.txt")),
                      "ring_b3_p1_hz is not a number");
}

TEST_CASE(fit_refuses_a_band_of_two_points)
{
    CHECK_MODEL_ERROR(read_fit_file(case_path("fit_two_points.txt")),
                      "band 4 has fewer than three control points");
}

TEST_CASE(fit_refuses_a_repeated_key)
{
    CHECK_MODEL_ERROR(parse_text(small_text() + "update_c2 = 0.5\n"), "update_c2 is given twice");
}

TEST_CASE(fit_refuses_values_outside_their_range)
{
    std::string text = small_text();
    const auto at = text.find("update_c1 = ");
    text.replace(at, text.find('\n', at) - at, "update_c1 = 1.4");
    CHECK_MODEL_ERROR(parse_text(text), "update_c1 = 1.4 lies outside 0 .. 1");
}

TEST_CASE(fit_refuses_an_empty_file)
{
    CHECK_MODEL_ERROR(parse_text(""), "corner is missing");
}

TEST_CASE(fit_refuses_a_half_ring_point)
{
    CHECK_MODEL_ERROR(parse_text(small_text() + "ring_b9_p0_v = 0.5\n"),
                      "ring point b9_p0 lacks its voltage or frequency");
}
