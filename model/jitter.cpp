// ------------------------------------------------------------------------------
// jitter.cpp  Ring ISF, noise sources and integrated jitter
// ------------------------------------------------------------------------------
#include "jitter.hpp"

#include "fit.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <set>
#include <sstream>

namespace tulip {

namespace {

std::ifstream open_input(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError(path + ": cannot read");
    return input;
}

// Least-squares line through (index, time), returning intercept and slope
std::pair<double, double> line_fit(const std::vector<double>& crossings, std::size_t first, std::size_t count)
{
    double sum_n = 0.0, sum_t = 0.0, sum_nn = 0.0, sum_nt = 0.0;
    for (std::size_t k = first; k < first + count; ++k) {
        const double n = static_cast<double>(k);
        sum_n += n;
        sum_t += crossings[k];
        sum_nn += n * n;
        sum_nt += n * crossings[k];
    }
    const double points = static_cast<double>(count);
    const double slope  = (points * sum_nt - sum_n * sum_t) / (points * sum_nn - sum_n * sum_n);
    return {(sum_t - slope * sum_n) / points, slope};
}

double frequency_between(const std::vector<double>& crossings, double from, double to)
{
    const auto first = std::upper_bound(crossings.begin(), crossings.end(), from);
    const auto last  = std::lower_bound(crossings.begin(), crossings.end(), to);
    if (last - first < 3)
        throw ModelError("fewer than three crossings between " + format_figure(from) + " and " +
                         format_figure(to) + " s");
    return 1.0 / line_fit(crossings, first - crossings.begin(), last - first).second;
}

bool is_mos(const std::string& device)
{
    const std::string model = device.substr(device.find_last_of('.') + 1);
    return model.find("nmos") != std::string::npos || model.find("pmos") != std::string::npos;
}

// Device name after "onoise_" and the kind letter with its dot
std::string device_path(const std::string& device)
{
    const std::size_t dot = device.find('.');
    return dot == std::string::npos ? device : device.substr(dot + 1);
}

}  // namespace

// ------------------------------------------------------------------------------
// Kicks and pin steps
// ------------------------------------------------------------------------------

Schedule read_schedule(const std::string& path)
{
    std::ifstream input = open_input(path);
    Schedule schedule;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> field = split_fields(line);
        if (field.empty())
            continue;
        const std::string where = path + ":" + std::to_string(number);
        if (field[0] == "kick" && field.size() == 3) {
            Kick kick;
            if (!parse_number(field[1], kick.time) || !parse_number(field[2], kick.charge) || kick.charge <= 0.0)
                throw ModelError(where + ": a kick needs a time and a positive charge");
            schedule.kicks.push_back(kick);
        } else if (field[0] == "step" && field.size() == 4) {
            PinStep step;
            step.pin = field[1];
            if (!parse_number(field[2], step.time) || !parse_number(field[3], step.current) || step.current == 0.0)
                throw ModelError(where + ": a step needs a time and a current");
            schedule.steps.push_back(step);
        } else if (field[0] != "end" || field.size() != 2) {
            throw ModelError(where + ": unreadable line '" + line + "'");
        }
    }
    if (schedule.kicks.empty())
        throw ModelError(path + ": no kicks");
    return schedule;
}

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& signal)
{
    if (time.size() != signal.size())
        throw ModelError("time and signal differ in length");
    std::vector<double> crossings;
    for (std::size_t k = 0; k + 1 < signal.size(); ++k)
        if (signal[k] < 0.0 && signal[k + 1] >= 0.0)
            crossings.push_back(time[k] - signal[k] * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]));
    return crossings;
}

