// ------------------------------------------------------------------------------
// monitor.cpp  Monitor count against the divided clock's frequency
// ------------------------------------------------------------------------------
#include "monitor.hpp"

#include "measure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace tulip {

namespace {

std::string at_time(double seconds)
{
    return format_figure(seconds * 1e9) + " ns";
}

}  // namespace

// ------------------------------------------------------------------------------
// One band's run
// ------------------------------------------------------------------------------

MonitorRun read_monitor(const Waveform& wave, double vdd, double nominal_reference,
                        std::size_t cycles, std::size_t count_bits)
{
    if (!(vdd > 0.0) || !(nominal_reference > 0.0) || cycles == 0 || count_bits == 0)
        throw MeasureError("vdd, reference, cycles and count bits must be positive");
    const std::vector<double>& time = wave.time();
    const double threshold = 0.5 * vdd;

    // First whole window of mon_gate
    const std::vector<double> opens = crossings(time, wave.column("gate"), threshold, Edge::rising);
    const std::vector<double> closes = crossings(time, wave.column("gate"), threshold, Edge::falling);
    if (opens.empty())
        throw MeasureError("mon_gate never opens");
    const auto close = std::upper_bound(closes.begin(), closes.end(), opens.front());
    if (close == closes.end())
        throw MeasureError("mon_gate opens at " + at_time(opens.front()) + " and never closes");
    MonitorRun run{};
    run.open = opens.front();
    run.close = *close;
    const Window window{run.open, run.close};

    // Reference rate and divided clock over the window
    const std::vector<double> references =
        edges_in(crossings(time, wave.column("ref"), threshold, Edge::rising), window);
    if (references.size() < 2)
        throw MeasureError("fewer than two ref edges inside the window");
    run.reference_hz = mean_frequency(references);
    if (std::fabs(run.reference_hz / nominal_reference - 1.0) > 0.01)
        throw MeasureError("ref runs at " + format_figure(run.reference_hz) + " Hz, not near " +
                           format_figure(nominal_reference) + " Hz");

    const std::vector<double> divided =
        edges_in(crossings(time, wave.column("clk2"), threshold, Edge::rising), window);
    if (divided.size() < 3)
        throw MeasureError("fewer than three clk2 edges inside the window");
    run.divided_hz = mean_frequency(divided);
    run.shortest_period = divided[1] - divided[0];
    for (std::size_t i = 2; i < divided.size(); ++i)
        run.shortest_period = std::min(run.shortest_period, divided[i] - divided[i - 1]);
    run.expected = run.divided_hz * static_cast<double>(cycles) / run.reference_hz;

    // The count latched with the first done, which must follow this window
    const std::vector<double> dones = crossings(time, wave.column("done"), threshold, Edge::rising);
    if (dones.empty())
        throw MeasureError("the logic never asserts done");
    if (dones.front() < run.close)
        throw MeasureError("done rises at " + at_time(dones.front()) +
                           ", before the window closes at " + at_time(run.close));
    run.done_at = dones.front();

    // Read a quarter reference period after done, where every bit must sit near a rail
    const double at = run.done_at + 0.25 / run.reference_hz;
    if (at > time.back())
        throw MeasureError("the data ends before the count can be read at " + at_time(at));
    run.count = 0;
    for (std::size_t bit = 0; bit < count_bits; ++bit) {
        const std::string name = "count" + std::to_string(bit);
        const double level = value_at(time, wave.column(name), at);
        if (level > 0.75 * vdd)
            run.count |= 1L << bit;
        else if (!(level < 0.25 * vdd))
            throw MeasureError(name + " reads " + format_figure(level) + " V at " + at_time(at) +
                               ", neither low nor high");
    }
    return run;
}

// ------------------------------------------------------------------------------
// Worst over the bands
// ------------------------------------------------------------------------------

BandCount read_band_count(std::istream& input, const std::string& source)
{
    std::map<std::string, double> values;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        double value = 0.0;
        if (fields.size() != 3 || fields[1] != "=" || !parse_number(fields[2], value))
            throw MeasureError(source + " line " + std::to_string(number) + ": cannot read '" +
                               line + "'");
        if (!values.emplace(fields[0], value).second)
            throw MeasureError(source + " line " + std::to_string(number) + ": " + fields[0] +
                               " is given twice");
    }
    if (input.bad())
        throw MeasureError("read error in " + source);

    BandCount result{};
    for (const char* name : {"band", "count", "expected"})
        if (values.count(name) == 0)
            throw MeasureError(source + " has no " + name);
    const double band = values["band"];
    const double count = values["count"];
    if (band != std::floor(band) || band < 0.0 || count != std::floor(count) || count < 0.0)
        throw MeasureError(source + ": band and count must be whole numbers");
    result.band = static_cast<long>(band);
    result.count = static_cast<long>(count);
    result.expected = values["expected"];
    return result;
}

WorstCount worst_count(const std::vector<BandCount>& counts, const std::vector<long>& bands)
{
    if (bands.empty())
        throw MeasureError("no band is listed");
    for (const BandCount& entry : counts)
        if (std::find(bands.begin(), bands.end(), entry.band) == bands.end())
            throw MeasureError("band " + std::to_string(entry.band) + " is not listed");

    WorstCount worst{-1, 0.0};
    for (long band : bands) {
        const auto found = std::count_if(counts.begin(), counts.end(),
                                         [band](const BandCount& entry) { return entry.band == band; });
        if (found != 1)
            throw MeasureError("band " + std::to_string(band) + " has " + std::to_string(found) +
                               " counts, needs one");
        const BandCount& entry = *std::find_if(
            counts.begin(), counts.end(), [band](const BandCount& item) { return item.band == band; });
        const double error = static_cast<double>(entry.count) - entry.expected;
        if (worst.band < 0 || std::fabs(error) > std::fabs(worst.error))
            worst = {band, error};
    }
    return worst;
}

}  // namespace tulip
