// ------------------------------------------------------------------------------
// test_measure.cpp  Known answers for the measurement library
// ------------------------------------------------------------------------------
#include "measure.hpp"
#include "runner.hpp"
#include "synthetic.hpp"

#include <cmath>

using namespace tulip;
using namespace tulip::testing;

// ------------------------------------------------------------------------------
// Crossings
// ------------------------------------------------------------------------------

TEST_CASE(sine_crossings_on_irregular_grid)
{
    const double frequency = 1e9;
    const std::vector<double> time = irregular_grid(10.3e-9, 5e-12, 11);
    const std::vector<double> value =
        sample(time, [&](double t) { return 0.6 + 0.5 * std::sin(2.0 * pi * frequency * t); });

    const std::vector<double> rising = crossings(time, value, 0.6, Edge::rising);
    const std::vector<double> falling = crossings(time, value, 0.6, Edge::falling);
    CHECK(rising.size() == 10);
    CHECK(falling.size() == 10);
    for (std::size_t k = 0; k < rising.size(); ++k)
        CHECK_NEAR(rising[k], (k + 1.0) / frequency, 0.02e-12);
    for (std::size_t k = 0; k < falling.size(); ++k)
        CHECK_NEAR(falling[k], (k + 0.5) / frequency, 0.02e-12);
}

TEST_CASE(square_rising_and_falling_edges_differ)
{
    // 30 % duty at mid-level, 40 ps edges
    const double period = 10e-9;
    const double rise = 40e-12;
    const double width = 3e-9 - rise;
    const std::vector<double> time = irregular_grid(55e-9, 6e-12, 5);
    const std::vector<double> value =
        sample(time, [&](double t) { return pulse(t, 0.0, 1.2, 1e-9, rise, width, period); });

    const std::vector<double> rising = crossings(time, value, 0.6, Edge::rising);
    const std::vector<double> falling = crossings(time, value, 0.6, Edge::falling);
    CHECK(rising.size() == 6);
    CHECK(falling.size() == 6);
    for (std::size_t k = 0; k < rising.size(); ++k) {
        CHECK_NEAR(rising[k], 1e-9 + k * period + 20e-12, 1e-18);
        CHECK_NEAR(falling[k], 1e-9 + k * period + 3e-9 + 20e-12, 1e-18);
    }
}

TEST_CASE(differential_pair_crosses_zero)
{
    const double frequency = 2.8e9;
    const std::vector<double> time = irregular_grid(2e-9, 4e-12, 7);
    const std::vector<double> positive =
        sample(time, [&](double t) { return 1.5 + 0.2 * std::sin(2.0 * pi * frequency * t); });
    const std::vector<double> negative =
        sample(time, [&](double t) { return 1.5 - 0.15 * std::sin(2.0 * pi * frequency * t); });

    const std::vector<double> rising =
        crossings(time, difference(positive, negative), 0.0, Edge::rising);
    CHECK(rising.size() == 5);
    for (std::size_t k = 0; k < rising.size(); ++k)
        CHECK_NEAR(rising[k], (k + 1.0) / frequency, 0.02e-12);
    CHECK(crossings(time, positive, 0.0, Edge::rising).empty());
}

TEST_CASE(threshold_touch_is_not_an_edge)
{
    const std::vector<double> time = {0, 1, 2, 3, 4, 5, 6, 7};
    const std::vector<double> value = {0.0, 0.5, 1.0, 0.5, 1.0, 1.0, 1.5, 1.0};

    const std::vector<double> rising = crossings(time, value, 1.0, Edge::rising);
    CHECK(rising.size() == 1);
    CHECK(rising.front() == 4.0);
    CHECK(crossings(time, value, 1.0, Edge::falling).empty());
    CHECK_NEAR(crossings({0.0, 1.0}, {0.0, 2.0}, 0.5, Edge::rising).front(), 0.25, 1e-15);
}

TEST_CASE(unequal_lengths_fail)
{
    CHECK_THROWS(crossings({0.0, 1.0, 2.0}, {0.0, 1.0}, 0.5, Edge::rising));
    CHECK_THROWS(difference({0.0, 1.0}, {0.0}));
    CHECK_THROWS(value_at({0.0, 1.0}, {0.0, 1.0}, 1.5));
}

