// ------------------------------------------------------------------------------
// sweep.cpp  Ring-scale sweep cases and their lock figures
// ------------------------------------------------------------------------------
#include "sweep.hpp"

#include "text.hpp"

#include <algorithm>
#include <cstdio>
#include <map>

namespace tulip {

namespace {

const char* outcome_name(Outcome outcome)
{
    switch (outcome) {
    case Outcome::locked:      return "locked";
    case Outcome::search_fail: return "search_fail";
    default:                   return "no end within the wait";
    }
}

std::string case_label(const SweepCase& sweep)
{
    if (sweep.kind == CaseKind::change)
        return sweep.name;
    return sweep.name + " to N " + std::to_string(divide_ratio(sweep.div_sel));
}

}  // namespace

bool holds_target(const BandTable& table, int div_sel)
{
    const long target = 16L * divide_ratio(div_sel);
    for (std::size_t band = 0; band < table.low.size() && band < table.high.size(); ++band)
        if (table.low[band] <= target && target <= table.high[band])
            return true;
    return false;
}

bool reaches_target(const BandTable& table, int div_sel)
{
    if (table.exact_low.size() != table.low.size() || table.exact_high.size() != table.high.size() ||
        table.low.empty())
        throw ModelError("the band table has no exact limits");
    const double target = 16.0 * divide_ratio(div_sel);
    for (std::size_t band = 0; band < table.exact_low.size(); ++band)
        if (table.exact_low[band] <= target && target <= table.exact_high[band])
            return true;
    return false;
}

bool is_miss(const SweepCase& sweep)
{
    return sweep.outcome == Outcome::timeout ||
           (sweep.outcome == Outcome::search_fail && sweep.holdable);
}

// A case without an end counts as its whole wait, a search_fail where some band holds the
// target likewise, and a search_fail with no band to hold the target is the right answer.
double counted_periods(const SweepCase& sweep)
{
    if (sweep.outcome == Outcome::locked)
        return static_cast<double>(sweep.periods);
    if (is_miss(sweep))
        return static_cast<double>(sweep.limit);
    return -1.0;
}

SweepSummary summarize(const std::vector<SweepCase>& cases, double period)
{
    if (cases.empty())
        throw ModelError("the sweep ran no case");
    SweepSummary summary;
    double worst = -1.0;
    for (const SweepCase& sweep : cases) {
        if (sweep.outcome == Outcome::locked && sweep.periods < 0)
            throw ModelError("a locked case has no lock time");
        ++summary.cases;
        summary.search_failures += sweep.outcome == Outcome::search_fail && sweep.holdable;
        summary.timeouts        += sweep.outcome == Outcome::timeout;
        summary.unreachable     += sweep.outcome == Outcome::search_fail && !sweep.holdable;
        summary.misses          += is_miss(sweep);
        summary.mismatches      += sweep.outcome == Outcome::locked && sweep.model_band >= 0 &&
                                   sweep.model_band != sweep.band;

        if (sweep.outcome == Outcome::locked)
            summary.lock_locked = std::max(summary.lock_locked, sweep.periods * period);
        const double counted = counted_periods(sweep);
        if (counted > worst) {
            worst = counted;
            char text[120];
            std::snprintf(text, sizeof text, "%s at scale %.4f", case_label(sweep).c_str(), sweep.scale);
            summary.worst = text;
        }
        if (sweep.kind == CaseKind::reset) {
            double whole = -1.0;
            if (sweep.outcome == Outcome::locked)
                whole = static_cast<double>(sweep.from_reset);
            else if (is_miss(sweep))
                whole = static_cast<double>(sweep.limit);
            summary.lock_reset = std::max(summary.lock_reset, whole * period);
        }
    }
    summary.lock = std::max(worst, 0.0) * period;
    return summary;
}

void print_sweep(std::ostream& output, const std::string& corner,
                 const std::vector<SweepCase>& cases, const SweepSummary& summary, double period)
{
    char line[240];
    const double low  = cases.front().scale;
    const double high = cases.back().scale;
    std::snprintf(line, sizeof line, "# lock time at %s over ring scales %.4f to %.4f, %ld cases\n",
                  corner.c_str(), low, high, summary.cases);
    output << line;

    // Worst lock of each case over the sweep
    struct Worst {
        double time  = -1.0;
        double scale = 0.0;
        long   count = 0;
    };
    std::vector<std::string> order;
    std::map<std::string, Worst> worst;
    for (const SweepCase& sweep : cases) {
        const std::string label = case_label(sweep);
        if (!worst.count(label))
            order.push_back(label);
        Worst& entry = worst[label];
        ++entry.count;
        const double counted = counted_periods(sweep);
        if (counted * period > entry.time) {
            entry.time  = counted * period;
            entry.scale = sweep.scale;
        }
    }
    output << "# case                               scales  worst_us  at_scale\n";
    for (const std::string& label : order) {
        const Worst& entry = worst[label];
        if (entry.time < 0.0)
            std::snprintf(line, sizeof line, "# %-34s %6ld  %8s  %8s\n", label.c_str(), entry.count,
                          "none", "-");
        else
            std::snprintf(line, sizeof line, "# %-34s %6ld  %8.3f  %8.4f\n", label.c_str(), entry.count,
                          entry.time * 1e6, entry.scale);
        output << line;
    }

    // Listed misses and disagreements with the model's own search
    for (const SweepCase& sweep : cases) {
        if (is_miss(sweep)) {
            std::snprintf(line, sizeof line, "# miss: scale %.4f, %s, N %d, %s on band %d%s\n",
                          sweep.scale, case_label(sweep).c_str(), divide_ratio(sweep.div_sel),
                          outcome_name(sweep.outcome), sweep.band,
                          sweep.holdable ? ", while a band's table range holds 16N" : "");
            output << line;
        } else if (sweep.outcome == Outcome::locked && sweep.model_band >= 0 &&
                   sweep.model_band != sweep.band) {
            std::snprintf(line, sizeof line,
                          "# search differs: scale %.4f, %s, the logic locked on band %d, the model's search ends on %d\n",
                          sweep.scale, case_label(sweep).c_str(), sweep.band, sweep.model_band);
            output << line;
        }
    }
    std::snprintf(line, sizeof line,
                  "# %ld misses, %ld timeouts, %ld search_fail with no band to hold the target, "
                  "%ld locks on another band than the model's search\n",
                  summary.misses, summary.timeouts, summary.unreachable, summary.mismatches);
    output << line;
    output << "# worst lock time: " << summary.worst << ", " << format_figure(summary.lock_locked * 1e6, 4)
           << " us over the cases that locked\n";

    output << "sweep_cases = " << summary.cases << '\n';
    output << "search_failures = " << summary.search_failures << '\n';
    output << "lock_us = " << format_figure(summary.lock * 1e6, 4) << '\n';
    output << "lock_reset_us = " << format_figure(summary.lock_reset * 1e6, 4) << '\n';
}

void print_drift(std::ostream& output, const std::string& corner,
                 const std::vector<SweepCase>& cases, const SweepSummary& summary)
{
    double low   = cases.front().table_scale;
    double high  = low;
    double least = 0.0;
    double most  = 0.0;
    for (const SweepCase& sweep : cases) {
        if (!(sweep.table_scale > 0.0))
            throw ModelError("a drift case has no table scale");
        const double drift = sweep.scale / sweep.table_scale - 1.0;
        low   = std::min(low, sweep.table_scale);
        high  = std::max(high, sweep.table_scale);
        least = std::min(least, drift);
        most  = std::max(most, drift);
    }

    char line[240];
    std::snprintf(line, sizeof line,
                  "# drifted table at %s: written at ring scales %.4f to %.4f, ring moved by "
                  "%+.2f to %+.2f %% after the self-test, %ld cases\n",
                  corner.c_str(), low, high, 100.0 * least, 100.0 * most, summary.cases);
    output << line;
    for (const SweepCase& sweep : cases) {
        const double drift = 100.0 * (sweep.scale / sweep.table_scale - 1.0);
        if (is_miss(sweep)) {
            std::snprintf(line, sizeof line,
                          "# drift miss: table at %.4f, ring at %.4f (%+.2f %%), %s, %s on band %d\n",
                          sweep.table_scale, sweep.scale, drift, sweep.name.c_str(),
                          outcome_name(sweep.outcome), sweep.band);
            output << line;
        } else if (sweep.outcome == Outcome::locked && sweep.model_band >= 0 &&
                   sweep.model_band != sweep.band) {
            std::snprintf(line, sizeof line,
                          "# drift search differs: table at %.4f, ring at %.4f (%+.2f %%), %s, "
                          "the logic locked on band %d, the model's search ends on %d\n",
                          sweep.table_scale, sweep.scale, drift, sweep.name.c_str(), sweep.band,
                          sweep.model_band);
            output << line;
        }
    }
    std::snprintf(line, sizeof line,
                  "# drift: %ld misses, %ld timeouts, %ld search_fail with no band to hold the "
                  "target, %ld locks on another band than the model's search\n",
                  summary.misses, summary.timeouts, summary.unreachable, summary.mismatches);
    output << line;
    output << "# drift worst lock time: " << summary.worst << ", "
           << format_figure(summary.lock * 1e6, 4) << " us, "
           << format_figure(summary.lock_locked * 1e6, 4) << " us over the cases that locked\n";

    output << "drift_cases = " << summary.cases << '\n';
    output << "drift_failures = " << summary.misses << '\n';
    output << "drift_search_differs = " << summary.mismatches << '\n';
    output << "drift_lock_us = " << format_figure(summary.lock * 1e6, 4) << '\n';
}

}  // namespace tulip
