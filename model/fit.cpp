// ------------------------------------------------------------------------------
// fit.cpp  Loop model parameters fitted to the block benches
// ------------------------------------------------------------------------------
#include "fit.hpp"

#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

namespace tulip {

namespace {

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

class Reader {
public:
    Reader(const FitEntries& entries, const std::string& source)
        : entries_(entries), source_(source)
    {
    }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    double number(const std::string& key) const
    {
        const auto found = entries_.find(key);
        if (found == entries_.end())
            throw ModelError(source_ + ": " + key + " is missing");
        double value = 0.0;
        if (!parse_number(found->second, value))
            throw ModelError(source_ + ": " + key + " is not a number: '" + found->second + "'");
        return value;
    }

    double positive(const std::string& key) const
    {
        const double value = number(key);
        if (!(value > 0.0))
            throw ModelError(source_ + ": " + key + " must be positive");
        return value;
    }

    double within(const std::string& key, double low, double high) const
    {
        const double value = number(key);
        if (value < low || value > high)
            throw ModelError(source_ + ": " + key + " = " + format_figure(value) +
                             " lies outside " + format_figure(low) + " .. " +
                             format_figure(high));
        return value;
    }

    std::string text(const std::string& key) const
    {
        const auto found = entries_.find(key);
        if (found == entries_.end())
            throw ModelError(source_ + ": " + key + " is missing");
        return found->second;
    }

    const FitEntries&  entries() const { return entries_; }
    const std::string& source() const { return source_; }

private:
    const FitEntries&  entries_;
    const std::string& source_;
};

std::string code_key(const char* prefix, int code)
{
    return std::string(prefix) + std::to_string(code);
}

std::string curve_key(int index)
{
    const int hundredths = 5 + 10 * index;
    return std::string("vs_p") + (hundredths < 10 ? "0" : "") + std::to_string(hundredths);
}

std::string divider_key(const char* edge, int setting)
{
    return std::string("div_") + edge + "_p" + std::to_string(4 + setting) + "_ns";
}

// ------------------------------------------------------------------------------
// Ring table
// ------------------------------------------------------------------------------

std::map<int, std::vector<RingPoint>> parse_ring(const Reader& reader)
{
    static const std::regex pattern("ring_b([0-9]+)_p([0-9]+)_(v|hz)");
    std::map<int, std::map<int, RingPoint>> found;
    std::map<int, std::map<int, int>>       parts;
    for (const auto& [key, value] : reader.entries()) {
        std::smatch match;
        if (!std::regex_match(key, match, pattern)) {
            if (key.rfind("ring_", 0) == 0)
                throw ModelError(reader.source() + ": unknown ring key " + key);
            continue;
        }
        const int band  = std::stoi(match[1]);
        const int point = std::stoi(match[2]);
        if (band < 0 || band > 15)
            throw ModelError(reader.source() + ": band " + std::to_string(band) +
                             " is outside 0 .. 15");
        RingPoint& entry = found[band][point];
        if (match[3] == "v") {
            entry.vctrl = reader.number(key);
            parts[band][point] |= 1;
        } else {
            entry.frequency = reader.positive(key);
            parts[band][point] |= 2;
        }
    }
    if (found.empty())
        throw ModelError(reader.source() + ": no ring points");

    std::map<int, std::vector<RingPoint>> ring;
    for (const auto& [band, points] : found) {
        std::vector<RingPoint> list;
        for (const auto& [index, point] : points) {
            if (parts[band][index] != 3)
                throw ModelError(reader.source() + ": ring point b" + std::to_string(band) + "_p" +
                                 std::to_string(index) + " lacks its voltage or frequency");
            list.push_back(point);
        }
        std::sort(list.begin(), list.end(),
                  [](const RingPoint& a, const RingPoint& b) { return a.vctrl < b.vctrl; });
        if (list.size() < 3)
            throw ModelError(reader.source() + ": band " + std::to_string(band) +
                             " has fewer than three control points");
        for (std::size_t i = 1; i < list.size(); ++i)
            if (!(list[i].vctrl > list[i - 1].vctrl + 1e-6))
                throw ModelError(reader.source() + ": band " + std::to_string(band) +
                                 " repeats a control voltage");
        ring[band] = list;
    }
    return ring;
}

}  // namespace

double curve_phase(int index)
{
    return M_PI * (0.05 + 0.1 * index);
}

// ------------------------------------------------------------------------------
// Key = value files
// ------------------------------------------------------------------------------

FitEntries read_entries(std::istream& input, const std::string& source)
{
    static const std::regex key_pattern("[A-Za-z][A-Za-z0-9_]*");
    FitEntries entries;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::string body = trimmed(line.substr(0, line.find('#')));
        if (body.empty())
            continue;
        const auto equals = body.find('=');
        const std::string where = source + ":" + std::to_string(number);
        if (equals == std::string::npos)
            throw ModelError(where + ": no '=' in '" + body + "'");
        const std::string key   = trimmed(body.substr(0, equals));
        const std::string value = trimmed(body.substr(equals + 1));
        if (!std::regex_match(key, key_pattern))
            throw ModelError(where + ": bad key '" + key + "'");
        if (value.empty() || value.find_first_of(" \t=") != std::string::npos)
            throw ModelError(where + ": bad value for " + key);
        if (!entries.emplace(key, value).second)
            throw ModelError(where + ": " + key + " is given twice");
    }
    if (input.bad())
        throw ModelError(source + ": read error");
    return entries;
}

