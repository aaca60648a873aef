// ------------------------------------------------------------------------------
// programs.cpp  Command-line entry points of the measurement programs
// ------------------------------------------------------------------------------
#include "programs.hpp"

#include "bands.hpp"
#include "measure.hpp"
#include "monitor.hpp"
#include "text.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <numeric>
#include <sstream>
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

namespace {

const char* const loopmeas_usage =
    "loopmeas locked --data FILE --fref HZ --n N --last PERIODS --kv HZ_PER_V --vdd V --vcc V\n"
    "                [--preset V]\n"
    "       loopmeas settle --data FILE --fref HZ --vdd V --band-ps PS --span PERIODS\n"
    "                --before-ref S\n"
    "       loopmeas step --data FILE [--mirror FILE] --fref HZ --n N --vdd V --lock-ps PS\n"
    "                --periods M [--model FILE] [--step-ui X] [--update A\n"
    "                [--model-k K --model-latency L]]\n"
    "       loopmeas warmup --data FILE --vdd V --from S [--to S] [--gain PER_V]";

// Reference edges at mid-supply, and their rate checked against the nominal one
std::vector<double> reference_edges(const Waveform& wave, double vdd, double nominal,
                                    std::size_t minimum)
{
    const std::vector<double> edges = require_edges(
        crossings(wave.time(), wave.column("ref"), 0.5 * vdd, Edge::rising), minimum, "ref");
    const double rate = mean_frequency(edges);
    if (std::fabs(rate / nominal - 1.0) > 0.01)
        throw MeasureError("ref runs at " + format_figure(rate) + " Hz, not near " +
                           format_figure(nominal) + " Hz");
    return edges;
}

void locked(const Options& options, std::ostream& out)
{
    const std::string path = options.text("--data");
    const double nominal_reference = options.positive("--fref");
    const std::size_t ratio = options.count("--n");
    const std::size_t periods = options.count("--last");
    const double gain = options.positive("--kv");
    const double vdd = options.positive("--vdd");
    const double vcc = options.positive("--vcc");

    const Waveform wave = Waveform::read_file(path);
    const std::vector<double>& time = wave.time();
    const std::vector<double>& feedback = wave.column("fb");
    const std::vector<double>& positive = wave.column("outp");
    const std::vector<double>& negative = wave.column("outn");
    const std::vector<double>& control = wave.column("vctrl");
    const std::vector<double>& vdd_current = wave.column("ivdd");
    const std::vector<double>& vcc_current = wave.column("ivcc");

    // Window of the last reference periods
    const Window window =
        last_periods(reference_edges(wave, vdd, nominal_reference, periods + 1), periods);
    const double reference_hz = static_cast<double>(periods) / (window.stop - window.start);

    // Lock error
    const std::vector<double> feedback_edges = require_edges(
        edges_in(crossings(time, feedback, 0.5 * vdd, Edge::rising), window), 2, "fb");
    const double lock_error = lock_error_ppm(mean_frequency(feedback_edges), reference_hz);

    // Output time interval error
    const std::vector<double> output_edges = require_edges(
        edges_in(crossings(time, difference(positive, negative), 0.0, Edge::rising), window), 2,
        "outp-outn");
    const double ideal_period = 1.0 / (static_cast<double>(ratio) * reference_hz);
    const double tie = peak_to_peak(time_interval_error(output_edges, ideal_period));

    // Control ripple and spur
    const double ripple = fourier_amplitude(time, control, reference_hz, window.start, periods);
    const double spur = spur_dbc(gain, ripple, reference_hz);

    // Swing and power
    const double swing = single_ended_swing(time, positive, negative, window);
    const double power = supply_power(time, {{vdd, vdd_current}, {vcc, vcc_current}}, window);

    Figures figures = {{"lock_error_ppm", format_figure(lock_error)},
                       {"tie_pp_ps", format_figure(tie * 1e12)},
                       {"ripple_mv", format_figure(ripple * 1e3)},
                       {"spur_dbc", format_figure(spur)},
                       {"swing_mv", format_figure(swing * 1e3)},
                       {"power_mw", format_figure(power * 1e3)},
                       {"fb_periods", std::to_string(feedback_edges.size() - 1)}};

    // How far the loop moved vctrl from its preset
    if (options.has("--preset")) {
        const double moved = time_average(time, control, window) - options.number("--preset");
        figures.push_back({"preset_error_mv", format_figure(moved * 1e3)});
        figures.push_back({"preset_error_ppm", format_figure(moved * gain /
                                                             (static_cast<double>(ratio) *
                                                              reference_hz) * 1e6)});
    }
    print(out, figures);
}

void settle(const Options& options, std::ostream& out)
{
    const Waveform wave = Waveform::read_file(options.text("--data"));
    const double vdd = options.positive("--vdd");
    const double band = options.positive("--band-ps") * 1e-12;
    const std::size_t span = options.count("--span");
    const double before = options.positive("--before-ref");
    const std::vector<double>& time = wave.time();

    const std::vector<double> references =
        reference_edges(wave, vdd, options.positive("--fref"), span + 2);
    const double period = 1.0 / mean_frequency(references);
    if (!(before < period))
        throw MeasureError("--before-ref must lie inside one reference period");
    const std::vector<double> offsets = feedback_offsets(
        references, crossings(time, wave.column("fb"), 0.5 * vdd, Edge::rising));

    // The state is read in the last whole period, which the settling test must cover.
    const std::size_t settled = settled_from(offsets, band, span);
    const std::vector<double> last(offsets.end() - static_cast<std::ptrdiff_t>(span),
                                   offsets.end());
    const double lock = std::accumulate(last.begin(), last.end(), 0.0) / last.size();
    const Window window{references[references.size() - 1 - span], references.back()};
    const double at = references.back() - before;

    Figures figures = {
        {"start_error_ui", format_figure((offsets.front() - lock) / period)},
        {"settled_ns", format_figure(references[settled] * 1e9)},
        {"lock_offset_ps", format_figure(lock * 1e12)},
        {"lock_spread_ps", format_figure(peak_to_peak(last) * 1e12)},
        {"vctrl_lock_v", format_figure(time_average(time, wave.column("vctrl"), window))},
        {"vctrl_at_v", format_figure(value_at(time, wave.column("vctrl"), at))},
        {"vmaster_at_v", format_figure(value_at(time, wave.column("vmaster"), at))}};

    // The reset level, where the run keeps it
    if (wave.has("vmid")) {
        figures.push_back({"vmid_lock_v", format_figure(time_average(time, wave.column("vmid"), window))});
        figures.push_back({"vmid_at_v", format_figure(value_at(time, wave.column("vmid"), at))});
    }
    figures.push_back({"periods", std::to_string(offsets.size())});
    print(out, figures);
}

// err_<k>_ps lines of the loop model's step response
std::vector<double> model_errors(const std::string& path, std::size_t periods)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError("cannot open " + path);
    std::map<std::string, double> values;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields[0].rfind("err_", 0) != 0)
            continue;
        double value = 0.0;
        if (fields.size() != 3 || fields[1] != "=" || !parse_number(fields[2], value))
            throw MeasureError(path + " line " + std::to_string(number) + ": cannot read '" +
                               line + "'");
        values[fields[0]] = value;
    }
    std::vector<double> errors;
    for (std::size_t k = 0; k < periods; ++k) {
        const std::string key = "err_" + std::to_string(k) + "_ps";
        const auto found = values.find(key);
        if (found == values.end())
            throw MeasureError(path + " has no " + key);
        errors.push_back(found->second * 1e-12);
    }
    return errors;
}

