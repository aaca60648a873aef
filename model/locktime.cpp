// ------------------------------------------------------------------------------
// locktime.cpp  Lock time of the logic over a ring-scale sweep
// ------------------------------------------------------------------------------
#include "acquisition.hpp"
#include "fit.hpp"
#include "logic.hpp"
#include "loop_analysis.hpp"
#include "loop_model.hpp"
#include "sweep.hpp"
#include "text.hpp"

#include <cstdio>
#include <ctime>
#include <iostream>
#include <string>

using namespace tulip;

namespace {

// ------------------------------------------------------------------------------
// Limits and case timing, in reference periods
// ------------------------------------------------------------------------------

constexpr long startup_limit   = 8000;  // from reset, self-test included
constexpr long change_limit    = 2000;  // from a divide write
constexpr long bias_write      = 3;     // after reset, inside the bias wait
constexpr long selftest_early  = 100;   // after the self-test first forces a limit
constexpr long selftest_midway = 1200;

// ring moved after the self-test, as a die that warms up after it
constexpr double drift_low  = -0.02;
constexpr double drift_high = 0.02;

class Loop : public LogicLoop {
public:
    using LogicLoop::LogicLoop;

    // Periods from a divide write to locked or search_fail, counted from the write
    long change(int div_sel, long limit)
    {
        logic_.write(registers::divide, div_sel);
        step();
        const long busy = run_until([&] { return logic_.status().busy; }, 4);
        if (busy < 0)
            return -1;
        const long taken = run_until([&] { return settled(); }, limit);
        return taken < 0 ? -1 : taken + busy + 1;
    }
};

// The logic's band where the model's search can end there, else the nearest counts' band
int model_band(const LoopFit& fit, const BandTable& table, int div_sel, double scale, int band)
{
    const std::vector<Search> ends = search_ends(fit, table, div_sel, scale);
    for (const Search& end : ends)
        if (end.band == band)
            return band;
    return ends.front().band;
}

SequencerState sequencer_state(Loop& loop)
{
    loop.logic().select(registers::status);
    loop.step();
    return static_cast<SequencerState>((loop.logic().read_data() >> registers::state_shift) & 0xf);
}

// A write meant for the bias wait or the self-test that lands elsewhere would test
// nothing, so the sweep stops on it.
void require_state(Loop& loop, SequencerState state, const std::string& name)
{
    if (sequencer_state(loop) != state)
        throw ModelError("the " + name + " had ended before its write");
}

bool self_testing(const Logic& logic)
{
    const int hold = logic.controls().hold_sel;
    return hold == 1 || hold == 3;
}

SweepCase finish(Loop& loop, SweepCase sweep, long periods, long limit)
{
    const Status status = loop.logic().status();
    sweep.periods = periods;
    sweep.limit   = limit;
    sweep.band    = loop.logic().controls().band;
    if (periods < 0)
        sweep.outcome = Outcome::timeout;
    else
        sweep.outcome = status.locked ? Outcome::locked : Outcome::search_fail;
    return sweep;
}

// ------------------------------------------------------------------------------
// One ring scale
// ------------------------------------------------------------------------------

void run_scale(const LoopFit& fit, double scale, std::vector<SweepCase>& cases)
{
    const BandTable table = band_table(fit, scale);

    // From reset with no write, then every ordered pair of settings once
    {
        Loop loop(fit, scale);
        loop.logic().reset();
        bool tested = false;
        const long search = loop.run_until(
            [&] {
                tested = tested || self_testing(loop.logic());
                return tested && loop.logic().controls().hold_sel == 2;
            },
            startup_limit);
        const long first = search < 0 ? -1 : loop.run_until([&] { return loop.settled(); }, change_limit);

        SweepCase reset{scale, "reset", 3, CaseKind::reset};
        reset.holdable = holds_target(table, 3);
        reset = finish(loop, reset, first, change_limit);
        reset.from_reset = first < 0 ? -1 : search + first;
        cases.push_back(reset);

        const int order[] = {3, 0, 1, 2, 3, 1, 0, 2, 1, 3, 2, 0, 3};
        for (int i = 1; i < 13; ++i) {
            SweepCase change{scale, "N " + std::to_string(divide_ratio(order[i - 1])) + " to " +
                                        std::to_string(divide_ratio(order[i])),
                             order[i], CaseKind::change};
            change.holdable = holds_target(table, order[i]);
            const long periods = loop.change(order[i], change_limit);
            change = finish(loop, change, periods, change_limit);
            change.model_band = model_band(fit, table, order[i], scale, change.band);
            cases.push_back(change);
        }
    }

    // A write in the bias wait, one early in the self-test with the table empty and one
    // with about half of it filled, to every setting
    for (int div_sel = 0; div_sel < divide_settings; ++div_sel) {
        {
            Loop loop(fit, scale);
            loop.logic().reset();
            loop.run_until([] { return false; }, bias_write);
            require_state(loop, SequencerState::bias, "bias wait");
            SweepCase write{scale, "write in bias wait", div_sel, CaseKind::startup};
            write.holdable = holds_target(table, div_sel);
            cases.push_back(finish(loop, write, loop.change(div_sel, startup_limit), startup_limit));
        }
        for (const auto& [name, delay] : {std::make_pair("write early in self-test", selftest_early),
                                          std::make_pair("write midway in self-test", selftest_midway)}) {
            Loop loop(fit, scale);
            loop.logic().reset();
            const long start = loop.run_until([&] { return self_testing(loop.logic()); }, startup_limit);
            if (start >= 0) {
                loop.run_until([] { return false; }, delay);
                require_state(loop, SequencerState::selftest, "self-test");
            }
            SweepCase write{scale, name, div_sel, CaseKind::startup};
            write.holdable = holds_target(table, div_sel);
            const long periods = start < 0 ? -1 : loop.change(div_sel, startup_limit);
            cases.push_back(finish(loop, write, periods, startup_limit));
        }
    }
}

// ------------------------------------------------------------------------------
// Table written at one ring scale, ring at another
// ------------------------------------------------------------------------------

// The self-test writes the table at the table's scale and the search for N 28 follows, which
// fails where no band reaches 2.8 GHz. The ring then moves by each drift in turn, and the four
// settings are written, the last one N 28 again, so every drift starts on the same table.
void run_drift(const LoopFit& fit, double table_scale, long drifts, std::vector<SweepCase>& cases)
{
    const BandTable table = band_table(fit, table_scale);
    Loop loop(fit, table_scale);
    loop.logic().reset();
    const bool started = loop.run_until([&] { return loop.settled(); }, startup_limit) >= 0;

    for (long k = 0; k < drifts; ++k) {
        const double drift = drifts == 1 ? drift_low
                                         : drift_low + (drift_high - drift_low) * k / (drifts - 1);
        const double ring_scale = table_scale * (1.0 + drift);
        const BandTable ring = band_table(fit, ring_scale);
        loop.model().set_ring_scale(ring_scale);

        int from = loop.logic().controls().div_sel;
        for (const int to : {0, 1, 2, 3}) {
            char name[96];
            std::snprintf(name, sizeof name, "N %d to %d with the table at %.4f",
                          divide_ratio(from), divide_ratio(to), table_scale);
            SweepCase change{ring_scale, name, to, CaseKind::change};
            change.table_scale = table_scale;
            change.holdable    = reaches_target(ring, to);
            const long periods = started ? loop.change(to, change_limit) : -1;
            change = finish(loop, change, periods, change_limit);
            if (started)
                change.model_band = model_band(fit, table, to, ring_scale, change.band);
            cases.push_back(change);
            from = to;
        }
    }
}

void usage()
{
    std::cerr << "usage: locktime --fit FIT [--steps COUNT] [--low SCALE] [--high SCALE]\n"
                 "                [--tables COUNT] [--drifts COUNT]\n"
                 "       locktime --fit FIT --trace FILE --divide-change FROM TO [--scale S]\n"
                 "Runs the logic around the model fitted in FIT with the ring scaled from LOW to\n"
                 "HIGH (0.90 to 1.10) in COUNT fixed steps (201). Then writes the table at\n"
                 "TABLES scales over the same span (201) and moves the ring in DRIFTS steps from\n"
                 "-2 % to +2 % (17) after the self-test.\n";
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    for (const std::string& argument : arguments)
        if (argument == "--trace")
            return trace_program(arguments, std::cerr);

    std::string path;
    long   steps  = 201;
    long   tables = 201;
    long   drifts = 17;
    double low   = 0.90;
    double high  = 1.10;
    for (int i = 1; i < argc; i += 2) {
        const std::string name = argv[i];
        if (i + 1 >= argc) {
            usage();
            return 2;
        }
        const std::string value = argv[i + 1];
        bool good = true;
        if (name == "--fit")
            path = value;
        else if (name == "--steps")
            good = parse_count(value, steps) && steps >= 1;
        else if (name == "--tables")
            good = parse_count(value, tables) && tables >= 1;
        else if (name == "--drifts")
            good = parse_count(value, drifts) && drifts >= 1;
        else if (name == "--low")
            good = parse_number(value, low) && low > 0.0;
        else if (name == "--high")
            good = parse_number(value, high) && high >= low;
        else
            good = false;
        if (!good) {
            usage();
            return 2;
        }
    }
    if (path.empty() || (steps == 1 && low != high) || (tables == 1 && low != high)) {
        usage();
        return 2;
    }

    try {
        const LoopFit fit = read_fit_file(path);
        const std::clock_t started = std::clock();
        std::vector<SweepCase> cases;
        for (long k = 0; k < steps; ++k) {
            const double scale = steps == 1 ? low : low + (high - low) * k / (steps - 1);
            run_scale(fit, scale, cases);
        }
        const double cpu = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;

        const std::clock_t drift_started = std::clock();
        std::vector<SweepCase> drifted;
        for (long k = 0; k < tables; ++k) {
            const double scale = tables == 1 ? low : low + (high - low) * k / (tables - 1);
            run_drift(fit, scale, drifts, drifted);
        }
        const double drift_cpu =
            static_cast<double>(std::clock() - drift_started) / CLOCKS_PER_SEC;

        const SweepSummary summary = summarize(cases, 1.0 / fit.fref);
        print_sweep(std::cout, fit.corner, cases, summary, 1.0 / fit.fref);
        std::cout << "sweep_cpu_s = " << format_figure(cpu, 4) << '\n';
        print_drift(std::cout, fit.corner, drifted, summarize(drifted, 1.0 / fit.fref));
        std::cout << "drift_cpu_s = " << format_figure(drift_cpu, 4) << '\n';
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "error: " << error.what() << '\n';
        return 1;
    }
}