std::vector<KickResponse> kick_responses(const std::vector<double>& crossings, const std::vector<Kick>& kicks,
                                         int fitted, double skip)
{
    const std::size_t count = static_cast<std::size_t>(fitted);
    std::vector<KickResponse> responses;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const Kick& kick = kicks[k];
        const std::size_t before =
            std::upper_bound(crossings.begin(), crossings.end(), kick.time) - crossings.begin();
        if (before < count)
            throw ModelError("fewer than " + std::to_string(fitted) + " crossings before the kick at " +
                             format_figure(kick.time) + " s");
        const auto [pre_start, cycle] = line_fit(crossings, before - count, count);
        const std::size_t after =
            std::upper_bound(crossings.begin(), crossings.end(), kick.time + skip * cycle) - crossings.begin();
        if (after + count > crossings.size())
            throw ModelError("fewer than " + std::to_string(fitted) + " crossings after the kick at " +
                             format_figure(kick.time) + " s");
        if (k + 1 < kicks.size() && crossings[after + count - 1] >= kicks[k + 1].time)
            throw ModelError("the kick at " + format_figure(kicks[k + 1].time) +
                             " s falls inside the fit of the one before");
        const auto [post_start, post_cycle] = line_fit(crossings, after, count);

        const double index = (kick.time - pre_start) / cycle;
        const double shift = (post_start + post_cycle * index) - (pre_start + cycle * index);
        KickResponse response;
        response.phase       = std::fmod((kick.time - crossings[before - 1]) / cycle, 1.0);
        response.sensitivity = -2.0 * M_PI * shift / cycle / kick.charge;
        response.charge      = kick.charge;
        responses.push_back(response);
    }
    return responses;
}

Isf isf_from_responses(const std::vector<KickResponse>& responses)
{
    if (responses.empty())
        throw ModelError("no kick responses");
    double smallest = responses.front().charge;
    for (const KickResponse& response : responses)
        smallest = std::min(smallest, response.charge);

    std::vector<std::pair<double, double>> points;
    for (const KickResponse& response : responses)
        if (response.charge < 1.001 * smallest)
            points.emplace_back(response.phase, response.sensitivity);
    if (points.size() < 4)
        throw ModelError("the ISF needs four or more kicks of the smallest charge, not " +
                         std::to_string(points.size()));
    std::sort(points.begin(), points.end());

    Isf isf;
    for (const auto& [phase, sensitivity] : points) {
        isf.phase.push_back(phase);
        isf.sensitivity.push_back(sensitivity);
        isf.peak = std::max(isf.peak, std::abs(sensitivity));
    }

    // Linear between kicks, the last joined to the first one cycle on
    double mean = 0.0, square = 0.0;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const std::size_t next = (k + 1) % points.size();
        const double width = next == 0 ? points[0].first + 1.0 - points[k].first
                                       : points[next].first - points[k].first;
        const double a = points[k].second, b = points[next].second;
        mean += width * (a + b) / 2.0;
        square += width * (a * a + a * b + b * b) / 3.0;
    }
    isf.dc  = mean;
    isf.rms = std::sqrt(square);
    return isf;
}

double isf_at(const Isf& isf, double phase)
{
    const std::size_t count = isf.phase.size();
    if (count == 0)
        throw ModelError("empty ISF");
    phase -= std::floor(phase);
    const std::size_t next = std::upper_bound(isf.phase.begin(), isf.phase.end(), phase) - isf.phase.begin();
    const std::size_t low  = (next + count - 1) % count;
    const std::size_t high = next % count;
    double from = isf.phase[low], to = isf.phase[high];
    if (next == 0)
        from -= 1.0;
    if (next == count)
        to += 1.0;
    if (to <= from)
        return isf.sensitivity[low];
    return isf.sensitivity[low] + (isf.sensitivity[high] - isf.sensitivity[low]) * (phase - from) / (to - from);
}

double isf_nonlinearity(const Isf& isf, const std::vector<KickResponse>& responses)
{
    if (isf.peak <= 0.0)
        throw ModelError("the ISF is zero everywhere");
    double smallest = responses.empty() ? 0.0 : responses.front().charge;
    for (const KickResponse& response : responses)
        smallest = std::min(smallest, response.charge);
    double worst = -1.0;
    for (const KickResponse& response : responses)
        if (response.charge > 1.5 * smallest)
            worst = std::max(worst, std::abs(response.sensitivity - isf_at(isf, response.phase)) / isf.peak);
    if (worst < 0.0)
        throw ModelError("no kick at a larger charge checks the ISF's linearity");
    return worst;
}