struct StepRun {
    std::vector<double> errors;        // fb against each ref edge, less the lock offset
    std::vector<long>   cycles;        // output cycles between ref edges
    double              period;
};

StepRun step_run(const std::string& path, const Options& options, std::size_t periods)
{
    const Waveform wave = Waveform::read_file(path);
    const double vdd = options.positive("--vdd");
    const std::vector<double>& time = wave.time();

    const std::vector<double> references =
        reference_edges(wave, vdd, options.positive("--fref"), periods + 1);
    const std::vector<double> offsets = feedback_offsets(
        references, crossings(time, wave.column("fb"), 0.5 * vdd, Edge::rising));
    const std::vector<long> cycles = cycles_between(
        references, crossings(time, difference(wave.column("outp"), wave.column("outn")), 0.0,
                              Edge::rising));
    if (offsets.size() < periods)
        throw MeasureError(path + " holds " + std::to_string(offsets.size()) +
                           " whole reference periods, need " + std::to_string(periods));

    StepRun run{{}, std::vector<long>(cycles.begin(), cycles.begin() + static_cast<long>(periods)),
                1.0 / mean_frequency(references)};
    const double lock = options.number("--lock-ps") * 1e-12;
    for (std::size_t k = 0; k < periods; ++k)
        run.errors.push_back(offsets[k] - lock);
    return run;
}

