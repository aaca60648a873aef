// ------------------------------------------------------------------------------
// fitting.cpp  Model parameters from the ring, filter and divider runs
// ------------------------------------------------------------------------------
#include "fitting.hpp"

#include "loop_model.hpp"
#include "measure.hpp"
#include "text.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <regex>

namespace tulip {

// ------------------------------------------------------------------------------
// Ring runs
// ------------------------------------------------------------------------------

CycleFrequency cycle_frequency(const std::vector<double>& rising_edges)
{
    CycleFrequency cycles;
    for (std::size_t i = 1; i < rising_edges.size(); ++i) {
        const double period = rising_edges[i] - rising_edges[i - 1];
        if (!(period > 0.0))
            throw ModelError("ring edges do not ascend");
        cycles.start.push_back(rising_edges[i - 1]);
        cycles.stop.push_back(rising_edges[i]);
        cycles.time.push_back(0.5 * (rising_edges[i] + rising_edges[i - 1]));
        cycles.frequency.push_back(1.0 / period);
    }
    return cycles;
}

namespace {

// Least squares of settled + offset x, x the cycle average of exp(-(t - t0) / tau)
Settling linear_settling(const std::vector<double>& start, const std::vector<double>& stop,
                         const std::vector<double>& frequency, double tau)
{
    const std::size_t n = start.size();
    const double origin = start.front();
    std::vector<double> x(n);
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < n; ++i) {
        x[i] = tau * (std::exp(-(start[i] - origin) / tau) - std::exp(-(stop[i] - origin) / tau)) /
               (stop[i] - start[i]);
        sx += x[i];
        sy += frequency[i];
        sxx += x[i] * x[i];
        sxy += x[i] * frequency[i];
    }
    const double determinant = n * sxx - sx * sx;
    Settling settling;
    settling.tau = tau;
    settling.cycles = static_cast<int>(n);
    if (std::abs(determinant) < 1e-12 * n * n) {
        settling.settled = sy / n;
    } else {
        settling.offset  = (n * sxy - sx * sy) / determinant;
        settling.settled = (sy - settling.offset * sx) / n;
    }
    double squares = 0.0;
    for (std::size_t i = 0; i < n; ++i) {
        const double error = frequency[i] - settling.settled - settling.offset * x[i];
        squares += error * error;
    }
    settling.rms_ppm = 1e6 * std::sqrt(squares / n) / settling.settled;
    settling.offset *= std::exp(origin / tau);
    return settling;
}

}  // namespace

TuningStep fit_tuning_step(const CycleFrequency& cycles, double step_at)
{
    // The cycles just before the step fix the level that the dead time holds.
    std::vector<double> start, stop, frequency;
    for (std::size_t i = 0; i < cycles.time.size(); ++i)
        if (cycles.start[i] > step_at - 1.5e-9) {
            start.push_back(cycles.start[i]);
            stop.push_back(cycles.stop[i]);
            frequency.push_back(cycles.frequency[i]);
        }
    if (start.size() < 10 || start.back() < step_at + 2e-9)
        throw ModelError("too few ring cycles after the control step");

    // A cycle's frequency is its average, so the shape x (1 before the dead time ends,
    // then exp(-t / tau)) is averaged over the cycle too.
    auto average = [&](std::size_t i, double delay, double tau) {
        const double knee = step_at + delay;
        const double a = start[i], b = stop[i];
        double area = std::max(0.0, std::min(b, knee) - a);
        const double from = std::max(a, knee);
        if (b > from)
            area += tau * (std::exp(-(from - knee) / tau) - std::exp(-(b - knee) / tau));
        return area / (b - a);
    };
    auto residual = [&](double delay, double tau) {
        const std::size_t n = start.size();
        double sx = 0, sy = 0, sxx = 0, sxy = 0;
        std::vector<double> x(n);
        for (std::size_t i = 0; i < n; ++i) {
            x[i] = average(i, delay, tau);
            sx += x[i];
            sy += frequency[i];
            sxx += x[i] * x[i];
            sxy += x[i] * frequency[i];
        }
        const double determinant = n * sxx - sx * sx;
        if (std::abs(determinant) < 1e-12 * n * n)
            return 1e300;
        const double offset  = (n * sxy - sx * sy) / determinant;
        const double settled = (sy - offset * sx) / n;
        double squares = 0.0;
        for (std::size_t i = 0; i < n; ++i) {
            const double error = frequency[i] - settled - offset * x[i];
            squares += error * error;
        }
        return 1e6 * std::sqrt(squares / n) / settled;
    };

    TuningStep best;
    best.rms_ppm = 1e300;
    for (double delay = 0.0; delay <= 1.5e-9 + 1e-15; delay += 10e-12)
        for (double tau = 0.05e-9; tau <= 20e-9; tau *= 1.03) {
            const double value = residual(delay, tau);
            if (value < best.rms_ppm)
                best = {delay, tau, value};
        }

    // Alternate golden sections on the lag and the dead time around the grid point
    auto golden = [](double low, double high, const std::function<double(double)>& cost) {
        for (int iteration = 0; iteration < 50; ++iteration) {
            const double a = low + 0.382 * (high - low);
            const double b = low + 0.618 * (high - low);
            if (cost(a) < cost(b))
                high = b;
            else
                low = a;
        }
        return 0.5 * (low + high);
    };
    for (int round = 0; round < 4; ++round) {
        best.tau = golden(best.tau / 1.05, best.tau * 1.05,
                          [&](double tau) { return residual(best.delay, tau); });
        best.delay = golden(std::max(0.0, best.delay - 15e-12), best.delay + 15e-12,
                            [&](double delay) { return residual(delay, best.tau); });
    }
    best.rms_ppm = residual(best.delay, best.tau);
    return best;
}