// ------------------------------------------------------------------------------
// Frequency and lock error
// ------------------------------------------------------------------------------

TEST_CASE(mean_frequency_of_square_wave)
{
    const double frequency = 97.3e6;
    const double period = 1.0 / frequency;
    const std::vector<double> time = irregular_grid(42 * period, 20e-12, 3);
    const std::vector<double> value = sample(time, [&](double t) {
        return pulse(t, 0.0, 1.2, 0.5e-9, 40e-12, 0.5 * period - 40e-12, period);
    });

    const std::vector<double> edges = crossings(time, value, 0.6, Edge::rising);
    CHECK(edges.size() == 42);
    CHECK_NEAR(mean_frequency(edges) / frequency - 1.0, 0.0, 1e-9);
    CHECK_THROWS(mean_frequency({1e-9}));
    CHECK_THROWS(mean_frequency({1e-9, 1e-9}));
}

namespace {

double lock_error_for_offset(double offset_ppm)
{
    const double reference_period = 10e-9;
    const double feedback_period = reference_period / (1.0 + offset_ppm * 1e-6);
    const std::vector<double> time = irregular_grid(255e-9, 15e-12, 23);
    const std::vector<double> reference = sample(time, [&](double t) {
        return pulse(t, 0.0, 1.2, 1e-9, 40e-12, 0.5 * reference_period - 40e-12, reference_period);
    });
    const std::vector<double> feedback = sample(time, [&](double t) {
        return pulse(t, 0.0, 1.2, 3.5e-9, 40e-12, 0.5 * feedback_period - 40e-12, feedback_period);
    });

    const Window window = last_periods(crossings(time, reference, 0.6, Edge::rising), 20);
    const double reference_hz = 20.0 / (window.stop - window.start);
    const std::vector<double> feedback_edges =
        edges_in(crossings(time, feedback, 0.6, Edge::rising), window);
    return lock_error_ppm(mean_frequency(feedback_edges), reference_hz);
}

}  // namespace

TEST_CASE(lock_error_of_30_ppm_fast_feedback)
{
    CHECK_NEAR(lock_error_for_offset(30.0), 30.0, 1.0);
}

TEST_CASE(lock_error_of_30_ppm_slow_feedback)
{
    CHECK_NEAR(lock_error_for_offset(-30.0), 30.0, 1.0);
}

TEST_CASE(lock_error_of_equal_frequencies)
{
    CHECK_NEAR(lock_error_for_offset(0.0), 0.0, 0.01);
    CHECK_NEAR(lock_error_ppm(100.003e6, 100e6), 30.0, 1e-6);
}

TEST_CASE(window_of_last_periods)
{
    const std::vector<double> edges = {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10};
    const Window window = last_periods(edges, 4);
    CHECK(window.start == 6.0);
    CHECK(window.stop == 10.0);
    CHECK(edges_in(edges, window).size() == 5);
    CHECK_THROWS(last_periods(edges, 11));
    CHECK_THROWS(last_periods(edges, 0));
}

// ------------------------------------------------------------------------------
// Feedback phase, settling and cycle counts
// ------------------------------------------------------------------------------

TEST_CASE(feedback_offsets_pair_each_period)
{
    // An fb edge ahead of the first ref edge belongs to no period.
    const std::vector<double> references = {0.0, 10.0, 20.0, 30.0};
    const std::vector<double> offsets =
        feedback_offsets(references, {-7.0, 2.5, 7.5, 12.4, 22.6, 32.0});
    CHECK(offsets.size() == 3);
    CHECK_NEAR(offsets[0], 2.5, 1e-12);
    CHECK_NEAR(offsets[1], 2.4, 1e-12);
    CHECK_NEAR(offsets[2], 2.6, 1e-12);
}

TEST_CASE(feedback_offsets_need_an_edge_each_period)
{
    CHECK_THROWS_WITH(feedback_offsets({0.0, 10.0, 20.0}, {2.5, 22.5}),
                      "reference period 1 holds no fb edge");
    CHECK_THROWS_WITH(feedback_offsets({0.0}, {2.5}), "two ref edges");
}