void step(const Options& options, std::ostream& out)
{
    const long ratio = static_cast<long>(options.count("--n"));
    const std::size_t periods = options.count("--periods");
    const StepRun forward = step_run(options.text("--data"), options, periods);

    // A mirror run steps the other way from the same state. Half the difference is the
    // step response, and what both runs share (a preset error, a drift) drops out.
    std::vector<double> errors = forward.errors;
    std::vector<double> common(periods, 0.0);
    std::vector<long> cycles = forward.cycles;
    if (options.has("--mirror")) {
        const StepRun mirror = step_run(options.text("--mirror"), options, periods);
        for (std::size_t k = 0; k < periods; ++k) {
            errors[k] = 0.5 * (forward.errors[k] - mirror.errors[k]);
            common[k] = 0.5 * (forward.errors[k] + mirror.errors[k]);
        }
        cycles.insert(cycles.end(), mirror.cycles.begin(), mirror.cycles.end());
    }

    Figures figures;
    long total = 0;
    bool counts_in_range = true;
    for (std::size_t k = 0; k < periods; ++k) {
        total += forward.cycles[k];
        figures.push_back({"err_" + std::to_string(k) + "_ps", format_figure(errors[k] * 1e12)});
        if (options.has("--mirror"))
            figures.push_back({"common_" + std::to_string(k) + "_ps",
                               format_figure(common[k] * 1e12)});
        figures.push_back({"cycles_" + std::to_string(k), std::to_string(forward.cycles[k])});
    }
    for (long count : cycles)
        counts_in_range = counts_in_range && std::labs(count - ratio) <= 1;

    // The first period whose error has moved by a tenth of the first error decides the
    // sign: towards zero is right. A ringing loop may overshoot later on.
    const double first = errors.front();
    std::string sign = "0";
    for (double error : errors)
        if (std::fabs(error - first) >= 0.1 * std::fabs(first)) {
            sign = first * (first - error) > 0.0 ? "1" : "-1";
            break;
        }
    const long expected = ratio * static_cast<long>(periods);
    figures.push_back({"cycles_total", std::to_string(total)});
    figures.push_back({"count_ok", counts_in_range && std::labs(total - expected) <= 1 ? "1" : "0"});
    figures.push_back({"correction_sign", sign});

    // Largest difference from the model over the periods, as a share of the step
    if (options.has("--model")) {
        const double step_size = std::fabs(options.number("--step-ui")) * forward.period;
        if (!(step_size > 0.0))
            throw UsageError("option --step-ui must not be zero");
        const std::vector<double> model = model_errors(options.text("--model"), periods);
        double largest = 0.0;
        for (std::size_t k = 0; k < periods; ++k)
            largest = std::max(largest, std::fabs(errors[k] - model[k]));
        figures.push_back({"model_error_pct", format_figure(100.0 * largest / step_size)});
    }

    // K and latency of the sampled loop that answers the step alike
    if (options.has("--update")) {
        const double step_size = options.number("--step-ui") * forward.period;
        const LoopStepFit fit = fit_loop_step(errors, step_size, options.positive("--update"));
        figures.push_back({"k", format_figure(fit.gain)});
        figures.push_back({"latency", format_figure(fit.latency)});
        figures.push_back({"fit_rms_pct", format_figure(100.0 * fit.rms)});
        if (options.has("--model-k") || options.has("--model-latency")) {
            const double model_gain = options.positive("--model-k");
            figures.push_back({"k_error_pct", format_figure(100.0 * (fit.gain / model_gain - 1.0))});
            figures.push_back({"latency_error_periods",
                               format_figure(fit.latency - options.number("--model-latency"))});
        }
    }
    print(out, figures);
}

