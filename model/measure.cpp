// ------------------------------------------------------------------------------
// measure.cpp  Edge, frequency, jitter, ripple and power measurements
// ------------------------------------------------------------------------------
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>

namespace tulip {

namespace {

constexpr double pi = 3.14159265358979323846;

void require_same_length(const std::vector<double>& time, const std::vector<double>& value)
{
    if (time.size() != value.size())
        throw MeasureError("signal has " + std::to_string(value.size()) + " samples against " +
                           std::to_string(time.size()) + " time points");
    if (time.size() < 2)
        throw MeasureError("signal has fewer than two samples");
}

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

double interpolate(double t0, double v0, double t1, double v1, double at)
{
    if (t1 == t0)
        return v1;
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0);
}

}  // namespace

// ------------------------------------------------------------------------------
// Sampled signals
// ------------------------------------------------------------------------------

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge)
{
    require_same_length(time, value);
    std::vector<double> result;

    // A sample exactly on the threshold keeps the previous side, so a signal that only touches
    // the threshold gives no edge. A run of such samples that is left on the other side gives
    // one edge at the first sample of the run.
    int side = 0;
    std::size_t first_on = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        const double offset = value[i] - threshold;
        if (offset == 0.0) {
            if (i == 0 || value[i - 1] != threshold)
                first_on = i;
            continue;
        }

        const int now = offset > 0.0 ? 1 : -1;
        const bool wanted = (now > 0) == (edge == Edge::rising);
        if (side != 0 && now != side && wanted) {
            if (value[i - 1] == threshold)
                result.push_back(time[first_on]);
            else
                result.push_back(time[i - 1] + (threshold - value[i - 1]) *
                                                   (time[i] - time[i - 1]) /
                                                   (value[i] - value[i - 1]));
        }
        side = now;
    }
    return result;
}

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b)
{
    if (a.size() != b.size())
        throw MeasureError("differential pair sides differ in length");
    std::vector<double> result(a.size());
    for (std::size_t i = 0; i < a.size(); ++i)
        result[i] = a[i] - b[i];
    return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    require_same_length(time, value);
    if (at < time.front() || at > time.back())
        throw MeasureError("time " + std::to_string(at) + " s lies outside the data");

    const auto after = std::upper_bound(time.begin(), time.end(), at);
    if (after == time.end())
        return value.back();
    const std::size_t i = static_cast<std::size_t>(after - time.begin());
    return interpolate(time[i - 1], value[i - 1], time[i], value[i], at);
}

Samples clip(const std::vector<double>& time, const std::vector<double>& value, Window window)
{
    require_same_length(time, value);
    if (!(window.stop > window.start))
        throw MeasureError("window is empty");
    if (window.start < time.front() || window.stop > time.back())
        throw MeasureError("window lies outside the data");

    Samples result;
    result.time.push_back(window.start);
    result.value.push_back(value_at(time, value, window.start));
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] > window.start && time[i] < window.stop) {
            result.time.push_back(time[i]);
            result.value.push_back(value[i]);
        }
    }
    result.time.push_back(window.stop);
    result.value.push_back(value_at(time, value, window.stop));
    return result;
}

double trapezoid(const std::vector<double>& time, const std::vector<double>& value)
{
    require_same_length(time, value);
    double sum = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i)
        sum += 0.5 * (value[i] + value[i - 1]) * (time[i] - time[i - 1]);
    return sum;
}

double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    Window window)
{
    const Samples part = clip(time, value, window);
    return trapezoid(part.time, part.value) / (window.stop - window.start);
}

double peak_to_peak(const std::vector<double>& time, const std::vector<double>& value,
                    Window window)
{
    return peak_to_peak(clip(time, value, window).value);
}

double midpoint(const std::vector<double>& time, const std::vector<double>& value, Window window)
{
    const Samples part = clip(time, value, window);
    const auto range = std::minmax_element(part.value.begin(), part.value.end());
    return 0.5 * (*range.first + *range.second);
}

