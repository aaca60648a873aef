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
        inside = inside || path == prefix || path.rfind(prefix + ".", 0) == 0;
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

// ------------------------------------------------------------------------------
// Where each device acts
// ------------------------------------------------------------------------------

namespace {

struct Instance {
    std::string              name;
    std::vector<std::string> nodes;
    std::string              model;
};

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<Instance> read_subcircuit(const std::string& path, const std::string& cell)
{
    std::ifstream input = open_input(path);
    std::vector<std::string> lines;
    std::string line;
    bool inside = false, found = false;
    while (std::getline(input, line)) {
        const std::vector<std::string> field = split_fields(lower(line));
        if (field.empty() || field[0][0] == '*')
            continue;
        if (field[0] == ".subckt" && field.size() > 1 && field[1] == lower(cell)) {
            inside = found = true;
            continue;
        }
        if (!inside)
            continue;
        if (field[0] == ".ends")
            break;
        if (field[0] == "+" || field[0][0] == '+') {
            if (lines.empty())
                throw ModelError(path + ": continuation before any device of " + cell);
            lines.back() += " " + lower(line).substr(lower(line).find('+') + 1);
        } else {
            lines.push_back(lower(line));
        }
    }
    if (!found)
        throw ModelError(path + ": no subcircuit " + cell);

    // Plain capacitors, as the extraction writes its wire loads, carry no noise.
    std::vector<Instance> instances;
    for (const std::string& text : lines) {
        std::vector<std::string> field = split_fields(text);
        if (field.empty() || field[0][0] == '.' || field[0][0] == 'c')
            continue;
        while (!field.empty() && field.back().find('=') != std::string::npos)
            field.pop_back();
        if (field.size() < 3)
            throw ModelError(path + ": device line '" + text + "' has no nodes and model");
        Instance instance;
        instance.name  = field.front();
        instance.model = field.back();
        instance.nodes.assign(field.begin() + 1, field.end() - 1);
        instances.push_back(instance);
    }
    return instances;
}

bool is_ring_node(const std::string& node, char kind)
{
    return node.size() == 3 && node[0] == kind && node[1] >= '1' && node[1] <= '3' && (node[2] == 'p' || node[2] == 'n');
}

bool is_tail(const std::string& node)
{
    return node.size() == 2 && (node[0] == 't' || node[0] == 'l') && node[1] >= '1' && node[1] <= '3';
}

}  // namespace

std::vector<PlacedDevice> place_vco_devices(const std::string& netlist_path, const std::string& cell,
                                            const std::string& instance)
{
    const std::vector<Instance> devices = read_subcircuit(netlist_path, cell);
    auto kind_of = [](const Instance& device) {
        if (device.model.find("nmos") != std::string::npos || device.model.find("pmos") != std::string::npos)
            return 'm';
        if (device.model.find("npn") != std::string::npos)
            return 'q';
        if (device.model.rfind("cap", 0) == 0 || device.model == "cparasitic")
            return 'c';
        if (device.model == "rppd" || device.model == "rsil" || device.model == "rhigh" || device.name[0] == 'r')
            return 'r';
        return '?';
    };

    // Load node of each node: a collector node is its own stage's load node
    // through the level-shift diode, a bank node is the load node that its
    // capacitor hangs from, and an output follower's emitter follows its base.
    std::map<std::string, std::string> load;
    for (const char stage : {'1', '2', '3'})
        for (const char side : {'p', 'n'}) {
            const std::string a = std::string("a") + stage + side;
            load[a] = a;
            load[std::string("c") + stage + side] = a;
        }
    for (const Instance& device : devices) {
        if (kind_of(device) == 'c' && device.nodes.size() >= 2)
            for (int k = 0; k < 2; ++k)
                if (is_ring_node(device.nodes[k], 'a') && !load.count(device.nodes[1 - k]))
                    load[device.nodes[1 - k]] = device.nodes[k];
        if (kind_of(device) == 'q' && device.nodes.size() >= 3 && load.count(device.nodes[1]) &&
            !is_ring_node(device.nodes[2], 'e') && !is_tail(device.nodes[2]) && device.nodes[0] != device.nodes[1])
            load.emplace(device.nodes[2], load[device.nodes[1]]);
    }

    // Mirror gates: diode-connected MOS whose gate drives a tail
    std::set<std::string> gates;
    for (const Instance& device : devices)
        if (kind_of(device) == 'm' && device.nodes.size() >= 3 && device.nodes[1] != device.nodes[0] &&
            is_tail(device.nodes[0]))
            gates.insert(device.nodes[1]);

    std::vector<PlacedDevice> placed;
    for (const Instance& device : devices) {
        PlacedDevice place{instance + "." + device.name, "", ""};
        const std::vector<std::string>& node = device.nodes;
        double value = 0.0;
        if (device.name[0] == 'r' && parse_number(device.model, value) && value >= 1e12) {
            // The sign-off ties floating nodes of the extraction down through 1e15
            // ohm. Their noise is counted, read at the first stage's load node.
            placed.push_back({place.instance, "floating_ties", "a1n"});
            continue;
        }
        auto at_load = [&](std::size_t k) { return k < node.size() && load.count(node[k]); };
        switch (kind_of(device)) {
        case 'm':
            if (node.size() < 3)
                throw ModelError(netlist_path + ": " + device.name + " has fewer than three nodes");
            if (gates.count(node[1]) && node[0] == node[1])
                place = {place.instance, "mirror_inputs", "gate"};
            else if (gates.count(node[1]) && is_tail(node[0]))
                place = {place.instance, "mirror_outputs", node[0]};
            else if (at_load(0) || at_load(2))
                place = {place.instance, "bank", load[at_load(0) ? node[0] : node[2]]};
            else
                // The decoder reaches the ring only through the switches' gates. Its
                // share is read at the first stage's load node.
                place = {place.instance, "bank", "a1n"};
            break;
        case 'q':
            if (node.size() < 3)
                throw ModelError(netlist_path + ": " + device.name + " has fewer than three nodes");
            if (is_ring_node(node[2], 'e'))
                place = {place.instance, "ring", node[2]};
            else if (at_load(0))
                place = {place.instance, "ring", load[node[0]]};
            else if (at_load(1))
                place = {place.instance, "ring", load[node[1]]};
            break;
        case 'r':
        case 'c': {
            if (node.size() < 2)
                throw ModelError(netlist_path + ": " + device.name + " has fewer than two nodes");
            const bool gate_side = gates.count(node[0]) || gates.count(node[1]);
            const bool bank_side = (load.count(node[0]) && !is_ring_node(node[0], 'a') && !is_ring_node(node[0], 'c')) ||
                                   (load.count(node[1]) && !is_ring_node(node[1], 'a') && !is_ring_node(node[1], 'c'));
            if (gate_side && kind_of(device) == 'r')
                place = {place.instance, "pin_resistors", "gate"};
            else if (is_ring_node(node[0], 'e') || is_ring_node(node[1], 'e'))
                place = {place.instance, "ring", is_ring_node(node[0], 'e') ? node[0] : node[1]};
            else if (bank_side && kind_of(device) == 'c')
                place = {place.instance, "bank", load[load.count(node[0]) ? node[0] : node[1]]};
            else if (at_load(0) || at_load(1))
                place = {place.instance, "ring", load[at_load(0) ? node[0] : node[1]]};
            break;
        }
        default:
            break;
        }
        if (place.group.empty())
            throw ModelError(netlist_path + ": device " + device.name + " (" + device.model + ") of " + cell +
                             " has no place where its noise acts");
        placed.push_back(place);
    }
    return placed;
}