Settling fit_settling(const CycleFrequency& cycles, double from, double tau, double to)
{
    std::vector<double> start, stop, frequency;
    for (std::size_t i = 0; i < cycles.time.size(); ++i)
        if (cycles.start[i] >= from && cycles.stop[i] <= to) {
            start.push_back(cycles.start[i]);
            stop.push_back(cycles.stop[i]);
            frequency.push_back(cycles.frequency[i]);
        }
    if (start.size() < 4 || (tau <= 0.0 && start.size() < 8))
        throw ModelError("too few ring cycles to fit after " + format_figure(from) + " s");
    if (tau > 0.0)
        return linear_settling(start, stop, frequency, tau);

    // Time constant by a log scan and a golden-section refinement
    auto residual = [&](double trial) { return linear_settling(start, stop, frequency, trial).rms_ppm; };
    double best = 0.2e-9;
    for (double trial = 0.2e-9; trial <= 20e-9; trial *= 1.05)
        if (residual(trial) < residual(best))
            best = trial;
    double low = best / 1.05, high = best * 1.05;
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double a = low + 0.382 * (high - low);
        const double b = low + 0.618 * (high - low);
        if (residual(a) < residual(b))
            high = b;
        else
            low = a;
    }
    return linear_settling(start, stop, frequency, 0.5 * (low + high));
}

Settling ring_run(const std::string& path, double from, double tau)
{
    const Waveform wave = Waveform::read_file(path);
    const std::vector<double> swing = difference(wave.column("bufp"), wave.column("bufn"));
    const std::vector<double> edges = crossings(wave.time(), swing, 0.0, Edge::rising);
    return fit_settling(cycle_frequency(edges), from, tau);
}

double resolve_delay(const std::vector<double>& residues, const std::vector<double>& periods,
                     double largest)
{
    if (residues.empty() || residues.size() != periods.size())
        throw ModelError("no delay residues to resolve");
    double best = 0.0, best_cost = 1e300;
    for (double delay = 0.0; delay <= largest; delay += 0.5e-12) {
        double cost = 0.0;
        for (std::size_t i = 0; i < residues.size(); ++i) {
            const double error = std::remainder(delay - residues[i], periods[i]);
            cost += error * error;
        }
        if (cost < best_cost) {
            best_cost = cost;
            best = delay;
        }
    }
    return best;
}

// ------------------------------------------------------------------------------
// Printed figures
// ------------------------------------------------------------------------------

FitEntries read_figures(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError(path + ": cannot open");
    static const std::regex pattern("\\s*([A-Za-z][A-Za-z0-9_]*)\\s*=\\s*(\\S+)(\\s.*)?");
    FitEntries figures;
    std::string line;
    while (std::getline(input, line)) {
        std::smatch match;
        if (!std::regex_match(line, match, pattern))
            continue;
        double value = 0.0;
        if (!parse_number(match[2], value))
            continue;
        // A measure repeated by a later analysis replaces the earlier value.
        figures[match[1]] = match[2];
    }
    return figures;
}

// ------------------------------------------------------------------------------
// Master fit
// ------------------------------------------------------------------------------