void warmup(const Options& options, std::ostream& out)
{
    const Waveform wave = Waveform::read_file(options.text("--data"));
    const double vdd = options.positive("--vdd");
    const std::vector<double>& time = wave.time();
    const double from = options.number("--from");
    const double to = options.has("--to") ? options.number("--to") : time.back();
    if (!(from >= time.front() && from < to && to <= time.back()))
        throw MeasureError("window " + format_figure(from) + " to " + format_figure(to) +
                           " s lies outside the data");
    const Window window{from, to};
    const Window first_half{from, 0.5 * (from + to)};
    const Window second_half{0.5 * (from + to), to};

    const std::vector<double> output =
        crossings(time, difference(wave.column("outp"), wave.column("outn")), 0.0, Edge::rising);
    const std::vector<double> feedback = require_edges(
        edges_in(crossings(time, wave.column("fb"), 0.5 * vdd, Edge::rising), window), 2, "fb");
    const double frequency = mean_frequency(require_edges(edges_in(output, window), 3, "output"));
    const double early = mean_frequency(require_edges(edges_in(output, first_half), 2, "output"));
    const double late = mean_frequency(require_edges(edges_in(output, second_half), 2, "output"));

    Figures figures = {
        {"freq_hz", format_figure(frequency, 10)},
        {"drift_ppm", format_figure((late / early - 1.0) * 1e6)},
        {"vctrl_v", format_figure(time_average(time, wave.column("vctrl"), window), 8)},
        {"fb_last_s", format_figure(feedback.back(), 12)},
        {"fb_period_s", format_figure((feedback.back() - feedback.front()) /
                                          static_cast<double>(feedback.size() - 1),
                                      10)}};
    if (wave.has("vmid"))
        figures.push_back({"vmid_v", format_figure(time_average(time, wave.column("vmid"), window), 8)});

    // The same drift at the first half's vctrl, which leaves the ring's own slow nodes
    if (options.has("--gain")) {
        const double gain = options.positive("--gain");
        const double moved = time_average(time, wave.column("vctrl"), second_half) -
                             time_average(time, wave.column("vctrl"), first_half);
        figures.push_back({"ring_drift_ppm",
                           format_figure((late / early * std::exp(-gain * moved) - 1.0) * 1e6)});
    }
    print(out, figures);
}

}  // namespace

int run_loopmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    return guarded("loopmeas", loopmeas_usage, err, [&] {
        if (arguments.empty())
            throw UsageError("name a measurement: locked, settle, step or warmup");
        const std::string command = arguments.front();
        const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());

        // Figures are gathered before any is printed, so a failed run prints none.
        std::ostringstream figures;
        if (command == "locked")
            locked(Options(rest, {"--data", "--fref", "--n", "--last", "--kv", "--vdd", "--vcc",
                                  "--preset"}),
                   figures);
        else if (command == "settle")
            settle(Options(rest, {"--data", "--fref", "--vdd", "--band-ps", "--span",
                                  "--before-ref"}),
                   figures);
        else if (command == "step")
            step(Options(rest, {"--data", "--mirror", "--fref", "--n", "--vdd", "--lock-ps",
                                "--periods", "--model", "--step-ui", "--update", "--model-k",
                                "--model-latency"}),
                 figures);
        else if (command == "warmup")
            warmup(Options(rest, {"--data", "--vdd", "--from", "--to", "--gain"}), figures);
        else
            throw UsageError("unknown measurement '" + command + "'");
        out << figures.str();
    });
}

// ------------------------------------------------------------------------------
// freqmeas
// ------------------------------------------------------------------------------