bool device_in(const std::string& device, const std::string& instance)
{
    const std::string path = device_path(device);
    return path == instance || path.rfind(instance + ".", 0) == 0;
}

std::vector<double> own_node_density(const std::map<std::string, NoiseTable>& runs,
                                     const std::vector<PlacedDevice>& devices)
{
    if (runs.empty())
        throw ModelError("no node runs");
    const std::vector<double>& frequency = runs.begin()->second.frequency;
    std::vector<double> density(frequency.size(), 0.0);
    for (const PlacedDevice& device : devices) {
        const auto run = runs.find(device.node);
        if (run == runs.end())
            throw ModelError("no run at node " + device.node + " for " + device.instance);
        const NoiseTable& table = run->second;
        if (table.frequency != frequency)
            throw ModelError("the run at node " + device.node + " differs in frequency");
        for (const auto& [name, power] : table.devices) {
            if (!device_in(name, device.instance))
                continue;
            for (std::size_t k = 0; k < density.size(); ++k) {
                if (!(table.output[k] > 0.0))
                    throw ModelError("no output noise at node " + device.node);
                density[k] += power[k] * table.input[k] / table.output[k];
            }
        }
    }
    return density;
}

std::vector<std::string> unassigned_devices(const NoiseTable& table, const std::vector<std::string>& instances,
                                            const std::vector<PlacedDevice>& placed,
                                            const std::vector<SourceRule>& rules)
{
    std::vector<std::string> wrong;
    for (const auto& entry : table.devices) {
        const std::string& device = entry.first;
        bool ip = false;
        for (const std::string& instance : instances)
            ip = ip || device_in(device, instance);
        if (!ip)
            continue;
        int holders = 0;
        for (const PlacedDevice& place : placed)
            holders += device_in(device, place.instance) ? 1 : 0;
        for (const SourceRule& rule : rules)
            holders += rule_matches(rule, device) ? 1 : 0;
        if (holders != 1)
            wrong.push_back(device + (holders == 0 ? " (in no source)" : " (in two sources)"));
    }
    return wrong;
}

// ------------------------------------------------------------------------------
// Sampled filter noise
// ------------------------------------------------------------------------------

double held_variance(double capacitance, double temperature)
{
    if (!(capacitance > 0.0) || !(temperature > -273.15))
        throw ModelError("a held sample needs a positive capacitance and a temperature above absolute zero");
    return 1.380649e-23 * (temperature + 273.15) / capacitance;
}

double master_error_variance(double master, double slave, double update)
{
    if (!(master >= 0.0) || !(slave >= 0.0) || !(update > 0.0) || update > 1.0)
        throw ModelError("a held sample needs variances of zero or more and an update in (0, 1]");
    return master + slave / (update * update);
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

double free_running_phase(const std::vector<Spectrum>& frequency_noise, double offset)
{
    if (frequency_noise.empty())
        throw ModelError("free-running phase: no source");
    double phase = 0.0;
    for (const Spectrum& spectrum : frequency_noise)
        phase += fm_phase_density(1.0, density_at(spectrum, offset), offset);
    return phase;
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

std::vector<double> integrated_shares(const std::vector<Spectrum>& spectra, double from, double to)
{
    std::vector<double> shares;
    double total = 0.0;
    for (const Spectrum& spectrum : spectra) {
        shares.push_back(integrate(spectrum, from, to));
        total += shares.back();
    }
    if (!(total > 0.0))
        throw ModelError("the spectra integrate to nothing");
    for (double& share : shares)
        share /= total;
    return shares;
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