TEST_CASE(settled_from_falling_approach)
{
    CHECK(settled_from({5.0, 3.0, 1.0, 0.2, 0.1, 0.15, 0.12}, 0.2, 3) == 3);
}

TEST_CASE(settled_from_rising_approach)
{
    CHECK(settled_from({-5.0, -3.0, -1.0, -0.2, -0.1, -0.15, -0.12}, 0.2, 3) == 3);
}

TEST_CASE(settled_from_restarts_after_a_late_kick)
{
    CHECK(settled_from({0.1, 0.1, 0.1, 2.0, 0.1, 0.1, 0.1}, 0.2, 3) == 4);
    CHECK_THROWS_WITH(settled_from({0.1, 0.1, 0.1, 0.1, 2.0, 0.1}, 0.2, 3),
                      "spread by more than");
    CHECK_THROWS_WITH(settled_from({0.1, 0.1}, 0.2, 3), "needs 3 values");
}

TEST_CASE(cycles_between_reference_edges)
{
    // 28 output edges a period, with the first period two short and an edge on a ref edge
    std::vector<double> output;
    for (int k = 0; k < 84; ++k)
        if (k != 3 && k != 4)
            output.push_back(k * 10.0 / 28.0);
    const std::vector<long> counts = cycles_between({0.0, 10.0, 20.0, 30.0}, output);
    CHECK(counts.size() == 3);
    CHECK(counts[0] == 26);
    CHECK(counts[1] == 28);
    CHECK(counts[2] == 28);
}

// ------------------------------------------------------------------------------
// Time interval error
// ------------------------------------------------------------------------------

TEST_CASE(tie_of_phase_modulated_edges)
{
    // Eight edges a modulation period put the grid on both peaks of the sine.
    const double period = 1.0 / 2.8e9;
    const double amplitude = 2.5e-12;
    std::vector<double> edges;
    for (int k = 0; k < 160; ++k)
        edges.push_back(7e-9 + 3e-12 + k * period + amplitude * std::sin(2.0 * pi * k / 8.0));

    const std::vector<double> error = time_interval_error(edges, period);
    double mean = 0.0;
    for (double e : error)
        mean += e / error.size();
    CHECK_NEAR(peak_to_peak(error), 2.0 * amplitude, 1e-16);
    CHECK_NEAR(mean, 0.0, 1e-18);
}

TEST_CASE(tie_against_a_wrong_period_ramps)
{
    // Edges 100 ppm slow against the grid walk 100 periods times 100 ppm.
    const double period = 1.0 / 2.8e9;
    std::vector<double> edges;
    for (int k = 0; k <= 100; ++k)
        edges.push_back(1e-9 + k * period * (1.0 + 100e-6));

    CHECK_NEAR(peak_to_peak(time_interval_error(edges, period)), 100 * period * 100e-6, 1e-17);
    CHECK_NEAR(peak_to_peak(time_interval_error(edges, period * (1.0 + 100e-6))), 0.0, 1e-17);
    CHECK_THROWS(time_interval_error({1e-9}, period));
}

// ------------------------------------------------------------------------------
// Fourier amplitude and spur
// ------------------------------------------------------------------------------

TEST_CASE(fourier_amplitude_beside_second_harmonic)
{
    const double reference = 100e6;
    const std::vector<double> time = irregular_grid(300e-9, 20e-12, 17);
    const std::vector<double> value = sample(time, [&](double t) {
        return 0.6 + 4e-3 * std::sin(2.0 * pi * reference * t + 0.3) +
               20e-3 * std::cos(2.0 * pi * 2.0 * reference * t + 1.0);
    });

    CHECK_NEAR(fourier_amplitude(time, value, reference, 37.3e-9, 20), 4e-3, 1e-6);
    CHECK_NEAR(fourier_amplitude(time, value, 2.0 * reference, 37.3e-9, 40), 20e-3, 5e-6);
    CHECK_NEAR(fourier_amplitude(time, value, 3.0 * reference, 37.3e-9, 60), 0.0, 1e-6);
}

