// ------------------------------------------------------------------------------
// test_sweep.cpp  Counting of the ring-scale sweep
// ------------------------------------------------------------------------------
#include "model_cases.hpp"
#include "runner.hpp"
#include "sweep.hpp"

#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

constexpr double period = 10e-9;

SweepCase locked(double scale, long periods, int div_sel = 0)
{
    SweepCase sweep;
    sweep.scale    = scale;
    sweep.name     = "N 28 to 16";
    sweep.div_sel  = div_sel;
    sweep.holdable = true;
    sweep.outcome  = Outcome::locked;
    sweep.periods  = periods;
    sweep.limit    = 2000;
    sweep.band     = 2;
    sweep.model_band = 2;
    return sweep;
}

SweepCase failed(double scale, bool holdable)
{
    SweepCase sweep = locked(scale, -1);
    sweep.outcome  = Outcome::search_fail;
    sweep.holdable = holdable;
    return sweep;
}

std::string printed(const std::vector<SweepCase>& cases)
{
    std::ostringstream output;
    print_sweep(output, "tt", cases, summarize(cases, period), period);
    return output.str();
}

}  // namespace

TEST_CASE(sweep_that_locks_everywhere_passes)
{
    for (const auto& cases : {std::vector<SweepCase>{locked(0.95, 150), locked(1.05, 210)},
                              std::vector<SweepCase>{locked(1.05, 210), locked(0.95, 150)}}) {
        const SweepSummary summary = summarize(cases, period);
        CHECK(summary.cases == 2);
        CHECK(summary.search_failures == 0);
        CHECK(summary.misses == 0);
        CHECK_NEAR(summary.lock, 2.1e-6, 1e-12);
        CHECK(summary.worst.find("1.0500") != std::string::npos);
    }
    const std::string text = printed({locked(0.95, 150), locked(1.05, 210)});
    CHECK(text.find("sweep_cases = 2\n") != std::string::npos);
    CHECK(text.find("search_failures = 0\n") != std::string::npos);
    CHECK(text.find("lock_us = 2.1\n") != std::string::npos);
    CHECK(text.find("# miss") == std::string::npos);
}

TEST_CASE(search_fail_beside_a_band_that_holds_the_target_is_a_listed_miss)
{
    const std::vector<SweepCase> cases = {locked(0.95, 150), failed(0.951, true), failed(0.9, false)};
    const SweepSummary summary = summarize(cases, period);
    CHECK(summary.cases == 3);
    CHECK(summary.search_failures == 1);
    CHECK(summary.unreachable == 1);
    CHECK(summary.misses == 1);
    CHECK_NEAR(summary.lock, 20e-6, 1e-12);
    CHECK_NEAR(summary.lock_locked, 1.5e-6, 1e-12);
    const std::string text = printed(cases);
    CHECK(text.find("# miss: scale 0.9510, N 28 to 16, N 16, search_fail") != std::string::npos);
    CHECK(text.find("scale 0.9000") == std::string::npos);
    CHECK(text.find("search_failures = 1\n") != std::string::npos);
}

TEST_CASE(sweep_counts_a_case_without_an_end_as_its_wait)
{
    SweepCase hung = locked(1.1, -1);
    hung.outcome  = Outcome::timeout;
    hung.holdable = false;
    hung.limit    = 8000;
    const SweepSummary summary = summarize({locked(1.0, 100), hung}, period);
    CHECK(summary.timeouts == 1);
    CHECK(summary.search_failures == 0);
    CHECK_NEAR(summary.lock, 80e-6, 1e-12);
}

TEST_CASE(sweep_reads_the_reset_lock_from_reset)
{
    SweepCase reset = locked(1.0, 120, 3);
    reset.kind       = CaseKind::reset;
    reset.name       = "reset";
    reset.from_reset = 2600;
    SweepCase later = reset;
    later.scale      = 1.01;
    later.from_reset = 2450;
    for (const auto& cases : {std::vector<SweepCase>{reset, later}, std::vector<SweepCase>{later, reset}}) {
        const SweepSummary summary = summarize(cases, period);
        CHECK_NEAR(summary.lock_reset, 26e-6, 1e-12);
        CHECK_NEAR(summary.lock, 1.2e-6, 1e-12);
    }
}

