// ------------------------------------------------------------------------------
// bands.cpp  Band table coverage and overlap summary
// ------------------------------------------------------------------------------
#include "bands.hpp"

#include "measure.hpp"
#include "text.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

namespace tulip {

const std::vector<double>& output_settings()
{
    static const std::vector<double> settings = {1.6e9, 2.0e9, 2.4e9, 2.8e9};
    return settings;
}

// ------------------------------------------------------------------------------
// Band table
// ------------------------------------------------------------------------------

std::vector<Band> read_bands(std::istream& input, const std::string& source)
{
    std::vector<Band> bands;
    std::vector<bool> seen(band_count, false);
    std::string line;
    std::size_t number = 0;

    while (std::getline(input, line)) {
        ++number;
        const std::string where = source + " line " + std::to_string(number);
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        if (fields.size() != 3)
            throw MeasureError(where + ": expected 'code f_at_vlo f_at_vhi'");

        long code = 0;
        Band band{};
        if (!parse_count(fields[0], code) || !parse_number(fields[1], band.low) ||
            !parse_number(fields[2], band.high))
            throw MeasureError(where + ": garbled band line");
        if (code < 0 || code >= band_count)
            throw MeasureError(where + ": band code " + fields[0] + " is out of range");
        if (seen[static_cast<std::size_t>(code)])
            throw MeasureError(where + ": band code " + fields[0] + " appears twice");
        seen[static_cast<std::size_t>(code)] = true;

        // The frequency must rise from Vlo to Vhi, or the tuning sign is wrong.
        if (!(band.high > band.low))
            throw MeasureError(where + ": band " + fields[0] +
                               " does not rise from Vlo to Vhi (wrong tuning sign)");
        band.code = static_cast<int>(code);
        bands.push_back(band);
    }
    if (input.bad())
        throw MeasureError("read error in " + source);

    for (int code = 0; code < band_count; ++code)
        if (!seen[static_cast<std::size_t>(code)])
            throw MeasureError(source + ": band code " + std::to_string(code) + " is missing");

    std::sort(bands.begin(), bands.end(),
              [](const Band& a, const Band& b) { return a.code < b.code; });
    return bands;
}

std::vector<Band> read_bands_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError("cannot open " + path);
    return read_bands(input, path);
}

// ------------------------------------------------------------------------------
// Overlap and setting margin
// ------------------------------------------------------------------------------

double pair_overlap_pct(const Band& lower, const Band& upper)
{
    const double overlap = std::min(lower.high, upper.high) - std::max(lower.low, upper.low);
    const double narrower = std::min(lower.high - lower.low, upper.high - upper.low);
    return 100.0 * overlap / narrower;
}

double setting_margin_pct(const Band& band, double frequency)
{
    return 100.0 * std::min(frequency - band.low, band.high - frequency) / (band.high - band.low);
}

double search_guard_pct(double frequency)
{
    constexpr double reference_hz = 100e6;
    constexpr double window_counts = 16.0;
    constexpr double guard_counts = 2.0;
    constexpr double guard_extra_pct = 2.0;
    if (!(frequency > 0))
        throw MeasureError("search guard needs a positive setting");
    const double counts = window_counts * frequency / reference_hz;
    return 100.0 * guard_counts / counts + guard_extra_pct;
}

BandSummary summarize_bands(const std::vector<Band>& bands, const std::vector<double>& settings)
{
    if (bands.size() != static_cast<std::size_t>(band_count))
        throw MeasureError("band table needs " + std::to_string(band_count) + " bands");
    if (settings.empty())
        throw MeasureError("no output settings");
    for (std::size_t k = 0; k < bands.size(); ++k) {
        if (bands[k].code != static_cast<int>(k))
            throw MeasureError("band table is not in code order");
        if (!(bands[k].high > bands[k].low))
            throw MeasureError("band " + std::to_string(k) + " does not rise from Vlo to Vhi");
    }

    BandSummary summary{};
    summary.overlap_pct = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k + 1 < bands.size(); ++k) {
        const double overlap = pair_overlap_pct(bands[k], bands[k + 1]);
        if (overlap < summary.overlap_pct) {
            summary.overlap_pct = overlap;
            summary.worst_pair = bands[k].code;
        }
    }

    summary.setting_margin_pct = std::numeric_limits<double>::infinity();
    for (double setting : settings) {
        double best = -std::numeric_limits<double>::infinity();
        for (const Band& band : bands)
            best = std::max(best, setting_margin_pct(band, setting));
        if (best < summary.setting_margin_pct) {
            summary.setting_margin_pct = best;
            summary.worst_setting_hz = setting;
        }
    }

    // Comb ends beyond the lowest and highest settings by more than the search's guard
    const auto [lowest, highest] = std::minmax_element(settings.begin(), settings.end());
    const double below = 100.0 * (*lowest - bands.front().low) / *lowest - search_guard_pct(*lowest);
    const double above = 100.0 * (bands.back().high - *highest) / *highest - search_guard_pct(*highest);
    summary.guard_excess_pct = std::min(below, above);
    summary.guard_worst_band = below <= above ? bands.front().code : bands.back().code;
    return summary;
}

