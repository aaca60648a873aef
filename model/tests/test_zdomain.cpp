// ------------------------------------------------------------------------------
// test_zdomain.cpp  Poles, open-loop taps, bandwidth and peaking
// ------------------------------------------------------------------------------
#include "model_cases.hpp"
#include "runner.hpp"
#include "zdomain.hpp"

#include <cmath>

using namespace tulip;
using namespace tulip::testing;

namespace {

// fb phase of y(k+1) = y(k) + K v(k+1-L), v(k) = v(k-1) + a (r(k) - y(k) - v(k-1))
// after a reference step of size step
std::vector<double> textbook_step(double gain, double update, int latency, double step, int periods)
{
    std::vector<double> fb(periods + 1, 0.0), slave(periods + 1, 0.0);
    for (int k = 0; k < periods; ++k) {
        const double previous = k > 0 ? slave[k - 1] : 0.0;
        slave[k]  = previous + update * (step - fb[k] - previous);
        const int source = k + 1 - latency;
        fb[k + 1] = fb[k] + gain * (source >= 0 ? slave[source] : 0.0);
    }
    fb.pop_back();
    return fb;
}

}  // namespace

TEST_CASE(roots_of_a_known_quadratic)
{
    const std::vector<Complex> roots = polynomial_roots({1.0, -1.5, 0.56});
    CHECK(roots.size() == 2);
    CHECK_NEAR(roots[0].real(), 0.8, 1e-10);
    CHECK_NEAR(roots[1].real(), 0.7, 1e-10);
    CHECK_NEAR(roots[0].imag(), 0.0, 1e-10);
}

TEST_CASE(roots_of_a_cubic_with_a_complex_pair)
{
    // (z - 0.5)(z^2 - 1.2 z + 0.61) has 0.6 +- 0.5j
    const std::vector<Complex> roots = polynomial_roots({1.0, -1.7, 1.21, -0.305});
    CHECK(roots.size() == 3);
    CHECK_NEAR(std::abs(roots[0]), std::sqrt(0.61), 1e-10);
    CHECK_NEAR(std::abs(roots[0].imag()), 0.5, 1e-10);
    CHECK_NEAR(roots[2].real(), 0.5, 1e-10);
}

TEST_CASE(poles_of_one_period_of_latency)
{
    // z^2 - (2 - a - a K) z + (1 - a) = 0
    const double gain = 0.25, update = 0.6;
    OpenLoop open;
    open.taps = {0.0, -gain};
    const std::vector<Complex> poles = loop_poles(open, update);
    const double b = 2.0 - update - update * gain;
    const double c = 1.0 - update;
    CHECK(poles.size() == 2);
    CHECK_NEAR(poles[0].real(), b / 2, 1e-10);
    CHECK_NEAR(std::abs(poles[0].imag()), std::sqrt(c - b * b / 4), 1e-10);
}

TEST_CASE(open_loop_gain_and_latency_from_a_ramp)
{
    // sampled master after a slave step: nothing for two samples, then a ramp of -K
    const double gain = 0.27;
    std::vector<double> response;
    for (int k = 0; k < 16; ++k)
        response.push_back(k >= 2 ? -gain * (k - 1) : 0.0);
    const OpenLoop open = open_loop_from_step(response);
    CHECK_NEAR(open.gain, gain, 1e-12);
    CHECK_NEAR(open.latency, 2.0, 1e-12);

    // the same ramp half a period earlier
    std::vector<double> early;
    for (int k = 0; k < 16; ++k)
        early.push_back(k >= 1 ? -gain * (k - 0.5) : 0.0);
    const OpenLoop sooner = open_loop_from_step(early);
    CHECK_NEAR(sooner.gain, gain, 1e-12);
    CHECK_NEAR(sooner.latency, 1.5, 1e-12);
}

TEST_CASE(open_loop_refuses_positive_feedback_and_short_runs)
{
    std::vector<double> rising;
    for (int k = 0; k < 16; ++k)
        rising.push_back(0.2 * k);
    CHECK_MODEL_ERROR(open_loop_from_step(rising), "does not feed back negatively");
    CHECK_MODEL_ERROR(open_loop_from_step({0.0, -0.1, -0.2}), "too short");
    std::vector<double> curved;
    for (int k = 0; k < 16; ++k)
        curved.push_back(-0.01 * k * k);
    CHECK_MODEL_ERROR(open_loop_from_step(curved), "has not reached its ramp");
}

TEST_CASE(textbook_loop_matches_the_design_review_figures)
{
    // K = 0.32 at 2 periods: update 0.6 gives 10.16 MHz, 0.5 gives 1.76 dB
    const Closed fast = closed_canonical(0.32, 0.6, 2.0, 100e6);
    const Closed peaky = closed_canonical(0.32, 0.5, 2.0, 100e6);
    CHECK_NEAR(fast.bandwidth / 1e6, 10.16, 0.02);
    CHECK_NEAR(peaky.peaking_db, 1.76, 0.01);
    CHECK_NEAR(peaky.bandwidth / 1e6, 9.43, 0.02);
}

TEST_CASE(step_response_gives_the_textbook_closed_loop)
{
    for (int latency : {1, 2}) {
        for (double update : {0.45, 0.7}) {
            const double step = 1e-3;
            const std::vector<double> fb = textbook_step(0.28, update, latency, step, 600);
            const Closed measured = closed_from_step(fb, step, 100e6);
            const Closed exact    = closed_canonical(0.28, update, latency, 100e6);
            CHECK_NEAR(measured.bandwidth, exact.bandwidth, 1e-4 * exact.bandwidth);
            CHECK_NEAR(measured.peaking_db, exact.peaking_db, 1e-3);
        }
    }
}

TEST_CASE(taps_give_the_textbook_closed_loop)
{
    OpenLoop open;
    open.taps = {0.0, 0.0, -0.3};
    const Closed taps  = closed_from_taps(open, 0.55, 100e6);
    const Closed exact = closed_canonical(0.3, 0.55, 2.0, 100e6);
    CHECK_NEAR(taps.bandwidth, exact.bandwidth, 1e-6 * exact.bandwidth);
    CHECK_NEAR(taps.peaking_db, exact.peaking_db, 1e-6);
}

TEST_CASE(closed_loop_refuses_an_unsettled_or_short_response)
{
    std::vector<double> ramp;
    for (int k = 0; k < 100; ++k)
        ramp.push_back(1e-5 * k);
    CHECK_MODEL_ERROR(closed_from_step(ramp, 1e-3, 100e6), "has not settled");
    CHECK_MODEL_ERROR(closed_from_step({0.0, 1e-3}, 1e-3, 100e6), "too short");
}