double pin_gain(const std::vector<double>& crossings, const PinStep& step, double before, double settle,
                double after)
{
    const double low  = frequency_between(crossings, step.time - before, step.time);
    const double high = frequency_between(crossings, step.time + settle, step.time + settle + after);
    return (high - low) / step.current;
}

// ------------------------------------------------------------------------------
// .noise tables and sources
// ------------------------------------------------------------------------------

NoiseTable read_noise_table(const std::string& path)
{
    std::ifstream input = open_input(path);
    std::string line;
    if (!std::getline(input, line))
        throw ModelError(path + ": empty");

    std::vector<std::string> names;
    for (const std::string& token : split_fields(line)) {
        const bool starts = token == "frequency" || token.rfind("onoise_", 0) == 0 || token.rfind("inoise_", 0) == 0;
        if (starts || names.empty())
            names.push_back(token);
        else
            names.back() += " " + token;
    }
    std::vector<std::vector<double>> columns(names.size());
    int number = 1;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> field = split_fields(line);
        if (field.empty())
            continue;
        if (field.size() != names.size())
            throw ModelError(path + ":" + std::to_string(number) + ": " + std::to_string(field.size()) +
                             " values for " + std::to_string(names.size()) + " names");
        for (std::size_t k = 0; k < field.size(); ++k) {
            double value = 0.0;
            if (!parse_number(field[k], value))
                throw ModelError(path + ":" + std::to_string(number) + ": '" + field[k] + "' is no number");
            columns[k].push_back(value);
        }
    }

    NoiseTable table;
    const std::set<std::string> known(names.begin(), names.end());
    for (std::size_t k = 0; k < names.size(); ++k) {
        const std::string& name = names[k];
        std::vector<double> power = columns[k];
        for (double& value : power)
            value *= value;
        if (name == "frequency") {
            if (table.frequency.empty())
                table.frequency = columns[k];
        } else if (name == "onoise_spectrum") {
            table.output = power;
        } else if (name == "inoise_spectrum") {
            table.input = power;
        } else if (name.rfind("onoise_", 0) == 0) {
            bool component = false;
            for (std::size_t at = name.find('_', 7); at != std::string::npos && !component; at = name.find('_', at + 1))
                component = known.count(name.substr(0, at)) != 0;
            if (!component)
                table.devices.emplace(name.substr(7), power);
        }
    }
    if (table.frequency.size() < 2 || table.output.empty() || table.input.empty())
        throw ModelError(path + ": needs frequency, onoise_spectrum and inoise_spectrum over two or more rows");
    for (std::size_t k = 1; k < table.frequency.size(); ++k)
        if (!(table.frequency[k] > table.frequency[k - 1]))
            throw ModelError(path + ": frequencies do not increase");
    if (table.devices.empty())
        throw ModelError(path + ": no device contributions");
    return table;
}

SourceRule parse_source_rule(const std::string& text)
{
    const std::size_t equals = text.find('=');
    const std::size_t colon  = text.rfind(':');
    if (equals == std::string::npos || equals == 0 || colon == std::string::npos || colon < equals)
        throw ModelError("source '" + text + "' is not name=prefix,...:kind");
    SourceRule rule;
    rule.name = text.substr(0, equals);
    std::stringstream prefixes(text.substr(equals + 1, colon - equals - 1));
    std::string prefix;
    while (std::getline(prefixes, prefix, ','))
        if (!prefix.empty())
            rule.prefixes.push_back(prefix);
    const std::string kind = text.substr(colon + 1);
    if (kind == "all")
        rule.kind = SourceRule::Kind::all;
    else if (kind == "mos")
        rule.kind = SourceRule::Kind::mos;
    else if (kind == "other")
        rule.kind = SourceRule::Kind::other;
    else
        throw ModelError("source '" + text + "' has kind '" + kind + "', not all, mos or other");
    if (rule.prefixes.empty())
        throw ModelError("source '" + text + "' names no instance");
    return rule;
}

