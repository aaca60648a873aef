// ------------------------------------------------------------------------------
// synthetic.hpp  Known waveforms on irregular time grids for tests
// ------------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

namespace tulip::testing {

constexpr double pi = 3.14159265358979323846;

// Steps spread from half to one and a half times the mean, from a fixed-seed generator
inline std::vector<double> irregular_grid(double stop, double mean_step, std::uint32_t seed)
{
    std::vector<double> time{0.0};
    std::uint32_t state = seed;
    while (time.back() < stop) {
        state = state * 1664525u + 1013904223u;
        const double uniform = static_cast<double>(state >> 8) / 16777216.0;
        time.push_back(std::min(stop, time.back() + mean_step * (0.5 + uniform)));
    }
    return time;
}

// SPICE pulse with equal linear rise and fall
inline double pulse(double t, double low, double high, double delay, double rise, double width,
                    double period)
{
    if (t < delay)
        return low;
    const double phase = std::fmod(t - delay, period);
    if (phase < rise)
        return low + (high - low) * phase / rise;
    if (phase < rise + width)
        return high;
    if (phase < 2.0 * rise + width)
        return high - (high - low) * (phase - rise - width) / rise;
    return low;
}

// Rail-to-rail clock with linear edges of the given rise time, rising at each listed time
// and falling half a period later
inline double edge_train(double t, const std::vector<double>& rising, double half_period,
                         double rise, double high)
{
    double level = 0.0;
    for (double edge : rising) {
        if (t < edge - 0.5 * rise)
            break;
        const double up = std::min(1.0, (t - edge + 0.5 * rise) / rise);
        const double down = std::min(1.0, std::max(0.0, (t - edge - half_period + 0.5 * rise) / rise));
        level = up - down;
    }
    return high * std::max(0.0, level);
}

template <typename Function>
std::vector<double> sample(const std::vector<double>& time, Function function)
{
    std::vector<double> values(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        values[i] = function(time[i]);
    return values;
}

// Columns in the layout that ngspice wrdata writes
inline void write_table(const std::string& path, const std::vector<std::string>& names,
                        const std::vector<std::vector<double>>& columns)
{
    std::ofstream output(path);
    for (const std::string& name : names)
        output << ' ' << name;
    output << '\n';
    char field[32];
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const std::vector<double>& column : columns) {
            std::snprintf(field, sizeof field, " %.10e", column[row]);
            output << field;
        }
        output << '\n';
    }
}

}  // namespace tulip::testing