TEST_CASE(fourier_amplitude_of_square_wave)
{
    // Fundamental of a 0 to 1 square with 40 ps edges is 2/pi times sinc(pi f tr).
    const double frequency = 100e6;
    const double period = 1.0 / frequency;
    const double rise = 40e-12;
    const std::vector<double> time = irregular_grid(250e-9, 10e-12, 29);
    const std::vector<double> value = sample(time, [&](double t) {
        return pulse(t, 0.0, 1.0, 2e-9, rise, 0.5 * period - rise, period);
    });

    const double x = pi * frequency * rise;
    CHECK_NEAR(fourier_amplitude(time, value, frequency, 20e-9, 20), 2.0 / pi * std::sin(x) / x,
               1e-5);
}

TEST_CASE(fourier_window_outside_data_fails)
{
    const std::vector<double> time = irregular_grid(100e-9, 20e-12, 31);
    const std::vector<double> value = sample(time, [](double t) { return std::sin(6e8 * t); });
    CHECK_THROWS(fourier_amplitude(time, value, 100e6, 20e-9, 20));
    CHECK_THROWS(fourier_amplitude(time, value, 100e6, -1e-9, 2));
    CHECK_THROWS(fourier_amplitude(time, value, 100e6, 20e-9, 0));
}

TEST_CASE(spur_against_hand_values)
{
    // 1 GHz/V and 4 mV at 100 MHz give a sideband of 0.02, 250 MHz/V and 12 mV give 0.015.
    CHECK_NEAR(spur_dbc(1e9, 4e-3, 100e6), -33.9794, 1e-3);
    CHECK_NEAR(spur_dbc(250e6, 12e-3, 100e6), -36.4782, 1e-3);
    CHECK_THROWS(spur_dbc(1e9, 0.0, 100e6));
    CHECK_THROWS(spur_dbc(-1e9, 4e-3, 100e6));
}

// ------------------------------------------------------------------------------
// Swing, averages and power
// ------------------------------------------------------------------------------

namespace {

double swing_of(double positive_amplitude, double negative_amplitude)
{
    // A large start-up step ahead of the window must not count.
    const double frequency = 2.8e9;
    const std::vector<double> time = irregular_grid(12e-9, 2e-12, 41);
    const auto side = [&](double amplitude, double sign) {
        return sample(time, [=](double t) {
            const double startup = t < 1e-9 ? 0.8 : 0.0;
            return 1.5 + startup + sign * amplitude * std::sin(2.0 * pi * frequency * t);
        });
    };
    return single_ended_swing(time, side(positive_amplitude, 1.0), side(negative_amplitude, -1.0),
                              {2e-9, 12e-9});
}

}  // namespace

TEST_CASE(swing_with_outp_smaller)
{
    CHECK_NEAR(swing_of(0.15, 0.2), 0.3, 1e-3);
}

TEST_CASE(swing_with_outn_smaller)
{
    CHECK_NEAR(swing_of(0.2, 0.15), 0.3, 1e-3);
}

namespace {

// 290 mV pair on one side and 400 mV on the other, with the common mode of the 290 mV side
// ramping by 20 mV over the 28 cycles of the window
double swing_with_drift(bool drift_on_outp)
{
    const double frequency = 2.8e9;
    const std::vector<double> time = irregular_grid(12e-9, 2e-12, 59);
    const auto side = [&](double amplitude, double sign, bool drifting) {
        return sample(time, [=](double t) {
            const double drift = drifting ? 0.02 * (t - 2e-9) / 10e-9 : 0.0;
            return 1.5 + drift + sign * amplitude * std::sin(2.0 * pi * frequency * t);
        });
    };
    const std::vector<double> positive = side(drift_on_outp ? 0.145 : 0.2, 1.0, drift_on_outp);
    const std::vector<double> negative = side(drift_on_outp ? 0.2 : 0.145, -1.0, !drift_on_outp);
    return single_ended_swing(time, positive, negative, {2e-9, 12e-9});
}

// Cycles alternate between 280 mV and 300 mV on one side, the other side holds 320 mV.
double swing_with_modulation(bool modulated_outp)
{
    const double frequency = 2.8e9;
    const std::vector<double> time = irregular_grid(12e-9, 2e-12, 61);
    const auto side = [&](double sign, bool modulated) {
        return sample(time, [=](double t) {
            const long cycle = static_cast<long>(std::floor(t * frequency));
            const double amplitude = !modulated ? 0.16 : (cycle % 2 == 0 ? 0.14 : 0.15);
            return 1.5 + sign * amplitude * std::sin(2.0 * pi * frequency * t);
        });
    };
    return single_ended_swing(time, side(1.0, modulated_outp), side(-1.0, !modulated_outp),
                              {2e-9, 12e-9});
}

}  // namespace