bool rule_matches(const SourceRule& rule, const std::string& device)
{
    const std::string path = device_path(device);
    bool inside = false;
    for (const std::string& prefix : rule.prefixes)
        inside = inside || path.rfind(prefix + ".", 0) == 0;
    if (!inside)
        return false;
    switch (rule.kind) {
    case SourceRule::Kind::mos:   return is_mos(device);
    case SourceRule::Kind::other: return !is_mos(device);
    default:                      return true;
    }
}

std::vector<double> source_density(const NoiseTable& table, const SourceRule& rule, bool referred)
{
    std::vector<double> density(table.frequency.size(), 0.0);
    bool any = false;
    for (const auto& [device, power] : table.devices) {
        if (!rule_matches(rule, device))
            continue;
        any = true;
        for (std::size_t k = 0; k < density.size(); ++k)
            density[k] += power[k];
    }
    if (!any)
        throw ModelError("source '" + rule.name + "' matches no device");
    for (std::size_t k = 0; referred && k < density.size(); ++k) {
        if (!(table.output[k] > 0.0))
            throw ModelError("no output noise at " + format_figure(table.frequency[k]) + " Hz");
        density[k] *= table.input[k] / table.output[k];
    }
    return density;
}

std::vector<double> pin_frequency_density(const NoiseTable& tune, const NoiseTable& latch,
                                          const NoiseTable& difference, const SourceRule& rule,
                                          double tune_gain, double latch_gain)
{
    if (tune.frequency != latch.frequency || tune.frequency != difference.frequency)
        throw ModelError("the tuning pins' noise runs differ in frequency");
    std::set<std::string> devices;
    for (const NoiseTable* table : {&tune, &latch, &difference})
        for (const auto& entry : table->devices)
            if (rule_matches(rule, entry.first))
                devices.insert(entry.first);
    if (devices.empty())
        throw ModelError("source '" + rule.name + "' matches no device at the tuning pins");

    auto power = [](const NoiseTable& table, const std::string& device, std::size_t k) {
        const auto found = table.devices.find(device);
        return found == table.devices.end() ? 0.0 : found->second[k];
    };
    std::vector<double> density(tune.frequency.size(), 0.0);
    for (std::size_t k = 0; k < density.size(); ++k) {
        if (!(tune.output[k] > 0.0) || !(latch.output[k] > 0.0) || !(tune.input[k] > 0.0) || !(latch.input[k] > 0.0))
            throw ModelError("no noise at the tuning pins at " + format_figure(tune.frequency[k]) + " Hz");
        // pin impedances, real below the mirrors' poles
        const double tune_ohm  = std::sqrt(tune.output[k] / tune.input[k]);
        const double latch_ohm = std::sqrt(latch.output[k] / latch.input[k]);
        for (const std::string& device : devices) {
            const double at_tune  = power(tune, device, k);
            const double at_latch = power(latch, device, k);
            const double cross    = (at_tune + at_latch - power(difference, device, k)) / 2.0;
            const double value    = tune_gain * tune_gain * at_tune / (tune_ohm * tune_ohm) +
                                 latch_gain * latch_gain * at_latch / (latch_ohm * latch_ohm) +
                                 2.0 * tune_gain * latch_gain * cross / (tune_ohm * latch_ohm);
            density[k] += std::max(value, 0.0);
        }
    }
    return density;
}

double unmatched_share(const NoiseTable& table, const std::vector<SourceRule>& rules)
{
    double worst = 0.0;
    for (std::size_t k = 0; k < table.frequency.size(); ++k) {
        double left = 0.0, total = 0.0;
        for (const auto& [device, power] : table.devices) {
            bool matched = false;
            for (const SourceRule& rule : rules)
                matched = matched || rule_matches(rule, device);
            total += power[k];
            if (!matched)
                left += power[k];
        }
        if (total > 0.0)
            worst = std::max(worst, left / total);
    }
    return worst;
}

// ------------------------------------------------------------------------------
// Spectra, loop transfer and jitter
// ------------------------------------------------------------------------------

