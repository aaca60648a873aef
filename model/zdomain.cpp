// ------------------------------------------------------------------------------
// zdomain.cpp  Sampled-loop response, poles, bandwidth and peaking
// ------------------------------------------------------------------------------
#include "zdomain.hpp"

#include "fit.hpp"

#include <algorithm>
#include <cmath>
#include <functional>

namespace tulip {

namespace {

constexpr int grid_points = 4000;

// Bandwidth and peaking of a transfer function over 0 .. fref / 2
Closed scan(const std::function<Complex(double)>& transfer, double fref)
{
    const double top = 0.5 * fref;
    const double dc  = std::abs(transfer(1e-6 * fref));
    if (!(dc > 0.0) || !std::isfinite(dc))
        throw ModelError("the closed loop has no gain at low frequency");
    auto gain = [&](double frequency) { return std::abs(transfer(frequency)) / dc; };

    Closed closed;
    closed.bandwidth = top;
    double peak = 1.0;
    double previous = 0.0;
    bool   crossed = false;
    for (int i = 1; i <= grid_points; ++i) {
        const double frequency = top * i / grid_points;
        const double value = gain(frequency);
        peak = std::max(peak, value);
        if (!crossed && value < M_SQRT1_2) {
            double low = previous, high = frequency;
            for (int iteration = 0; iteration < 60; ++iteration) {
                const double middle = 0.5 * (low + high);
                (gain(middle) < M_SQRT1_2 ? high : low) = middle;
            }
            closed.bandwidth = 0.5 * (low + high);
            crossed = true;
        }
        previous = frequency;
    }
    if (!crossed)
        throw ModelError("the closed loop stays above -3 dB up to fref / 2");
    closed.peaking_db = 20.0 * std::log10(peak);
    return closed;
}

}  // namespace

OpenLoop open_loop_from_step(const std::vector<double>& step_response)
{
    if (step_response.size() < 6)
        throw ModelError("the open-loop step response is too short");
    OpenLoop open;
    double last = 0.0, before = 0.0;
    for (double value : step_response) {
        open.taps.push_back(value - 2.0 * last + before);
        before = last;
        last   = value;
    }
    double sum = 0.0, moment = 0.0;
    for (std::size_t k = 0; k < open.taps.size(); ++k) {
        sum    += open.taps[k];
        moment += k * open.taps[k];
    }
    if (!(sum < 0.0))
        throw ModelError("the open loop does not feed back negatively");

    // The last taps must have died out, or the window is too short.
    const std::size_t n = open.taps.size();
    const double tail = std::abs(open.taps[n - 1]) + std::abs(open.taps[n - 2]);
    if (tail > 1e-3 * std::abs(sum))
        throw ModelError("the open-loop step response has not reached its ramp");
    open.gain    = -sum;
    open.latency = moment / sum;
    return open;
}

Closed closed_from_step(const std::vector<double>& response, double step, double fref)
{
    if (response.size() < 20 || step == 0.0)
        throw ModelError("the closed-loop step response is too short");
    const double settled = response.back() / step;
    if (std::abs(settled - 1.0) > 1e-3)
        throw ModelError("the closed-loop step response has not settled");
    std::vector<double> impulse;
    double last = 0.0;
    for (double value : response) {
        impulse.push_back((value - last) / step);
        last = value;
    }
    auto transfer = [&](double frequency) {
        const double omega = 2.0 * M_PI * frequency / fref;
        Complex sum = 0.0;
        for (std::size_t k = 0; k < impulse.size(); ++k)
            sum += impulse[k] * std::polar(1.0, -omega * k);
        return sum;
    };
    return scan(transfer, fref);
}

Closed closed_from_taps(const OpenLoop& open, double update, double fref)
{
    auto transfer = [&](double frequency) {
        const Complex z1 = std::polar(1.0, -2.0 * M_PI * frequency / fref);
        Complex taps = 0.0;
        for (std::size_t k = 0; k < open.taps.size(); ++k)
            taps += open.taps[k] * std::pow(z1, static_cast<double>(k));
        const Complex loop = -update * taps / ((1.0 - z1) * (1.0 - (1.0 - update) * z1));
        return loop / (1.0 + loop);
    };
    return scan(transfer, fref);
}

Closed closed_canonical(double gain, double update, double latency, double fref)
{
    auto transfer = [&](double frequency) {
        const double  omega = 2.0 * M_PI * frequency / fref;
        const Complex z1 = std::polar(1.0, -omega);
        const Complex loop = gain * update * std::polar(1.0, -omega * latency) /
                             ((1.0 - z1) * (1.0 - (1.0 - update) * z1));
        return loop / (1.0 + loop);
    };
    return scan(transfer, fref);
}

std::vector<Complex> polynomial_roots(const std::vector<double>& coefficients)
{
    std::vector<double> c = coefficients;
    while (!c.empty() && c.front() == 0.0)
        c.erase(c.begin());
    if (c.size() < 2)
        throw ModelError("a polynomial needs degree 1 or more");
    const int degree = static_cast<int>(c.size()) - 1;
    const double lead = c.front();
    for (double& value : c)
        value /= lead;

    // Durand-Kerner from points spread on a circle that bounds every root
    double radius = 0.0;
    for (int i = 1; i <= degree; ++i)
        radius = std::max(radius, std::pow(std::abs(c[i]), 1.0 / i));
    radius = 2.0 * radius + 0.1;
    std::vector<Complex> roots(degree);
    for (int i = 0; i < degree; ++i)
        roots[i] = std::polar(radius, 2.0 * M_PI * (i + 0.25) / degree + 0.4);

    auto value = [&](Complex z) {
        Complex sum = 0.0;
        for (double coefficient : c)
            sum = sum * z + coefficient;
        return sum;
    };
    for (int iteration = 0; iteration < 2000; ++iteration) {
        double change = 0.0;
        for (int i = 0; i < degree; ++i) {
            Complex denominator = 1.0;
            for (int j = 0; j < degree; ++j)
                if (j != i)
                    denominator *= roots[i] - roots[j];
            if (std::abs(denominator) == 0.0)
                denominator = 1e-12;
            const Complex step = value(roots[i]) / denominator;
            roots[i] -= step;
            change = std::max(change, std::abs(step));
        }
        if (change < 1e-14)
            break;
    }
    std::sort(roots.begin(), roots.end(),
              [](const Complex& a, const Complex& b) { return std::abs(a) > std::abs(b); });
    return roots;
}

std::vector<Complex> loop_poles(const OpenLoop& open, double update)
{
    // (1 - z^-1)(1 - (1 - a) z^-1) - a C(z) = 0, times z^n
    const std::size_t n = std::max<std::size_t>(2, open.taps.size() - 1);
    std::vector<double> coefficients(n + 1, 0.0);
    coefficients[0] = 1.0;
    coefficients[1] = -(2.0 - update);
    coefficients[2] += 1.0 - update;
    for (std::size_t k = 0; k < open.taps.size() && k <= n; ++k)
        coefficients[k] -= update * open.taps[k];
    while (coefficients.size() > 2 && std::abs(coefficients.back()) < 1e-12)
        coefficients.pop_back();
    return polynomial_roots(coefficients);
}

}  // namespace tulip