namespace {

std::vector<double> nelder_mead(const std::function<double(const std::vector<double>&)>& cost,
                                std::vector<double> start, const std::vector<double>& steps)
{
    const std::size_t n = start.size();
    std::vector<std::vector<double>> simplex(n + 1, start);
    for (std::size_t i = 0; i < n; ++i)
        simplex[i + 1][i] += steps[i];
    std::vector<double> values;
    for (const auto& point : simplex)
        values.push_back(cost(point));

    for (int iteration = 0; iteration < 2000; ++iteration) {
        std::vector<std::size_t> order(n + 1);
        for (std::size_t i = 0; i <= n; ++i)
            order[i] = i;
        std::sort(order.begin(), order.end(),
                  [&](std::size_t a, std::size_t b) { return values[a] < values[b]; });
        const std::size_t best = order[0], worst = order[n], second = order[n - 1];
        if (std::abs(values[worst] - values[best]) < 1e-16 + 1e-12 * values[best])
            break;

        std::vector<double> centre(n, 0.0);
        for (std::size_t i = 0; i <= n; ++i)
            if (i != worst)
                for (std::size_t j = 0; j < n; ++j)
                    centre[j] += simplex[i][j] / n;
        auto along = [&](double factor) {
            std::vector<double> point(n);
            for (std::size_t j = 0; j < n; ++j)
                point[j] = centre[j] + factor * (simplex[worst][j] - centre[j]);
            return point;
        };
        const std::vector<double> reflected = along(-1.0);
        const double reflected_value = cost(reflected);
        if (reflected_value < values[best]) {
            const std::vector<double> expanded = along(-2.0);
            const double expanded_value = cost(expanded);
            if (expanded_value < reflected_value) {
                simplex[worst] = expanded;
                values[worst]  = expanded_value;
            } else {
                simplex[worst] = reflected;
                values[worst]  = reflected_value;
            }
        } else if (reflected_value < values[second]) {
            simplex[worst] = reflected;
            values[worst]  = reflected_value;
        } else {
            const std::vector<double> contracted = along(0.5);
            const double contracted_value = cost(contracted);
            if (contracted_value < values[worst]) {
                simplex[worst] = contracted;
                values[worst]  = contracted_value;
            } else {
                for (std::size_t i = 0; i <= n; ++i)
                    if (i != best) {
                        for (std::size_t j = 0; j < n; ++j)
                            simplex[i][j] = simplex[best][j] + 0.5 * (simplex[i][j] - simplex[best][j]);
                        values[i] = cost(simplex[i]);
                    }
            }
        }
    }
    std::size_t best = 0;
    for (std::size_t i = 1; i <= n; ++i)
        if (values[i] < values[best])
            best = i;
    return simplex[best];
}

}  // namespace

MasterFit fit_master(const LoopFit& fit, double tau_charge, double tau_discharge)
{
    // The XOR drives R1 C1 toward levels that sit off the rails (the master's input network
    // is a divider), so both levels are fitted with the delay. The curve alone hardly tells
    // a long time constant toward a far level from a short one toward a near level, so the
    // time constants come from the MSSF bench's own measurement where it has one.
    const bool measured = tau_charge > 0.0 && tau_discharge > 0.0;
    const double largest_delay = 3e-9;
    auto unpack = [&](const std::vector<double>& p) {
        MasterFit master;
        master.xor_delay     = p[0] * 1e-9;
        master.high_drop     = p[1];
        master.low_rise      = p[2];
        master.tau_charge    = measured ? tau_charge : std::exp(p[3]) * 1e-9;
        master.tau_discharge = measured ? tau_discharge : std::exp(p[4]) * 1e-9;
        return master;
    };

    // The ends of the curve, 0.05 pi and 0.95 pi, put an fb edge in the gap around the
    // reference edge, outside the lock range, so only 0.15 pi to 0.85 pi is fitted.
    auto cost = [&](const std::vector<double>& p) {
        if (p[0] < 0.0 || p[0] * 1e-9 > largest_delay || std::abs(p[1]) > 0.5 || std::abs(p[2]) > 0.5 ||
            (!measured && (std::abs(p[3]) > 7.0 || std::abs(p[4]) > 7.0)))
            return 1e6;
        // The bench starts master and slave at Vmid and samples the first full phi1, so
        // its curve carries no memory of an earlier sample.
        const MasterParameters parameters = master_parameters(fit, unpack(p));
        double squares = 0.0;
        for (int i = 1; i + 1 < curve_points; ++i) {
            const double error = master_after_phi1(parameters, curve_phase(i), fit.filter.vmid) -
                                 fit.filter.curve[i];
            squares += error * error;
        }
        return squares / (curve_points - 2);
    };

    const double start = std::log(fit.filter.r1c1 * 1e9);
    std::vector<double> best;
    double best_cost = 1e300;
    for (double delay : {0.1, 0.4, 0.8})
        for (double drop : {0.0, 0.2}) {
            std::vector<double> result = {delay, drop, 0.0};
            std::vector<double> steps  = {0.2, 0.05, 0.05};
            if (!measured) {
                result.insert(result.end(), {start, start});
                steps.insert(steps.end(), {0.3, 0.3});
            }
            for (int round = 0; round < 3; ++round)
                result = nelder_mead(cost, result, steps);
            const double value = cost(result);
            if (value < best_cost) {
                best_cost = value;
                best = result;
            }
        }
    MasterFit master = unpack(best);
    master.rms_error = std::sqrt(best_cost);
    return master;
}

}  // namespace tulip