// ------------------------------------------------------------------------------
// Ring frequency and its settling check
// ------------------------------------------------------------------------------

RingFrequency ring_frequency(const std::vector<double>& time, const std::vector<double>& positive,
                             const std::vector<double>& negative, double from,
                             std::size_t minimum_periods)
{
    if (minimum_periods < 2)
        throw MeasureError("need at least two periods to split the window");
    if (time.empty() || !(from < time.back()))
        throw MeasureError("the window start lies at or after the end of the data");

    const std::vector<double> edges =
        edges_in(crossings(time, difference(positive, negative), 0.0, Edge::rising),
                 Window{from, time.back()});
    if (edges.size() < minimum_periods + 1)
        throw MeasureError("only " + std::to_string(edges.empty() ? 0 : edges.size() - 1) +
                           " periods after " + format_figure(from) + " s, need " +
                           std::to_string(minimum_periods));

    const std::size_t periods = edges.size() - 1;
    const std::size_t middle = periods / 2;
    RingFrequency frequency{};
    frequency.periods = periods;
    frequency.whole = static_cast<double>(periods) / (edges.back() - edges.front());
    frequency.first_half = static_cast<double>(middle) / (edges[middle] - edges.front());
    frequency.second_half = static_cast<double>(periods - middle) / (edges.back() - edges[middle]);
    return frequency;
}

double halves_mismatch_pct(const RingFrequency& frequency)
{
    return 100.0 * std::fabs(frequency.second_half - frequency.first_half) / frequency.whole;
}

// ------------------------------------------------------------------------------
// Step caps
// ------------------------------------------------------------------------------

std::vector<double> read_step_caps(std::istream& input, const std::string& source)
{
    std::vector<double> caps(2 * band_count, 0.0);
    std::string line;
    std::size_t number = 0;

    while (std::getline(input, line)) {
        ++number;
        const std::string where = source + " line " + std::to_string(number);
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        if (fields.size() != 3)
            throw MeasureError(where + ": expected 'code limit cap'");

        long code = 0;
        long limit = 0;
        double cap = 0.0;
        if (!parse_count(fields[0], code) || !parse_count(fields[1], limit) ||
            !parse_number(fields[2], cap))
            throw MeasureError(where + ": garbled step cap line");
        if (code < 0 || code >= band_count || limit < 0 || limit > 1)
            throw MeasureError(where + ": run " + fields[0] + "-" + fields[1] + " is out of range");
        if (!(cap > 0.0))
            throw MeasureError(where + ": step cap " + fields[2] + " is not positive");
        double& slot = caps[static_cast<std::size_t>(2 * code + limit)];
        if (slot > 0.0)
            throw MeasureError(where + ": run " + fields[0] + "-" + fields[1] + " appears twice");
        slot = cap;
    }
    if (input.bad())
        throw MeasureError("read error in " + source);

    for (std::size_t run = 0; run < caps.size(); ++run)
        if (!(caps[run] > 0.0))
            throw MeasureError(source + ": no step cap for run " + std::to_string(run / 2) + "-" +
                               std::to_string(run % 2));
    return caps;
}

std::vector<double> read_step_caps_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError("cannot open " + path);
    return read_step_caps(input, path);
}

// ------------------------------------------------------------------------------
// bandsum --data
// ------------------------------------------------------------------------------

namespace {

std::map<std::string, std::string> wave_options(const std::vector<std::string>& arguments)
{
    const std::vector<std::string> known = {"--data",  "--from",      "--periods", "--agree-pct",
                                            "--table", "--step-caps", "--min-steps"};
    std::map<std::string, std::string> values;
    for (std::size_t i = 0; i < arguments.size(); i += 2) {
        if (std::find(known.begin(), known.end(), arguments[i]) == known.end())
            throw MeasureError("unknown option '" + arguments[i] + "'");
        if (i + 1 >= arguments.size())
            throw MeasureError("option " + arguments[i] + " needs a value");
        if (!values.emplace(arguments[i], arguments[i + 1]).second)
            throw MeasureError("option " + arguments[i] + " is given twice");
    }
    for (const std::string& name : known)
        if (values.count(name) == 0)
            throw MeasureError("option " + name + " is required");
    return values;
}

double positive_number(const std::map<std::string, std::string>& values, const std::string& name)
{
    double number = 0.0;
    if (!parse_number(values.at(name), number) || !(number > 0.0))
        throw MeasureError("option " + name + " needs a positive number, not '" +
                           values.at(name) + "'");
    return number;
}

}  // namespace