TEST_CASE(swing_ignores_common_mode_drift_on_outp)
{
    CHECK_NEAR(swing_with_drift(true) * 1e3, 290.0, 1.0);
}

TEST_CASE(swing_ignores_common_mode_drift_on_outn)
{
    CHECK_NEAR(swing_with_drift(false) * 1e3, 290.0, 1.0);
}

TEST_CASE(swing_takes_weakest_cycle_on_outp)
{
    CHECK_NEAR(swing_with_modulation(true) * 1e3, 280.0, 0.5);
}

TEST_CASE(swing_takes_weakest_cycle_on_outn)
{
    CHECK_NEAR(swing_with_modulation(false) * 1e3, 280.0, 0.5);
}

TEST_CASE(swing_without_a_whole_cycle_fails)
{
    const std::vector<double> time = irregular_grid(2e-9, 2e-12, 67);
    const std::vector<double> positive =
        sample(time, [](double t) { return 1.5 + 0.15 * std::sin(2.0 * pi * 2.8e9 * t); });
    const std::vector<double> negative =
        sample(time, [](double t) { return 1.5 - 0.15 * std::sin(2.0 * pi * 2.8e9 * t); });
    CHECK_THROWS_WITH(single_ended_swing(time, positive, negative, {0.1e-9, 0.4e-9}),
                      "swing needs one whole cycle");
    CHECK_THROWS_WITH(single_ended_swing(time, positive, positive, {0.1e-9, 1.9e-9}),
                      "found 0 rising crossings");
    CHECK_NEAR(single_ended_swing(time, positive, negative, {0.1e-9, 1.9e-9}), 0.3, 1e-3);
}

TEST_CASE(time_average_of_ramp)
{
    const std::vector<double> time = irregular_grid(10.0, 0.37, 43);
    CHECK_NEAR(time_average(time, time, {2.1, 7.7}), 4.9, 1e-12);
    CHECK_THROWS(time_average(time, time, {7.7, 2.1}));
    CHECK_THROWS(time_average(time, time, {2.1, 10.5}));
}

TEST_CASE(power_from_delivering_supplies)
{
    // 10 mA from 1.2 V and 4 mA from 2.5 V, with ripple over whole periods
    const std::vector<double> time = irregular_grid(30e-9, 5e-12, 47);
    const std::vector<double> vdd_current = sample(time, [](double) { return -10e-3; });
    const std::vector<double> vcc_current = sample(
        time, [](double t) { return -4e-3 + 1e-3 * std::sin(2.0 * pi * 2.8e9 * t); });

    CHECK_NEAR(supply_power(time, {{1.2, vdd_current}, {2.5, vcc_current}}, {5e-9, 25e-9}),
               22e-3, 1e-7);
}

TEST_CASE(power_with_one_supply_absorbing)
{
    // A supply that takes current back lowers the total.
    const std::vector<double> time = irregular_grid(30e-9, 5e-12, 53);
    const std::vector<double> vdd_current = sample(time, [](double) { return -10e-3; });
    const std::vector<double> vcc_current = sample(time, [](double) { return 4e-3; });

    CHECK_NEAR(supply_power(time, {{1.2, vdd_current}, {2.5, vcc_current}}, {5e-9, 25e-9}),
               2e-3, 1e-9);
}

