// ------------------------------------------------------------------------------
// acquisition.cpp  Band search and lock after one divide change
// ------------------------------------------------------------------------------
#include "acquisition.hpp"

#include "loop_analysis.hpp"
#include "loop_model.hpp"
#include "text.hpp"

#include <cstdio>
#include <fstream>

namespace tulip {

namespace {

constexpr long startup_limit = 8000;   // reference periods, self-test included
constexpr long change_limit  = 2000;
constexpr long busy_limit    = 4;
constexpr long quiet_periods = 20;     // tracking at FROM before the write

const char* state_name(SequencerState state)
{
    switch (state) {
    case SequencerState::bias:     return "bias";
    case SequencerState::selftest: return "selftest";
    case SequencerState::coverage: return "coverage";
    case SequencerState::search:   return "search";
    case SequencerState::check:    return "check";
    case SequencerState::acquire:  return "acquire";
    case SequencerState::track:    return "track";
    case SequencerState::failed:   return "failed";
    case SequencerState::trim:     return "trim";
    }
    return "unknown";
}

int divide_setting(int ratio)
{
    for (int div_sel = 0; div_sel < divide_settings; ++div_sel)
        if (divide_ratio(div_sel) == ratio)
            return div_sel;
    return -1;
}

SequencerState read_state(const Logic& logic)
{
    const int state = (logic.read_data() >> registers::state_shift) & 0xf;
    if (state > static_cast<int>(SequencerState::trim))
        throw ModelError("the status register reads sequencer state " + std::to_string(state));
    return static_cast<SequencerState>(state);
}

AcquisitionRow row(LogicLoop& loop, double start, double target, SequencerState state)
{
    AcquisitionRow sample;
    sample.time   = loop.model().time() - start;
    sample.band   = loop.logic().controls().band;
    sample.error  = loop.model().output_frequency() - target;
    sample.vctrl  = loop.model().vctrl();
    sample.state  = state;
    sample.locked = loop.logic().status().locked;
    return sample;
}

}  // namespace

// ------------------------------------------------------------------------------
// Trace
// ------------------------------------------------------------------------------

Acquisition trace_divide_change(const LoopFit& fit, int from, int to, double scale, long tail)
{
    const int from_sel = divide_setting(from);
    const int to_sel   = divide_setting(to);
    if (from_sel < 0 || to_sel < 0 || from == to)
        throw ModelError("a divide change needs two different ratios of 16, 20, 24 and 28");

    Acquisition acquisition;
    acquisition.corner = fit.corner;
    acquisition.from   = from;
    acquisition.to     = to;
    acquisition.scale  = scale;
    acquisition.period = 1.0 / fit.fref;

    // Start-up at N 28, then lock at FROM
    LogicLoop loop(fit, scale);
    loop.logic().reset();
    if (loop.run_until([&] { return loop.settled(); }, startup_limit + change_limit) < 0)
        throw ModelError("the start-up did not end within " +
                         std::to_string(startup_limit + change_limit) + " periods");
    if (loop.logic().controls().div_sel != from_sel) {
        loop.logic().write(registers::divide, from_sel);
        loop.step();
        if (loop.run_until([&] { return loop.logic().status().busy; }, busy_limit) < 0 ||
            loop.run_until([&] { return loop.settled(); }, change_limit) < 0)
            throw ModelError("the search for N " + std::to_string(from) + " did not end");
    }
    if (!loop.logic().status().locked)
        throw ModelError("the loop did not lock at N " + std::to_string(from));

    loop.logic().select(registers::status);
    loop.run_until([] { return false; }, quiet_periods);

    // The write, and every period after it
    const double start  = loop.model().time();
    const double target = to * fit.fref;
    const SequencerState before = read_state(loop.logic());
    loop.logic().write(registers::divide, to_sel);
    acquisition.rows.push_back(row(loop, start, target, before));

    // The status read after a ref edge gives the state of the period before it, so each
    // row takes its state from the next read. The port reads the divide register in the
    // period that takes the write, so the first row keeps the state read before it.
    bool busy = false;
    for (long k = 1; k <= change_limit + tail + 1; ++k) {
        loop.step();
        if (k == 1)
            loop.logic().select(registers::status);
        else
            acquisition.rows.back().state = read_state(loop.logic());

        const long wanted = acquisition.periods < 0 ? change_limit : acquisition.periods + tail;
        if (k > wanted)
            break;
        acquisition.rows.push_back(row(loop, start, target, SequencerState::bias));

        busy = busy || loop.logic().status().busy;
        if (acquisition.periods < 0 && busy && loop.settled()) {
            acquisition.periods = k;
            acquisition.locked  = loop.logic().status().locked;
        }
    }
    return acquisition;
}

void print_acquisition(std::ostream& output, const Acquisition& acquisition,
                       const std::string& source)
{
    const char* outcome = acquisition.periods < 0 ? "timeout"
                          : acquisition.locked    ? "locked"
                                                  : "search_fail";
    output << "# acquisition of N " << acquisition.from << " to " << acquisition.to << " at "
           << acquisition.corner << ", ring scale " << format_figure(acquisition.scale)
           << ", loop model and Verilated logic\n"
           << "# fit = " << source << '\n'
           << "# outcome = " << outcome << '\n';
    if (acquisition.periods >= 0)
        output << "# lock_us = " << format_figure(acquisition.periods * acquisition.period * 1e6)
               << '\n';
    output << "# time_us  band   error_mhz   vctrl_v  state     locked\n";

    char line[96];
    for (const AcquisitionRow& sample : acquisition.rows) {
        std::snprintf(line, sizeof line, "%9.3f  %4d  %10.4f  %8.5f  %-8s  %6d\n",
                      sample.time * 1e6, sample.band, sample.error * 1e-6, sample.vctrl,
                      state_name(sample.state), sample.locked ? 1 : 0);
        output << line;
    }
}

// ------------------------------------------------------------------------------
// Program
// ------------------------------------------------------------------------------

int trace_program(const std::vector<std::string>& arguments, std::ostream& error)
{
    const char* usage =
        "usage: locktime --fit FIT --trace FILE --divide-change FROM TO [--scale S] [--tail PERIODS]\n"
        "Writes the band search and lock of the logic around the model in FIT after one divide\n"
        "change, one row a reference period, with the ring scaled by S (1.0) and TAIL periods\n"
        "(50) after the lock.\n";
    std::string fit_path, trace_path;
    long   from  = 0;
    long   to    = 0;
    long   tail  = 50;
    double scale = 1.0;
    for (std::size_t i = 0; i < arguments.size(); i += 2) {
        const std::string& name = arguments[i];
        bool good = i + 1 < arguments.size();
        if (good && name == "--divide-change") {
            good = i + 2 < arguments.size() && parse_count(arguments[i + 1], from) &&
                   parse_count(arguments[i + 2], to);
            ++i;
        } else if (good && name == "--fit")
            fit_path = arguments[i + 1];
        else if (good && name == "--trace")
            trace_path = arguments[i + 1];
        else if (good && name == "--scale")
            good = parse_number(arguments[i + 1], scale) && scale > 0.0;
        else if (good && name == "--tail")
            good = parse_count(arguments[i + 1], tail) && tail >= 1;
        else
            good = false;
        if (!good) {
            error << usage;
            return 2;
        }
    }
    if (fit_path.empty() || trace_path.empty() || from == 0 || to == 0) {
        error << usage;
        return 2;
    }

    try {
        const LoopFit fit = read_fit_file(fit_path);
        const Acquisition acquisition =
            trace_divide_change(fit, static_cast<int>(from), static_cast<int>(to), scale, tail);
        std::ofstream output(trace_path);
        print_acquisition(output, acquisition, fit_path);
        output.close();
        if (!output)
            throw ModelError(trace_path + ": cannot write");
        if (!acquisition.locked) {
            error << "error: N " << from << " to " << to << " did not lock, trace in "
                  << trace_path << '\n';
            return 1;
        }
        return 0;
    } catch (const std::exception& failure) {
        error << "error: " << failure.what() << '\n';
        return 1;
    }
}

}  // namespace tulip