FitEntries read_entries_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError(path + ": cannot open");
    return read_entries(input, path);
}

// ------------------------------------------------------------------------------
// Fit
// ------------------------------------------------------------------------------

LoopFit parse_fit(const FitEntries& entries, const std::string& source, bool need_master)
{
    const Reader reader(entries, source);
    LoopFit fit;

    fit.corner   = reader.text("corner");
    fit.vdd      = reader.within("vdd_v", 0.9, 1.5);
    fit.fref     = reader.within("fref_hz", 1e6, 1e9);
    fit.tune_delay = 1e-9 * reader.within("tune_delay_ns", 0.0, 5.0);
    fit.tune_tau   = 1e-9 * reader.within("tune_tau_ns", 0.0, 50.0);
    fit.hold_tau = 1e-9 * reader.within("hold_tau_ns", 0.0, 50.0);
    fit.ring     = parse_ring(reader);

    const double period = 1.0 / fit.fref;
    FilterFit& filter = fit.filter;
    filter.r1c1       = 1e-9 * reader.positive("r1c1_ns");
    filter.phi1_width = 1e-9 * reader.positive("phi1_ns");
    filter.phi1_end   = 1e-9 * reader.number("phi1_end_ns");
    filter.phi2_width = 1e-9 * reader.positive("phi2_ns");
    filter.memory     = 0.01 * reader.within("memory_pct", 0.0, 100.0);
    if (filter.phi1_width + filter.phi2_width >= period)
        throw ModelError(source + ": phi1 and phi2 do not fit in one reference period");
    for (int code = 0; code < trim_codes; ++code) {
        filter.update[code] = reader.within(code_key("update_c", code), 0.0, 1.0);
        if (reader.has(code_key("share_c", code)))
            filter.share[code] = 0.01 * reader.within(code_key("share_c", code), 0.0, 100.0);
        if (!(filter.update[code] > 0.0))
            throw ModelError(source + ": " + code_key("update_c", code) + " must be positive");
    }
    for (int index = 0; index < curve_points; ++index)
        filter.curve[index] = reader.within(curve_key(index), 0.0, fit.vdd);
    filter.vlo  = reader.within("vlo_v", 0.0, fit.vdd);
    filter.vmid = reader.within("vmid_v", 0.0, fit.vdd);
    filter.vhi  = reader.within("vhi_v", 0.0, fit.vdd);
    if (!(filter.vlo < filter.vmid && filter.vmid < filter.vhi))
        throw ModelError(source + ": vlo_v, vmid_v and vhi_v must ascend");

    for (int setting = 0; setting < divide_settings; ++setting) {
        fit.divider_rise[setting] = 1e-9 * reader.within(divider_key("rise", setting), 0.0, 20.0);
        fit.divider_fall[setting] = 1e-9 * reader.within(divider_key("fall", setting), 0.0, 20.0);
    }

    const bool any_master = reader.has("master_tau_charge_ns") ||
                            reader.has("master_tau_discharge_ns") ||
                            reader.has("master_xor_delay_ns");
    if (need_master || any_master) {
        fit.has_master = true;
        fit.master.tau_charge    = 1e-9 * reader.positive("master_tau_charge_ns");
        fit.master.tau_discharge = 1e-9 * reader.positive("master_tau_discharge_ns");
        fit.master.xor_delay     = 1e-9 * reader.within("master_xor_delay_ns", 0.0, 5.0);
        fit.master.high_drop     = 1e-3 * reader.within("master_high_drop_mv", -500.0, 500.0);
        fit.master.low_rise      = 1e-3 * reader.within("master_low_rise_mv", -500.0, 500.0);
        fit.master.rms_error     = 1e-3 * reader.within("master_fit_rms_mv", 0.0, 1000.0);
    }
    return fit;
}

