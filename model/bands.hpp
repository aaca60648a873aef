// ------------------------------------------------------------------------------
// bands.hpp  Band table coverage and overlap summary
// ------------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <istream>
#include <ostream>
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
    double guard_excess_pct;
    int    guard_worst_band;
};

const std::vector<double>& output_settings();

std::vector<Band> read_bands(std::istream& input, const std::string& source);
std::vector<Band> read_bands_file(const std::string& path);

double pair_overlap_pct(const Band& lower, const Band& upper);
double setting_margin_pct(const Band& band, double frequency);

// Search guard at a setting: two counts of its 16N window and 2 %, in %
double search_guard_pct(double frequency);
BandSummary summarize_bands(const std::vector<Band>& bands, const std::vector<double>& settings);

// Ring frequency over a window, and over each half of its periods
struct RingFrequency {
    double      whole;
    double      first_half;
    double      second_half;
    std::size_t periods;
};

RingFrequency ring_frequency(const std::vector<double>& time, const std::vector<double>& positive,
                             const std::vector<double>& negative, double from,
                             std::size_t minimum_periods);
double halves_mismatch_pct(const RingFrequency& frequency);

// Step cap of each run, indexed by 2 code + limit
std::vector<double> read_step_caps(std::istream& input, const std::string& source);
std::vector<double> read_step_caps_file(const std::string& path);

// Band table from one waveform a band and limit (bandsum --data)
int run_band_waves(const std::vector<std::string>& arguments, std::ostream& out,
                   std::ostream& err);

}  // namespace tulip
