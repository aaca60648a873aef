// ------------------------------------------------------------------------------
// programs.cpp  Command-line entry points of the measurement programs
// ------------------------------------------------------------------------------
#include "programs.hpp"

#include "bands.hpp"
#include "measure.hpp"
#include "text.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <utility>

namespace tulip {

namespace {

class UsageError : public MeasureError {
public:
    using MeasureError::MeasureError;
};

using Figures = std::vector<std::pair<std::string, std::string>>;

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------

class Options {
public:
    Options(const std::vector<std::string>& arguments, const std::vector<std::string>& known)
    {
        for (std::size_t i = 0; i < arguments.size(); i += 2) {
            const std::string& name = arguments[i];
            bool listed = false;
            for (const std::string& option : known)
                listed = listed || option == name;
            if (!listed)
                throw UsageError("unknown option '" + name + "'");
            if (i + 1 >= arguments.size())
                throw UsageError("option " + name + " needs a value");
            if (!values_.emplace(name, arguments[i + 1]).second)
                throw UsageError("option " + name + " is given twice");
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("option " + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        double value = 0.0;
        if (!parse_number(text(name), value))
            throw UsageError("option " + name + " needs a number, not '" + text(name) + "'");
        return value;
    }

    double positive(const std::string& name) const
    {
        const double value = number(name);
        if (!(value > 0.0))
            throw UsageError("option " + name + " must be positive");
        return value;
    }

    std::size_t count(const std::string& name) const
    {
        long value = 0;
        if (!parse_count(text(name), value) || value < 1)
            throw UsageError("option " + name + " needs a whole number of 1 or more");
        return static_cast<std::size_t>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

// ------------------------------------------------------------------------------
// Shared steps
// ------------------------------------------------------------------------------

std::vector<double> require_edges(std::vector<double> edges, std::size_t minimum,
                                  const std::string& what)
{
    if (edges.size() < minimum)
        throw MeasureError("too few " + what + " edges in the window (" +
                           std::to_string(edges.size()) + ", need " + std::to_string(minimum) +
                           ")");
    return edges;
}

void print(std::ostream& out, const Figures& figures)
{
    for (const auto& figure : figures)
        out << figure.first << " = " << figure.second << '\n';
}

template <typename Body>
int guarded(const std::string& program, const std::string& usage, std::ostream& err, Body body)
{
    try {
        body();
        return 0;
    } catch (const UsageError& error) {
        err << program << ": " << error.what() << "\nusage: " << usage << '\n';
        return 2;
    } catch (const std::exception& error) {
        err << program << ": " << error.what() << '\n';
        return 1;
    }
}

}  // namespace

// ------------------------------------------------------------------------------
// loopmeas
// ------------------------------------------------------------------------------

int run_loopmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const std::string usage =
        "loopmeas --data FILE --fref HZ --n N --last PERIODS --kv HZ_PER_V --vdd V --vcc V";
    return guarded("loopmeas", usage, err, [&] {
        const Options options(arguments,
                              {"--data", "--fref", "--n", "--last", "--kv", "--vdd", "--vcc"});
        const std::string path = options.text("--data");
        const double nominal_reference = options.positive("--fref");
        const std::size_t ratio = options.count("--n");
        const std::size_t periods = options.count("--last");
        const double gain = options.positive("--kv");
        const double vdd = options.positive("--vdd");
        const double vcc = options.positive("--vcc");

        const Waveform wave = Waveform::read_file(path);
        const std::vector<double>& time = wave.time();
        const std::vector<double>& reference = wave.column("ref");
        const std::vector<double>& feedback = wave.column("fb");
        const std::vector<double>& positive = wave.column("outp");
        const std::vector<double>& negative = wave.column("outn");
        const std::vector<double>& control = wave.column("vctrl");
        const std::vector<double>& vdd_current = wave.column("ivdd");
        const std::vector<double>& vcc_current = wave.column("ivcc");

        // Window of the last reference periods
        const std::vector<double> reference_edges =
            require_edges(crossings(time, reference, 0.5 * vdd, Edge::rising), periods + 1, "ref");
        const Window window = last_periods(reference_edges, periods);
        const double reference_hz = static_cast<double>(periods) / (window.stop - window.start);
        if (std::fabs(reference_hz / nominal_reference - 1.0) > 0.01)
            throw MeasureError("ref runs at " + format_figure(reference_hz) + " Hz, not near " +
                               format_figure(nominal_reference) + " Hz");

        // Lock error
        const std::vector<double> feedback_edges = require_edges(
            edges_in(crossings(time, feedback, 0.5 * vdd, Edge::rising), window), 2, "fb");
        const double lock_error = lock_error_ppm(mean_frequency(feedback_edges), reference_hz);

        // Output time interval error
        const std::vector<double> output_edges = require_edges(
            edges_in(crossings(time, difference(positive, negative), 0.0, Edge::rising), window),
            2, "outp-outn");
        const double ideal_period = 1.0 / (static_cast<double>(ratio) * reference_hz);
        const double tie = peak_to_peak(time_interval_error(output_edges, ideal_period));

        // Control ripple and spur
        const double ripple = fourier_amplitude(time, control, reference_hz, window.start, periods);
        const double spur = spur_dbc(gain, ripple, reference_hz);

        // Swing and power
        const double swing = single_ended_swing(time, positive, negative, window);
        const double power =
            supply_power(time, {{vdd, vdd_current}, {vcc, vcc_current}}, window);

        print(out, {{"lock_error_ppm", format_figure(lock_error)},
                    {"tie_pp_ps", format_figure(tie * 1e12)},
                    {"ripple_mv", format_figure(ripple * 1e3)},
                    {"spur_dbc", format_figure(spur)},
                    {"swing_mv", format_figure(swing * 1e3)},
                    {"power_mw", format_figure(power * 1e3)},
                    {"fb_periods", std::to_string(feedback_edges.size() - 1)}});
    });
}

// ------------------------------------------------------------------------------
// freqmeas
// ------------------------------------------------------------------------------

int run_freqmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const std::string usage = "freqmeas --data FILE --col1 A [--col2 B] [--from SECONDS]";
    return guarded("freqmeas", usage, err, [&] {
        const Options options(arguments, {"--data", "--col1", "--col2", "--from"});
        const std::string path = options.text("--data");
        const std::string first = options.text("--col1");

        const Waveform wave = Waveform::read_file(path);
        const std::vector<double>& time = wave.time();
        const std::vector<double>& a = wave.column(first);
        const std::vector<double>* b = options.has("--col2") ? &wave.column(options.text("--col2"))
                                                             : nullptr;
        double from = time.front();
        if (options.has("--from"))
            from = std::max(from, options.number("--from"));
        if (!(from < time.back()))
            throw MeasureError("--from lies at or after the end of the data");
        const Window window{from, time.back()};

        // A pair crosses zero, a single column its midpoint after --from
        std::vector<double> edges;
        if (b)
            edges = crossings(time, difference(a, *b), 0.0, Edge::rising);
        else
            edges = crossings(time, a, midpoint(time, a, window), Edge::rising);
        edges = require_edges(edges_in(edges, window), 2, "rising");

        print(out, {{"freq_hz", format_figure(mean_frequency(edges), 10)},
                    {"periods", std::to_string(edges.size() - 1)},
                    {"first_edge_s", format_figure(edges.front(), 10)}});
    });
}

// ------------------------------------------------------------------------------
// bandsum
// ------------------------------------------------------------------------------

int run_bandsum(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    return guarded("bandsum", "bandsum FILE", err, [&] {
        if (arguments.size() != 1)
            throw UsageError("expected one band table file");
        const BandSummary summary =
            summarize_bands(read_bands_file(arguments.front()), output_settings());

        print(out, {{"setting_margin_pct", format_figure(summary.setting_margin_pct)},
                    {"overlap_pct", format_figure(summary.overlap_pct)},
                    {"worst_pair", std::to_string(summary.worst_pair)},
                    {"worst_setting_ghz", format_figure(summary.worst_setting_hz * 1e-9)}});
    });
}

}  // namespace tulip
