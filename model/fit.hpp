// ------------------------------------------------------------------------------
// fit.hpp  Loop model parameters fitted to the block benches
// ------------------------------------------------------------------------------
#pragma once

#include <array>
#include <istream>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace tulip {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int trim_codes      = 8;
constexpr int divide_settings = 4;     // P = 4 .. 7
constexpr int curve_points    = 10;    // sampled curve at 0.05 pi .. 0.95 pi

struct RingPoint {
    double vctrl;
    double frequency;
};

struct FilterFit {
    double r1c1       = 0.0;           // s
    double phi1_width = 0.0;           // s
    double phi1_end   = 0.0;           // s after the rising ref pin edge
    double phi2_width = 0.0;           // s
    double memory     = 0.0;           // share of the last master value left after reset
    std::array<double, trim_codes> update{};
    std::array<double, trim_codes> share{};     // read where given, the model uses the update
    std::array<double, curve_points> curve{};   // sampled master voltage, V
    double vlo  = 0.0;
    double vmid = 0.0;
    double vhi  = 0.0;
};

struct MasterFit {
    double tau_charge    = 0.0;        // s, XOR output high
    double tau_discharge = 0.0;        // s, XOR output low
    double xor_delay     = 0.0;        // s, both XOR inputs
    double high_drop     = 0.0;        // V, XOR drive level below vdd when high
    double low_rise      = 0.0;        // V, XOR drive level above vss when low
    double rms_error     = 0.0;        // V, against the sampled curve
};

struct LoopFit {
    std::string corner;
    double vdd      = 0.0;
    double fref     = 0.0;
    double tune_delay = 0.0;           // s, dead time from vctrl to the ring frequency
    double tune_tau   = 0.0;           // s, then a first-order lag
    double hold_tau = 0.0;             // s, forced control settling
    std::map<int, std::vector<RingPoint>> ring;
    FilterFit filter;
    std::array<double, divide_settings> divider_rise{};   // s, ring edge to fb rising
    std::array<double, divide_settings> divider_fall{};   // s, ring edge to fb falling
    bool      has_master = false;
    MasterFit master;
};

double curve_phase(int index);         // rad

// Key = value files
using FitEntries = std::map<std::string, std::string>;
FitEntries read_entries(std::istream& input, const std::string& source);
FitEntries read_entries_file(const std::string& path);

LoopFit parse_fit(const FitEntries& entries, const std::string& source, bool need_master);
LoopFit read_fit_file(const std::string& path);
void write_fit(std::ostream& output, const LoopFit& fit);

}  // namespace tulip