double density_at(const Spectrum& spectrum, double frequency)
{
    const std::vector<double>& f = spectrum.frequency;
    const std::vector<double>& d = spectrum.density;
    if (f.size() < 2 || f.size() != d.size())
        throw ModelError("a spectrum needs two or more points");
    if (frequency < f.front() || frequency > f.back())
        throw ModelError(format_figure(frequency) + " Hz lies outside the spectrum");
    std::size_t k = std::upper_bound(f.begin(), f.end(), frequency) - f.begin();
    k = std::min(std::max<std::size_t>(k, 1), f.size() - 1);
    if (d[k - 1] > 0.0 && d[k] > 0.0)
        return d[k - 1] * std::pow(d[k] / d[k - 1], std::log(frequency / f[k - 1]) / std::log(f[k] / f[k - 1]));
    return d[k - 1] + (d[k] - d[k - 1]) * (frequency - f[k - 1]) / (f[k] - f[k - 1]);
}

double integrate(const Spectrum& spectrum, double from, double to)
{
    const std::vector<double>& f = spectrum.frequency;
    if (f.size() < 2 || f.size() != spectrum.density.size())
        throw ModelError("a spectrum needs two or more points");
    if (!(from < to) || from < f.front() || to > f.back())
        throw ModelError("integral from " + format_figure(from) + " to " + format_figure(to) +
                         " Hz lies outside the spectrum");
    std::vector<double> edges{from};
    for (double point : f)
        if (point > from && point < to)
            edges.push_back(point);
    edges.push_back(to);

    double sum = 0.0;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        const double f0 = edges[k - 1], f1 = edges[k];
        const double d0 = density_at(spectrum, f0), d1 = density_at(spectrum, f1);
        if (d0 > 0.0 && d1 > 0.0) {
            const double slope = std::log(d1 / d0) / std::log(f1 / f0);
            sum += std::abs(slope + 1.0) < 1e-9 ? d0 * f0 * std::log(f1 / f0)
                                                : d0 * f0 / (slope + 1.0) * (std::pow(f1 / f0, slope + 1.0) - 1.0);
        } else {
            sum += (f1 - f0) * (d0 + d1) / 2.0;
        }
    }
    return sum;
}

double isf_phase_density(const Isf& isf, double node_density, double node_density_high, double offset)
{
    const double omega = 2.0 * M_PI * offset;
    return (isf.dc * isf.dc * node_density + (isf.rms * isf.rms - isf.dc * isf.dc) * node_density_high) /
           (omega * omega);
}

double fm_phase_density(double gain, double current_density, double offset)
{
    return gain * gain * current_density / (offset * offset);
}

namespace {

std::complex<double> open_loop(const LoopTransfer& loop, double frequency)
{
    if (!(loop.fref > 0.0) || !(loop.gain > 0.0) || !(loop.update > 0.0))
        throw ModelError("the loop needs a positive K, update and reference frequency");
    const double omega = 2.0 * M_PI * frequency / loop.fref;
    const std::complex<double> z1 = std::polar(1.0, -omega);
    return loop.gain * loop.update * std::polar(1.0, -omega * loop.latency) /
           ((1.0 - z1) * (1.0 - (1.0 - loop.update) * z1));
}

}  // namespace

double ring_transfer(const LoopTransfer& loop, double frequency)
{
    return std::norm(1.0 / (1.0 + open_loop(loop, frequency)));
}

double detector_transfer(const LoopTransfer& loop, double frequency)
{
    const std::complex<double> gain = open_loop(loop, frequency);
    return std::norm(gain / (1.0 + gain));
}

double jitter_from_phase(double phase_power, double output_frequency)
{
    if (!(phase_power >= 0.0) || !(output_frequency > 0.0))
        throw ModelError("jitter needs a phase power and an output frequency");
    return std::sqrt(phase_power) / (2.0 * M_PI * output_frequency);
}

const SourceShare& largest_source(const std::vector<SourceShare>& sources)
{
    if (sources.empty())
        throw ModelError("no sources to compare");
    const SourceShare* largest = &sources.front();
    for (const SourceShare& source : sources)
        if (source.power > largest->power)
            largest = &source;
    return *largest;
}

}  // namespace tulip