int run_freqmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const std::string usage =
        "freqmeas --data FILE --col1 A [--col2 B] [--from SECONDS] [--to SECONDS]\n"
        "         [--cap SECONDS]";
    return guarded("freqmeas", usage, err, [&] {
        const Options options(arguments, {"--data", "--col1", "--col2", "--from", "--to", "--cap"});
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
        double to = time.back();
        if (options.has("--to"))
            to = std::min(to, options.number("--to"));
        if (!(from < to))
            throw MeasureError("--from lies at or after the end of the window");
        const Window window{from, to};

        // A pair crosses zero, a single column its midpoint after --from
        std::vector<double> edges;
        if (b)
            edges = crossings(time, difference(a, *b), 0.0, Edge::rising);
        else
            edges = crossings(time, a, midpoint(time, a, window), Edge::rising);
        edges = require_edges(edges_in(edges, window), 2, "rising");

        Figures figures{{"freq_hz", format_figure(mean_frequency(edges), 10)},
                        {"periods", std::to_string(edges.size() - 1)},
                        {"first_edge_s", format_figure(edges.front(), 10)}};

        // Steps kept in the shortest cycle, where every step is the cap or less
        if (options.has("--cap")) {
            const double cap = options.positive("--cap");
            double shortest = edges[1] - edges[0];
            for (std::size_t i = 2; i < edges.size(); ++i)
                shortest = std::min(shortest, edges[i] - edges[i - 1]);
            figures.push_back({"steps_min", format_figure(shortest / cap, 6)});
        }
        print(out, figures);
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
                    {"worst_setting_ghz", format_figure(summary.worst_setting_hz * 1e-9)},
                    {"guard_excess_pct", format_figure(summary.guard_excess_pct)},
                    {"guard_worst_band", std::to_string(summary.guard_worst_band)}});
    });
}

// ------------------------------------------------------------------------------
// monmeas
// ------------------------------------------------------------------------------

namespace {

const char* const monmeas_usage =
    "monmeas band --data FILE --band B --vdd V --fref HZ --cycles N [--cap SECONDS]\n"
    "       monmeas worst --bands B,B,... FILE...";

// The logic's count register
constexpr std::size_t count_bits = 12;

void monitor_band(const Options& options, std::ostream& out)
{
    long band = 0;
    if (!parse_count(options.text("--band"), band) || band < 0 || band > 15)
        throw UsageError("option --band needs a band code from 0 to 15");
    const MonitorRun run = read_monitor(Waveform::read_file(options.text("--data")),
                                        options.positive("--vdd"), options.positive("--fref"),
                                        options.count("--cycles"), count_bits);

    Figures figures = {{"band", std::to_string(band)},
                       {"count", std::to_string(run.count)},
                       {"expected", format_figure(run.expected, 8)},
                       {"error", format_figure(static_cast<double>(run.count) - run.expected)},
                       {"freq_div2_hz", format_figure(run.divided_hz, 10)},
                       {"ref_hz", format_figure(run.reference_hz, 10)},
                       {"window_ns", format_figure((run.close - run.open) * 1e9, 8)},
                       {"done_ns", format_figure(run.done_at * 1e9, 8)}};

    // Steps in the shortest ring cycle, half a clk2 period
    if (options.has("--cap"))
        figures.push_back({"ring_steps_min",
                           format_figure(0.5 * run.shortest_period / options.positive("--cap"), 6)});
    print(out, figures);
}

void monitor_worst(const std::vector<std::string>& arguments, std::ostream& out)
{
    if (arguments.size() < 3 || arguments[0] != "--bands")
        throw UsageError("expected --bands and one file for each band");
    std::vector<long> bands;
    std::istringstream list(arguments[1]);
    std::string item;
    while (std::getline(list, item, ',')) {
        long band = 0;
        if (!parse_count(item, band) || band < 0 || band > 15)
            throw UsageError("band '" + item + "' is not a code from 0 to 15");
        bands.push_back(band);
    }

    std::vector<BandCount> counts;
    for (std::size_t i = 2; i < arguments.size(); ++i) {
        std::ifstream input(arguments[i]);
        if (!input)
            throw MeasureError("cannot open " + arguments[i]);
        counts.push_back(read_band_count(input, arguments[i]));
    }
    const WorstCount worst = worst_count(counts, bands);
    print(out, {{"count_error", format_figure(std::fabs(worst.error))},
                {"worst_band", std::to_string(worst.band)},
                {"worst_signed_error", format_figure(worst.error)}});
}

}  // namespace

int run_monmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    return guarded("monmeas", monmeas_usage, err, [&] {
        if (arguments.empty())
            throw UsageError("name a measurement: band or worst");
        const std::string command = arguments.front();
        const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());

        std::ostringstream figures;
        if (command == "band")
            monitor_band(Options(rest, {"--data", "--band", "--vdd", "--fref", "--cycles", "--cap"}),
                         figures);
        else if (command == "worst")
            monitor_worst(rest, figures);
        else
            throw UsageError("unknown measurement '" + command + "'");
        out << figures.str();
    });
}

}  // namespace tulip
