// ------------------------------------------------------------------------------
// bands.hpp  Band table coverage and overlap summary
// ------------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace tulip {

constexpr int band_count = 16;

struct Band {
    int    code;
    double low;
    double high;
};

struct BandSummary {
    double overlap_pct;
    int    worst_pair;
    double setting_margin_pct;
    double worst_setting_hz;
};

const std::vector<double>& output_settings();

std::vector<Band> read_bands(std::istream& input, const std::string& source);
std::vector<Band> read_bands_file(const std::string& path);

double pair_overlap_pct(const Band& lower, const Band& upper);
double setting_margin_pct(const Band& band, double frequency);
BandSummary summarize_bands(const std::vector<Band>& bands, const std::vector<double>& settings);

}  // namespace tulip