LoopFit read_fit_file(const std::string& path)
{
    return parse_fit(read_entries_file(path), path, true);
}

void write_fit(std::ostream& output, const LoopFit& fit)
{
    auto line = [&](const std::string& key, double value) {
        output << key << " = " << format_figure(value, 9) << '\n';
    };
    const FilterFit& filter = fit.filter;

    output << "corner = " << fit.corner << '\n';
    line("vdd_v", fit.vdd);
    line("fref_hz", fit.fref);
    line("tune_delay_ns", 1e9 * fit.tune_delay);
    line("tune_tau_ns", 1e9 * fit.tune_tau);
    line("hold_tau_ns", 1e9 * fit.hold_tau);

    output << "\n# ring\n";
    for (const auto& [band, points] : fit.ring)
        for (std::size_t i = 0; i < points.size(); ++i) {
            const std::string stem = "ring_b" + std::to_string(band) + "_p" + std::to_string(i);
            line(stem + "_v", points[i].vctrl);
            line(stem + "_hz", points[i].frequency);
        }

    output << "\n# filter\n";
    line("r1c1_ns", 1e9 * filter.r1c1);
    line("phi1_ns", 1e9 * filter.phi1_width);
    line("phi1_end_ns", 1e9 * filter.phi1_end);
    line("phi2_ns", 1e9 * filter.phi2_width);
    line("memory_pct", 100.0 * filter.memory);
    for (int code = 0; code < trim_codes; ++code)
        line(code_key("update_c", code), filter.update[code]);
    for (int index = 0; index < curve_points; ++index)
        line(curve_key(index), filter.curve[index]);
    line("vlo_v", filter.vlo);
    line("vmid_v", filter.vmid);
    line("vhi_v", filter.vhi);

    output << "\n# divider\n";
    for (int setting = 0; setting < divide_settings; ++setting) {
        line(divider_key("rise", setting), 1e9 * fit.divider_rise[setting]);
        line(divider_key("fall", setting), 1e9 * fit.divider_fall[setting]);
    }

    if (fit.has_master) {
        output << "\n# master, fitted to the sampled curve\n";
        line("master_tau_charge_ns", 1e9 * fit.master.tau_charge);
        line("master_tau_discharge_ns", 1e9 * fit.master.tau_discharge);
        line("master_xor_delay_ns", 1e9 * fit.master.xor_delay);
        line("master_high_drop_mv", 1e3 * fit.master.high_drop);
        line("master_low_rise_mv", 1e3 * fit.master.low_rise);
        line("master_fit_rms_mv", 1e3 * fit.master.rms_error);
    }
}

}  // namespace tulip
