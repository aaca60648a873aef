// ------------------------------------------------------------------------------
// bands.cpp  Band table coverage and overlap summary
// ------------------------------------------------------------------------------
#include "bands.hpp"

#include "measure.hpp"
#include "text.hpp"

#include <algorithm>
#include <fstream>
#include <limits>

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
    return summary;
}

}  // namespace tulip