// ------------------------------------------------------------------------------
// Loop gain and latency from a phase step
// ------------------------------------------------------------------------------

namespace {

// fb phase of y(k+1) = y(k) + K v(k+1-L), v(k) = v(k-1) + a (1 - y(k) - v(k-1)), less the
// step, written out for whole latencies
std::vector<double> whole_latency_step(double gain, double update, int latency, int periods)
{
    std::vector<double> fb(periods + 1, 0.0), slave(periods, 0.0), error(periods, 0.0);
    for (int k = 0; k < periods; ++k) {
        error[k] = fb[k] - 1.0;
        const double previous = k > 0 ? slave[k - 1] : 0.0;
        slave[k] = previous + update * (1.0 - fb[k] - previous);
        const int source = k + 1 - latency;
        fb[k + 1] = fb[k] + gain * (source >= 0 ? slave[source] : 0.0);
    }
    return error;
}

std::vector<double> scaled(const std::vector<double>& values, double factor)
{
    std::vector<double> result;
    for (double value : values)
        result.push_back(value * factor);
    return result;
}

}  // namespace

TEST_CASE(loop_step_response_matches_the_written_out_loop)
{
    const std::vector<double> expected = whole_latency_step(0.28, 0.515, 2, 10);
    const std::vector<double> response = loop_step_response(0.28, 0.515, 2.0, 10);
    CHECK(response.size() == 10);
    for (std::size_t k = 0; k < 10; ++k)
        CHECK_NEAR(response[k], expected[k], 1e-12);
    CHECK_NEAR(response[0], -1.0, 1e-12);
}

TEST_CASE(loop_fit_recovers_gain_and_latency)
{
    // A later reference of 0.02 of a 10 ns period gives errors from -200 ps.
    const double step = 0.2e-9;
    const LoopStepFit fit = fit_loop_step(scaled(loop_step_response(0.28, 0.515, 1.8, 10), step),
                                          step, 0.515);
    CHECK_NEAR(fit.gain, 0.28, 0.002);
    CHECK_NEAR(fit.latency, 1.8, 0.01);
    CHECK(fit.rms < 1e-4);

    // The mirror step, earlier by as much, gives the same loop.
    const LoopStepFit mirror = fit_loop_step(
        scaled(loop_step_response(0.28, 0.515, 1.8, 10), -step), -step, 0.515);
    CHECK_NEAR(mirror.gain, 0.28, 0.002);
    CHECK_NEAR(mirror.latency, 1.8, 0.01);
}

TEST_CASE(loop_fit_tells_twice_the_gain_and_a_period_more_latency)
{
    const double step = 0.2e-9;
    const LoopStepFit doubled = fit_loop_step(
        scaled(loop_step_response(0.56, 0.515, 1.8, 10), step), step, 0.515);
    CHECK_NEAR(doubled.gain, 0.56, 0.004);
    CHECK_NEAR(doubled.latency, 1.8, 0.01);

    const LoopStepFit later = fit_loop_step(
        scaled(loop_step_response(0.28, 0.515, 2.8, 10), step), step, 0.515);
    CHECK_NEAR(later.gain, 0.28, 0.002);
    CHECK_NEAR(later.latency, 2.8, 0.01);
}

TEST_CASE(loop_fit_refuses_a_short_garbled_or_flat_response)
{
    const double step = 0.2e-9;
    const std::vector<double> good = scaled(loop_step_response(0.28, 0.515, 1.8, 10), step);
    CHECK_THROWS(fit_loop_step({}, step, 0.515));
    CHECK_THROWS(fit_loop_step(std::vector<double>(good.begin(), good.begin() + 4), step, 0.515));
    std::vector<double> garbled = good;
    garbled[5] = std::nan("");
    CHECK_THROWS(fit_loop_step(garbled, step, 0.515));
    CHECK_THROWS(fit_loop_step(good, 0.0, 0.515));
    CHECK_THROWS(fit_loop_step(good, step, 0.0));

    // A loop that never corrects fits no gain inside the grid.
    CHECK_THROWS(fit_loop_step(std::vector<double>(10, -step), step, 0.515));
}