// ------------------------------------------------------------------------------
// Edge trains
// ------------------------------------------------------------------------------

std::vector<double> edges_in(const std::vector<double>& edges, Window window)
{
    std::vector<double> result;
    for (double edge : edges)
        if (edge >= window.start && edge <= window.stop)
            result.push_back(edge);
    return result;
}

Window last_periods(const std::vector<double>& edges, std::size_t periods)
{
    if (periods == 0)
        throw MeasureError("window of zero periods");
    if (edges.size() < periods + 1)
        throw MeasureError("window of " + std::to_string(periods) + " periods needs " +
                           std::to_string(periods + 1) + " edges, found " +
                           std::to_string(edges.size()));
    return {edges[edges.size() - 1 - periods], edges.back()};
}

double mean_frequency(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw MeasureError("frequency needs two edges, found " + std::to_string(edges.size()));
    const double span = edges.back() - edges.front();
    if (!(span > 0.0))
        throw MeasureError("edges span no time");
    return static_cast<double>(edges.size() - 1) / span;
}

double lock_error_ppm(double feedback_hz, double reference_hz)
{
    if (!(reference_hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    return std::fabs(feedback_hz - reference_hz) / reference_hz * 1e6;
}

std::vector<double> time_interval_error(const std::vector<double>& edges, double period)
{
    if (edges.size() < 2)
        throw MeasureError("time interval error needs two edges, found " +
                           std::to_string(edges.size()));
    if (!(period > 0.0))
        throw MeasureError("ideal period must be positive");

    std::vector<double> error(edges.size());
    for (std::size_t k = 0; k < edges.size(); ++k)
        error[k] = edges[k] - (edges.front() + static_cast<double>(k) * period);

    const double mean = std::accumulate(error.begin(), error.end(), 0.0) /
                        static_cast<double>(error.size());
    for (double& e : error)
        e -= mean;
    return error;
}

double peak_to_peak(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("peak-to-peak of no values");
    const auto range = std::minmax_element(values.begin(), values.end());
    return *range.second - *range.first;
}

// ------------------------------------------------------------------------------
// Feedback phase against the reference
// ------------------------------------------------------------------------------

std::vector<double> feedback_offsets(const std::vector<double>& reference_edges,
                                     const std::vector<double>& feedback_edges)
{
    if (reference_edges.size() < 2)
        throw MeasureError("feedback phase needs two ref edges, found " +
                           std::to_string(reference_edges.size()));

    // Each ref edge but the last takes the first fb edge of its own period.
    std::vector<double> offsets;
    auto next = feedback_edges.begin();
    for (std::size_t k = 0; k + 1 < reference_edges.size(); ++k) {
        next = std::lower_bound(next, feedback_edges.end(), reference_edges[k]);
        if (next == feedback_edges.end() || *next >= reference_edges[k + 1])
            throw MeasureError("reference period " + std::to_string(k) + " holds no fb edge");
        offsets.push_back(*next - reference_edges[k]);
    }
    return offsets;
}

std::size_t settled_from(const std::vector<double>& values, double band, std::size_t span)
{
    if (span < 2)
        throw MeasureError("settling test needs a span of two values or more");
    if (values.size() < span)
        throw MeasureError("settling test needs " + std::to_string(span) + " values, found " +
                           std::to_string(values.size()));

    // Walk back from the end while every window of the span stays inside the band.
    std::size_t start = values.size();
    for (std::size_t first = values.size() - span + 1; first-- > 0;) {
        const auto window = values.begin() + static_cast<std::ptrdiff_t>(first);
        const auto range = std::minmax_element(window, window + static_cast<std::ptrdiff_t>(span));
        if (*range.second - *range.first > band)
            break;
        start = first;
    }
    if (start == values.size())
        throw MeasureError("the last " + std::to_string(span) + " values spread by more than " +
                           number_text(band));
    return start;
}

std::vector<long> cycles_between(const std::vector<double>& reference_edges,
                                 const std::vector<double>& output_edges)
{
    if (reference_edges.size() < 2)
        throw MeasureError("cycle count needs two ref edges, found " +
                           std::to_string(reference_edges.size()));
    std::vector<long> counts;
    for (std::size_t k = 0; k + 1 < reference_edges.size(); ++k) {
        const auto first = std::lower_bound(output_edges.begin(), output_edges.end(),
                                            reference_edges[k]);
        const auto last = std::lower_bound(first, output_edges.end(), reference_edges[k + 1]);
        counts.push_back(static_cast<long>(last - first));
    }
    return counts;
}

// ------------------------------------------------------------------------------
// Ripple and spur
// ------------------------------------------------------------------------------

double fourier_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                         double frequency, double start, std::size_t periods)
{
    if (!(frequency > 0.0) || periods == 0)
        throw MeasureError("Fourier window needs a positive frequency and whole periods");
    const double length = static_cast<double>(periods) / frequency;
    const Samples part = clip(time, value, {start, start + length});

    // The mean is taken out first so that the integration error cannot leak the DC level
    // into the tone. Over whole periods this changes nothing else.
    const double mean = trapezoid(part.time, part.value) / length;
    const double omega = 2.0 * pi * frequency;
    double real = 0.0;
    double imaginary = 0.0;
    for (std::size_t i = 1; i < part.time.size(); ++i) {
        const double t0 = part.time[i - 1] - start;
        const double t1 = part.time[i] - start;
        const double v0 = part.value[i - 1] - mean;
        const double v1 = part.value[i] - mean;
        real += 0.5 * (v0 * std::cos(omega * t0) + v1 * std::cos(omega * t1)) * (t1 - t0);
        imaginary -= 0.5 * (v0 * std::sin(omega * t0) + v1 * std::sin(omega * t1)) * (t1 - t0);
    }
    return 2.0 / length * std::hypot(real, imaginary);
}

double spur_dbc(double gain_hz_per_volt, double ripple_volts, double reference_hz)
{
    if (!(reference_hz > 0.0) || !(gain_hz_per_volt > 0.0))
        throw MeasureError("spur needs a positive reference frequency and band gain");
    if (!(ripple_volts > 0.0))
        throw MeasureError("spur needs a nonzero ripple");
    return 20.0 * std::log10(gain_hz_per_volt * ripple_volts / (2.0 * reference_hz));
}

// ------------------------------------------------------------------------------
// Output swing and supply power
// ------------------------------------------------------------------------------

double single_ended_swing(const std::vector<double>& time, const std::vector<double>& positive,
                          const std::vector<double>& negative, Window window)
{
    // Each cycle runs between rising zero crossings of the pair, so a drift of the common
    // mode adds only its share within one cycle, and the weakest cycle sets the figure.
    const std::vector<double> edges =
        edges_in(crossings(time, difference(positive, negative), 0.0, Edge::rising), window);
    if (edges.size() < 2)
        throw MeasureError("swing needs one whole cycle of the pair in the window, found " +
                           std::to_string(edges.size()) + " rising crossings");

    double smallest = peak_to_peak(time, positive, {edges[0], edges[1]});
    for (std::size_t k = 0; k + 1 < edges.size(); ++k) {
        const Window cycle{edges[k], edges[k + 1]};
        smallest = std::min(smallest, peak_to_peak(time, positive, cycle));
        smallest = std::min(smallest, peak_to_peak(time, negative, cycle));
    }
    return smallest;
}

double supply_power(const std::vector<double>& time, const std::vector<Supply>& supplies,
                    Window window)
{
    // A source that delivers power carries a negative current.
    double power = 0.0;
    for (const Supply& supply : supplies)
        power -= supply.voltage * time_average(time, supply.current, window);
    return power;
}

// ------------------------------------------------------------------------------
// Loop gain and latency from a phase step
// ------------------------------------------------------------------------------

std::vector<double> loop_step_response(double gain, double update, double latency,
                                       std::size_t periods)
{
    if (!(latency >= 1.0))
        throw MeasureError("a step response needs a loop latency of one period or more");
    if (!(update > 0.0 && update <= 1.0))
        throw MeasureError("the slave update must lie in (0, 1], not " + number_text(update));

    // A latency between whole periods splits the slave's tap between its two neighbours,
    // so that the taps' centre is the latency, as the model measures it.
    const long whole = static_cast<long>(std::floor(latency));
    const double share = latency - static_cast<double>(whole);
    std::vector<double> fb(periods + 1, 0.0), slave(periods, 0.0), error(periods, 0.0);
    auto slave_at = [&](long k) { return k >= 0 ? slave[static_cast<std::size_t>(k)] : 0.0; };
    for (std::size_t k = 0; k < periods; ++k) {
        error[k] = fb[k] - 1.0;
        const double previous = k > 0 ? slave[k - 1] : 0.0;
        slave[k] = previous + update * (-error[k] - previous);
        const long newest = static_cast<long>(k) + 1 - whole;
        fb[k + 1] = fb[k] + gain * ((1.0 - share) * slave_at(newest) + share * slave_at(newest - 1));
    }
    return error;
}

LoopStepFit fit_loop_step(const std::vector<double>& errors, double step, double update)
{
    constexpr std::size_t fewest = 6;
    if (errors.size() < fewest)
        throw MeasureError("a loop fit needs " + std::to_string(fewest) + " periods of the step, found " +
                           std::to_string(errors.size()));
    if (!std::isfinite(step) || step == 0.0)
        throw MeasureError("a loop fit needs a step of nonzero size");
    std::vector<double> target;
    for (double error : errors) {
        if (!std::isfinite(error))
            throw MeasureError("the step response holds a value that is not a number");
        target.push_back(error / step);
    }

    auto cost = [&](double gain, double latency) {
        const std::vector<double> response = loop_step_response(gain, update, latency, target.size());
        double sum = 0.0;
        for (std::size_t k = 0; k < target.size(); ++k)
            sum += (response[k] - target[k]) * (response[k] - target[k]);
        return sum;
    };

    // Coarse grid
    const double gain_low = 0.01, gain_high = 1.5, latency_low = 1.0, latency_high = 4.0;
    double gain_step = 0.005, latency_step = 0.02;
    double best_gain = gain_low, best_latency = latency_low;
    double best = cost(best_gain, best_latency);
    for (double gain = gain_low; gain <= gain_high + 1e-9; gain += gain_step)
        for (double latency = latency_low; latency <= latency_high + 1e-9; latency += latency_step) {
            const double value = cost(gain, latency);
            if (value < best) {
                best = value;
                best_gain = gain;
                best_latency = latency;
            }
        }
    if (best_gain < gain_low + 0.5 * gain_step || best_gain > gain_high - 0.5 * gain_step ||
        best_latency < latency_low + 0.5 * latency_step ||
        best_latency > latency_high - 0.5 * latency_step)
        throw MeasureError("the step response fits no loop with K of " + number_text(gain_low) +
                           " to " + number_text(gain_high) + " and a latency of " +
                           number_text(latency_low) + " to " + number_text(latency_high) +
                           " periods");

    // Finer grids about the best point
    for (int round = 0; round < 3; ++round) {
        const double centre_gain = best_gain, centre_latency = best_latency;
        for (int i = -10; i <= 10; ++i)
            for (int j = -10; j <= 10; ++j) {
                const double gain = centre_gain + 0.2 * i * gain_step;
                const double latency = centre_latency + 0.2 * j * latency_step;
                if (gain <= 0.0 || latency < latency_low)
                    continue;
                const double value = cost(gain, latency);
                if (value < best) {
                    best = value;
                    best_gain = gain;
                    best_latency = latency;
                }
            }
        gain_step *= 0.2;
        latency_step *= 0.2;
    }
    return {best_gain, best_latency, std::sqrt(best / static_cast<double>(target.size()))};
}

}  // namespace tulip