int run_band_waves(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    try {
        const std::map<std::string, std::string> values = wave_options(arguments);
        const std::string folder = values.at("--data");
        const double from = positive_number(values, "--from");
        const double agree = positive_number(values, "--agree-pct");
        const double steps_needed = positive_number(values, "--min-steps");
        const std::vector<double> caps = read_step_caps_file(values.at("--step-caps"));
        long periods = 0;
        if (!parse_count(values.at("--periods"), periods) || periods < 2)
            throw MeasureError("option --periods needs a whole number of 2 or more");

        // One file a band and limit: bandK-0.dat at Vlo, bandK-1.dat at Vhi
        std::vector<Band> bands;
        double worst_halves = 0.0;
        std::size_t fewest = std::numeric_limits<std::size_t>::max();
        double fewest_steps = std::numeric_limits<double>::infinity();
        int fewest_steps_code = 0;
        int fewest_steps_limit = 0;
        std::ofstream table(values.at("--table"));
        if (!table)
            throw MeasureError("cannot write " + values.at("--table"));
        for (int code = 0; code < band_count; ++code) {
            double limits[2] = {0.0, 0.0};
            for (int limit = 0; limit < 2; ++limit) {
                const std::string path =
                    folder + "/band" + std::to_string(code) + "-" + std::to_string(limit) + ".dat";
                const Waveform wave = Waveform::read_file(path);
                RingFrequency frequency{};
                try {
                    frequency = ring_frequency(wave.time(), wave.column("bufp"),
                                               wave.column("bufn"), from,
                                               static_cast<std::size_t>(periods));
                } catch (const MeasureError& error) {
                    throw MeasureError(path + ": " + error.what());
                }
                const double halves = halves_mismatch_pct(frequency);
                if (halves > agree)
                    throw MeasureError(path + ": the halves of the window differ by " +
                                       format_figure(halves) + " %, more than " +
                                       format_figure(agree) + " %, so the ring has not settled");
                worst_halves = std::max(worst_halves, halves);

                const double steps =
                    1.0 / (frequency.whole * caps[static_cast<std::size_t>(2 * code + limit)]);
                if (steps < fewest_steps) {
                    fewest_steps = steps;
                    fewest_steps_code = code;
                    fewest_steps_limit = limit;
                }
                fewest = std::min(fewest, frequency.periods);
                limits[limit] = frequency.whole;
            }
            table << code << ' ' << format_figure(limits[0], 10) << ' '
                  << format_figure(limits[1], 10) << '\n';
            bands.push_back({code, limits[0], limits[1]});
        }
        if (!table)
            throw MeasureError("write error on " + values.at("--table"));

        // A cap from an estimate below the ring's frequency leaves too few steps a cycle.
        if (fewest_steps < steps_needed)
            throw MeasureError("run " + std::to_string(fewest_steps_code) + "-" +
                               std::to_string(fewest_steps_limit) + " kept " +
                               format_figure(fewest_steps) +
                               " steps a cycle, fewer than " +
                               format_figure(steps_needed));

        // Same checks as a table read from a file, the tuning sign among them
        std::ostringstream text;
        for (const Band& band : bands)
            text << band.code << ' ' << format_figure(band.low, 10) << ' '
                 << format_figure(band.high, 10) << '\n';
        std::istringstream input(text.str());
        const BandSummary summary =
            summarize_bands(read_bands(input, folder), output_settings());

        out << "setting_margin_pct = " << format_figure(summary.setting_margin_pct) << '\n'
            << "overlap_pct = " << format_figure(summary.overlap_pct) << '\n'
            << "guard_excess_pct = " << format_figure(summary.guard_excess_pct) << '\n'
            << "guard_worst_band = " << summary.guard_worst_band << '\n'
            << "worst_pair = " << summary.worst_pair << '\n'
            << "worst_setting_ghz = " << format_figure(summary.worst_setting_hz * 1e-9) << '\n'
            << "lowest_ghz = " << format_figure(bands.front().low * 1e-9) << '\n'
            << "highest_ghz = " << format_figure(bands.back().high * 1e-9) << '\n'
            << "fewest_periods = " << fewest << '\n'
            << "halves_pct = " << format_figure(worst_halves) << '\n'
            << "steps_per_cycle_min = " << format_figure(fewest_steps) << '\n'
            << "steps_worst_band = " << fewest_steps_code << '\n'
            << "steps_worst_limit = " << fewest_steps_limit << '\n';
        return 0;
    } catch (const std::exception& error) {
        err << "bandsum: " << error.what()
            << "\nusage: bandsum --data DIR --from SECONDS --periods N --agree-pct PCT --table FILE"
               " --step-caps FILE --min-steps N\n";
        return 1;
    }
}

}  // namespace tulip
