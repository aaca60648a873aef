// ------------------------------------------------------------------------------
// measure.hpp  Edge, frequency, jitter, ripple and power measurements
// ------------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace tulip {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Edge { rising, falling };

struct Window {
    double start;
    double stop;
};

struct Samples {
    std::vector<double> time;
    std::vector<double> value;
};

struct Supply {
    double                     voltage;
    const std::vector<double>& current;
};

// Sampled signals
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge);
std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b);
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);
Samples clip(const std::vector<double>& time, const std::vector<double>& value, Window window);
double trapezoid(const std::vector<double>& time, const std::vector<double>& value);
double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    Window window);
double peak_to_peak(const std::vector<double>& time, const std::vector<double>& value,
                    Window window);
double midpoint(const std::vector<double>& time, const std::vector<double>& value, Window window);

// Edge trains
std::vector<double> edges_in(const std::vector<double>& edges, Window window);
Window last_periods(const std::vector<double>& edges, std::size_t periods);
double mean_frequency(const std::vector<double>& edges);
double lock_error_ppm(double feedback_hz, double reference_hz);
std::vector<double> time_interval_error(const std::vector<double>& edges, double period);
double peak_to_peak(const std::vector<double>& values);

// Feedback phase against the reference
std::vector<double> feedback_offsets(const std::vector<double>& reference_edges,
                                     const std::vector<double>& feedback_edges);
std::size_t settled_from(const std::vector<double>& values, double band, std::size_t span);
std::vector<long> cycles_between(const std::vector<double>& reference_edges,
                                 const std::vector<double>& output_edges);

// Ripple and spur
double fourier_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                         double frequency, double start, std::size_t periods);
double spur_dbc(double gain_hz_per_volt, double ripple_volts, double reference_hz);

// Output swing and supply power
double single_ended_swing(const std::vector<double>& time, const std::vector<double>& positive,
                          const std::vector<double>& negative, Window window);
double supply_power(const std::vector<double>& time, const std::vector<Supply>& supplies,
                    Window window);

// Sampled loop K a z^-L / ((1 - z^-1)(1 - (1 - a) z^-1)) against a reference step
struct LoopStepFit {
    double gain;                       // K
    double latency;                    // periods
    double rms;                        // residual, share of the step
};
std::vector<double> loop_step_response(double gain, double update, double latency,
                                       std::size_t periods);
LoopStepFit fit_loop_step(const std::vector<double>& errors, double step, double update);

}  // namespace tulip