TEST_CASE(sweep_lists_a_lock_on_another_band_than_the_model)
{
    SweepCase other = locked(1.0, 100);
    other.model_band = 3;
    CHECK(summarize({other}, period).mismatches == 1);
    CHECK(printed({other}).find("the model's search ends on 3") != std::string::npos);
}

TEST_CASE(sweep_refuses_an_empty_or_broken_case_list)
{
    CHECK_MODEL_ERROR(summarize({}, period), "no case");
    CHECK_MODEL_ERROR(summarize({locked(1.0, -1)}, period), "no lock time");
}

TEST_CASE(target_held_by_a_table_range)
{
    BandTable table;
    table.low  = {240, 250};
    table.high = {255, 270};
    CHECK(holds_target(table, 0));        // 256 in band 1
    CHECK(!holds_target(table, 1));       // 320 in none
    table.high[1] = 255;
    CHECK(!holds_target(table, 0));
}

// ------------------------------------------------------------------------------
// Table written at one ring scale, searched on another
// ------------------------------------------------------------------------------

namespace {

SweepCase drifted(SweepCase sweep, double table_scale)
{
    sweep.table_scale = table_scale;
    sweep.name        = "N 28 to 16 with the table at 0.9500";
    return sweep;
}

std::string printed_drift(const std::vector<SweepCase>& cases)
{
    std::ostringstream output;
    print_drift(output, "slow", cases, summarize(cases, period));
    return output.str();
}

}  // namespace

TEST_CASE(drift_sweep_lists_a_miss_and_counts_its_wait)
{
    const SweepCase quick = drifted(locked(0.969, 150), 0.95);
    const SweepCase slow  = drifted(locked(0.931, 240), 0.95);
    const SweepCase miss  = drifted(failed(0.969, true), 0.95);
    for (const auto& cases : {std::vector<SweepCase>{quick, slow}, std::vector<SweepCase>{slow, quick}}) {
        const std::string text = printed_drift(cases);
        CHECK(text.find("drift_cases = 2\n") != std::string::npos);
        CHECK(text.find("drift_failures = 0\n") != std::string::npos);
        CHECK(text.find("drift_lock_us = 2.4\n") != std::string::npos);
        CHECK(text.find("ring moved by -2.00 to +2.00 %") != std::string::npos);
    }

    const std::string text = printed_drift({quick, miss, slow});
    CHECK(text.find("drift_failures = 1\n") != std::string::npos);
    CHECK(text.find("drift_lock_us = 20\n") != std::string::npos);
    CHECK(text.find("# drift miss: table at 0.9500, ring at 0.9690 (+2.00 %), N 28 to 16 with the "
                    "table at 0.9500, search_fail on band 2") != std::string::npos);

    // a search_fail where no band holds 16N is the right answer
    const std::string right = printed_drift({quick, drifted(failed(0.969, false), 0.95)});
    CHECK(right.find("drift_failures = 0\n") != std::string::npos);
    CHECK(right.find("# drift miss") == std::string::npos);
}

TEST_CASE(drift_sweep_lists_a_lock_on_another_band_than_the_model)
{
    SweepCase other  = drifted(locked(1.0, 100), 0.98);
    other.model_band = 3;
    const std::string text = printed_drift({other});
    CHECK(text.find("drift_search_differs = 1\n") != std::string::npos);
    CHECK(text.find("(+2.04 %)") != std::string::npos);
    CHECK(text.find("the model's search ends on 3") != std::string::npos);
}

TEST_CASE(drift_sweep_refuses_a_case_without_a_table_scale)
{
    CHECK_MODEL_ERROR(printed_drift({locked(1.0, 100)}), "no table scale");
    CHECK_MODEL_ERROR(printed_drift({}), "no case");
}

TEST_CASE(target_reached_by_an_exact_range)
{
    BandTable table;
    table.low        = {240, 256};
    table.high       = {255, 270};
    table.exact_low  = {240.2, 256.43};
    table.exact_high = {255.4, 270.1};
    CHECK(holds_target(table, 0));
    CHECK(!reaches_target(table, 0));     // 256.43 rounds to 256
    table.exact_low[1] = 255.93;
    CHECK(reaches_target(table, 0));
    table.exact_high[0] = 256.0;
    table.exact_low[1]  = 256.43;
    CHECK(reaches_target(table, 0));      // the top of band 0 at exactly 16N
    table.exact_low.clear();
    CHECK_MODEL_ERROR(reaches_target(table, 0), "no exact limits");
}
