// ------------------------------------------------------------------------------
// loop_analysis.cpp  Lock, small-step response, band search and trim map
// ------------------------------------------------------------------------------
#include "loop_analysis.hpp"

#include "text.hpp"

#include <algorithm>
#include <array>
#include <map>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

namespace tulip {

namespace {

constexpr int settle_periods      = 400;
constexpr int open_loop_periods   = 24;
constexpr int closed_loop_periods = 300;

const int settings[divide_settings] = {16, 20, 24, 28};

std::vector<double> fb_edges(LoopModel model, const Controls& controls, int periods)
{
    std::vector<double> edges;
    for (int k = 0; k < periods; ++k) {
        model.run(controls, 1);
        const auto& rise = model.record().fb_rise;
        edges.insert(edges.end(), rise.begin(), rise.end());
    }
    return edges;
}

}  // namespace

int divide_ratio(int div_sel)
{
    return 4 * (4 + div_sel);
}

// ------------------------------------------------------------------------------
// Locked loop and its responses
// ------------------------------------------------------------------------------

Lock lock_point(const LoopFit& fit, const Controls& controls)
{
    const RingTable ring(fit.ring);
    Lock lock;
    lock.vctrl = ring.vctrl_for(controls.band, divide_ratio(controls.div_sel) * fit.fref);
    lock.phase = lock_phase(master_parameters(fit, fit.master), lock.vctrl);
    return lock;
}

LoopModel locked_model(const LoopFit& fit, const Controls& controls, const Lock& lock)
{
    LoopModel model(fit);
    model.set_ring_scale(lock.scale);
    model.preset_lock(controls, lock.vctrl, lock.phase);
    model.run(controls, settle_periods);

    // Settled means one fb edge a period at a fixed offset from ref.
    double first = 0.0;
    for (int k = 0; k < 10; ++k) {
        model.run(controls, 1);
        const PeriodRecord& record = model.record();
        if (record.fb_rise.size() != 1)
            throw ModelError("the loop did not settle at band " + std::to_string(controls.band) +
                             ": " + std::to_string(record.fb_rise.size()) + " fb edges a period");
        // The preset phase comes from the sampled curve of a 50 % fb, so unequal divider
        // delays for the two fb edges move the settled phase a little. A loop that settles
        // on the other slope of the XOR lands far from it.
        const double offset = record.fb_rise.front() - record.start;
        const double expected = lock.phase / (2.0 * M_PI) * model.period();
        if (std::abs(std::remainder(offset - expected, model.period())) > 0.05 * model.period())
            throw ModelError("the loop at band " + std::to_string(controls.band) + " settled " +
                             format_figure(offset * 1e9, 4) + " ns after ref instead of " +
                             format_figure(expected * 1e9, 4) + " ns");
        if (k == 0)
            first = offset;
        else if (std::abs(offset - first) > 1e-7 * model.period())
            throw ModelError("the loop did not settle at band " + std::to_string(controls.band));
    }
    return model;
}

// K = 2 pi s Kpd, with Kpd the slope of one phi1 from the start that the memory leaves at
// this lock point. The memory itself feeds vctrl, not the phase, back into the sample.
double formula_gain(const LoopModel& model, int band, double vctrl)
{
    const MasterParameters& master = model.master();
    const double phase = lock_phase(master, vctrl);
    const double start = master.vmid + master.memory * (vctrl - master.vmid);
    const double step  = 1e-4;
    const double slope = (master_after_phi1(master, phase + step, start) -
                          master_after_phi1(master, phase - step, start)) / (2.0 * step);
    return 2.0 * M_PI * model.ring().gain(band, vctrl) * slope;
}

OpenLoop measure_open_loop(const LoopModel& locked, const Controls& controls)
{
    const double delta = 2e-4;
    const FilterFit& filter = locked.fit().filter;
    const double sample_offset =
        filter.phi1_end - locked.period() * std::floor(filter.phi1_end / locked.period());
    const bool sample_first = sample_offset < locked.share_offset();

    auto samples = [&](double step) {
        LoopModel model = locked;
        model.step_slave(step);
        std::vector<double> values;
        for (int k = 0; k <= open_loop_periods; ++k) {
            model.run(controls, 1);
            if (k == 0 && sample_first)
                continue;
            if (!model.record().sampled)
                throw ModelError("a period of the open-loop run took no sample");
            values.push_back(model.record().sample);
        }
        return values;
    };
    const std::vector<double> up   = samples(delta);
    const std::vector<double> down = samples(-delta);

    std::vector<double> response = {0.0};
    for (std::size_t k = 0; k < up.size() && k < down.size(); ++k)
        response.push_back((up[k] - down[k]) / (2.0 * delta));
    return open_loop_from_step(response);
}

Closed measure_closed_loop(const LoopModel& locked, const Controls& controls)
{
    const double step = 1e-3 * locked.period();
    auto run = [&](double shift) {
        LoopModel model = locked;
        model.set_bank(controls.trim);
        model.shift_reference(shift);
        return fb_edges(model, controls, closed_loop_periods);
    };
    const std::vector<double> later   = run(step);
    const std::vector<double> earlier = run(-step);
    if (later.size() != earlier.size())
        throw ModelError("the closed-loop step runs gave different fb edge counts");
    std::vector<double> response;
    for (std::size_t k = 0; k < later.size(); ++k)
        response.push_back(0.5 * (later[k] - earlier[k]));
    return closed_from_step(response, step, locked.fit().fref);
}

std::vector<StepSample> reference_step(const LoopModel& locked, const Controls& controls,
                                       double step_ui, int periods)
{
    LoopModel model = locked;
    model.run(controls, 1);
    if (model.record().fb_rise.size() != 1)
        throw ModelError("the locked loop has no single fb edge a period");
    const double offset = model.record().fb_rise.front() - model.record().start;

    // The shift moves the end of the next period, so the reference edges from there
    // on are the stepped ones.
    model.shift_reference(step_ui * model.period());
    model.run(controls, 1);

    std::vector<double> starts, edges;
    std::vector<long>   cycles;
    for (int k = 0; k < periods + 2; ++k) {
        model.run(controls, 1);
        const PeriodRecord& record = model.record();
        starts.push_back(record.start);
        cycles.push_back(record.ring_cycles);
        edges.insert(edges.end(), record.fb_rise.begin(), record.fb_rise.end());
    }
    std::vector<StepSample> samples;
    for (int k = 0; k < periods; ++k) {
        if (static_cast<std::size_t>(k) >= edges.size())
            throw ModelError("the step run lost fb edges");
        samples.push_back({edges[k] - starts[k] - offset, cycles[k]});
    }
    return samples;
}

LoopStepFit fitted_step(const LoopModel& locked, const Controls& controls, double step_ui,
                        int periods)
{
    // Half the difference of the mirrored steps, as the bench takes it from the transistors
    const std::vector<StepSample> later   = reference_step(locked, controls, step_ui, periods);
    const std::vector<StepSample> earlier = reference_step(locked, controls, -step_ui, periods);
    std::vector<double> errors;
    for (std::size_t k = 0; k < later.size() && k < earlier.size(); ++k)
        errors.push_back(0.5 * (later[k].error - earlier[k].error));
    return fit_loop_step(errors, step_ui * locked.period(),
                         locked.fit().filter.update[controls.trim]);
}

// ------------------------------------------------------------------------------
// Band search and band table
// ------------------------------------------------------------------------------

double window_count(double frequency, double fref, int cycles)
{
    return frequency * cycles / (2.0 * fref);
}

LockRange lock_range(const LoopFit& fit, const RingTable& ring, int band)
{
    const double guard = 2.0 * 2.0 * fit.fref / 32.0;     // two counts, in Hz
    LockRange range;
    range.low  = ring.vctrl_for(band, ring.frequency(band, fit.filter.vlo) + guard);
    range.high = ring.vctrl_for(band, ring.frequency(band, fit.filter.vhi) - guard);
    if (!(range.low < range.high))
        throw ModelError("band " + std::to_string(band) + " spans fewer than four counts");
    return range;
}

long window_counts(double frequency, double fref, int cycles)
{
    return std::lround(window_count(frequency, fref, cycles));
}

BandTable band_table(const LoopFit& fit, double scale)
{
    const RingTable ring(fit.ring);
    BandTable table;
    for (int band = 0; band < 16; ++band) {
        if (!ring.has(band))
            throw ModelError("the ring table has no band " + std::to_string(band));
        table.exact_low.push_back(window_count(scale * ring.frequency(band, fit.filter.vlo), fit.fref, 32));
        table.exact_high.push_back(window_count(scale * ring.frequency(band, fit.filter.vhi), fit.fref, 32));
        table.low.push_back(std::lround(table.exact_low.back()));
        table.high.push_back(std::lround(table.exact_high.back()));
    }
    return table;
}

BandCheck check_band(const BandTable& table, int band, int measured, long live, long target,
                     int guard)
{
    const long long sum = table.low.at(measured) + table.high.at(measured);
    BandCheck check;
    check.low    = 2LL * table.low.at(band) * live;
    check.high   = 2LL * table.high.at(band) * live;
    check.target = sum * target;
    const bool valid = sum != 0 && live != 0 && table.low.at(band) != 0 &&
                       table.high.at(band) > table.low.at(band);
    check.in_range = valid && check.low + sum * guard <= check.target &&
                     check.target + sum * guard <= check.high;
    // as the logic judges a band whose guards both miss: its scaled or its stored range, one
    // count wider
    const bool scaled_inside = check.low - sum <= check.target && check.target <= check.high + sum;
    const bool stored_inside = table.low.at(band) - 1 <= target && target <= table.high.at(band) + 1;
    check.inside = valid && (scaled_inside || stored_inside);
    check.margin = std::min(check.target - check.low, check.high - check.target);
    return check;
}

Search search_band(const LoopFit& fit, int div_sel, double scale)
{
    return search_band(fit, band_table(fit, scale), div_sel, scale);
}

namespace {

enum class Rounding { nearest, down, up };

Search finish_search(const BandTable& table, Search search)
{
    // The chosen band, then its neighbour on the target's side. Where both miss their
    // guards, the one whose scaled range holds the target with more room is taken.
    int band = search.band;
    BandCheck chosen = check_band(table, band, search.measured, search.live, search.target);
    if (!chosen.in_range) {
        const bool above = 2 * chosen.target > chosen.low + chosen.high;
        const int  next  = above ? band + 1 : band - 1;
        if (next >= 0 && next < 16) {
            const BandCheck neighbour = check_band(table, next, search.measured, search.live, search.target);
            const bool take = neighbour.in_range ||
                              (!chosen.inside && neighbour.inside) ||
                              (chosen.inside && neighbour.inside && neighbour.margin > chosen.margin);
            if (take) {
                band   = next;
                chosen = neighbour;
                search.neighbour = true;
            }
        }
    }
    search.band     = band;
    search.in_range = chosen.in_range || chosen.inside;
    search.low      = table.low[band];
    search.high     = table.high[band];
    search.point_numerator   = chosen.target - chosen.low;
    search.point_denominator = chosen.high - chosen.low;
    return search;
}

// The search steps with each count rounded as rounding[step] says, up to the band that
// goes to the range check
Search search_counted(const LoopFit& fit, const RingTable& ring, int div_sel, double scale,
                      const Rounding rounding[4])
{
    const int  divide = divide_ratio(div_sel);
    const long target = 16L * divide;

    // Three 16-cycle steps and a 32-cycle step at Vmid. A step clears its bit when the
    // count exceeds the target by half a band step, 8N + N/4 or 16N + N/2.
    Search search;
    search.target = target;
    int band = 8;
    int step = 0;
    for (int bit = 8; bit >= 1; bit /= 2, ++step) {
        const bool   last  = bit == 1;
        const long   limit = last ? target + divide / 2 : target / 2 + divide / 4;
        const double exact = window_count(scale * ring.frequency(band, fit.filter.vmid), fit.fref,
                                          last ? 32 : 16);
        const long live = rounding[step] == Rounding::nearest ? std::lround(exact)
                          : rounding[step] == Rounding::down  ? static_cast<long>(std::floor(exact))
                                                              : static_cast<long>(std::ceil(exact));
        if (last) {
            search.measured = band;
            search.live     = live;
        }
        if (live > limit)
            band &= ~bit;
        if (!last)
            band |= bit / 2;
    }
    search.band = band;
    return search;
}

}  // namespace

Search search_band(const LoopFit& fit, const BandTable& table, int div_sel, double scale)
{
    const Rounding nearest[4] = {Rounding::nearest, Rounding::nearest, Rounding::nearest,
                                 Rounding::nearest};
    return finish_search(table, search_counted(fit, RingTable(fit.ring), div_sel, scale, nearest));
}

std::vector<Search> search_ends(const LoopFit& fit, const BandTable& table, int div_sel,
                                double scale)
{
    const RingTable ring(fit.ring);
    std::vector<Search> paths;
    for (int mask = -1; mask < 16; ++mask) {
        Rounding rounding[4];
        for (int step = 0; step < 4; ++step)
            rounding[step] = mask < 0 ? Rounding::nearest
                             : (mask >> step) & 1 ? Rounding::up : Rounding::down;
        paths.push_back(search_counted(fit, ring, div_sel, scale, rounding));
    }

    std::vector<Search> ends;
    auto add = [&](const Search& search) {
        const bool seen = std::any_of(ends.begin(), ends.end(), [&](const Search& other) {
            return other.band == search.band && other.in_range == search.in_range &&
                   other.measured == search.measured && other.live == search.live &&
                   other.low == search.low && other.high == search.high;
        });
        if (!seen)
            ends.push_back(search);
    };
    for (const Search& path : paths) {
        add(finish_search(table, path));

        // Entries that the check reads and whose exact count lies between two whole counts
        std::vector<std::pair<std::vector<long>*, std::size_t>> loose;
        BandTable varied = table;
        const bool exact = table.exact_low.size() == table.low.size() &&
                           table.exact_high.size() == table.high.size();
        for (int band : {path.band - 1, path.band, path.band + 1, path.measured}) {
            if (!exact || band < 0 || band >= static_cast<int>(table.low.size()))
                continue;
            const std::size_t at = static_cast<std::size_t>(band);
            for (auto [entries, counts] : {std::make_pair(&varied.low, &table.exact_low),
                                           std::make_pair(&varied.high, &table.exact_high)}) {
                const auto item = std::make_pair(entries, at);
                if (std::floor((*counts)[at]) != std::ceil((*counts)[at]) &&
                    std::find(loose.begin(), loose.end(), item) == loose.end())
                    loose.push_back(item);
            }
        }
        for (unsigned mask = 0; mask < (1u << loose.size()); ++mask) {
            for (std::size_t i = 0; i < loose.size(); ++i) {
                const auto& [entries, at] = loose[i];
                const double count = (entries == &varied.low ? table.exact_low : table.exact_high)[at];
                (*entries)[at] = static_cast<long>((mask >> i) & 1 ? std::ceil(count) : std::floor(count));
            }
            add(finish_search(varied, path));
        }
    }
    return ends;
}

// ------------------------------------------------------------------------------
// Trim map
// ------------------------------------------------------------------------------

int trim_code(const TrimMap& map, double low, double high, double target)
{
    const double span = high - low;
    const double sum  = high + low;
    std::size_t gain_bin = 0;
    for (int bound : map.gain_bounds)
        if (2048.0 * span >= bound * sum)
            ++gain_bin;
    std::size_t point_bin = 0;
    for (int bound : map.point_bounds)
        if (16.0 * (target - low) >= bound * span)
            ++point_bin;
    if (point_bin >= map.codes.size() || gain_bin >= map.codes[point_bin].size())
        throw ModelError("the trim map has no code for its own bin");
    return map.codes[point_bin][gain_bin];
}

// The logic's form: span and sum of the chosen band's entries, the lock point as the
// scaled numerator over the scaled denominator
int trim_code(const TrimMap& map, const Search& search)
{
    const long long span = search.high - search.low;
    const long long sum  = search.high + search.low;
    std::size_t gain_bin = 0;
    for (int bound : map.gain_bounds)
        if (2048LL * span >= bound * sum)
            ++gain_bin;
    std::size_t point_bin = 0;
    for (int bound : map.point_bounds)
        if (16LL * search.point_numerator >= bound * search.point_denominator)
            ++point_bin;
    if (point_bin >= map.codes.size() || gain_bin >= map.codes[point_bin].size())
        throw ModelError("the trim map has no code for its own bin");
    return map.codes[point_bin][gain_bin];
}

TrimMap read_trim_map(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError(path + ": cannot open");
    static const std::regex bins("\\s*localparam\\s+int\\s+TRIM_(GAIN|POINT)_BINS\\s*=\\s*([0-9]+)\\s*;.*");
    static const std::regex bound("\\s*([0-9]+)\\s*:\\s*trim_(gain|point)_bound\\s*=\\s*[0-9]+'d([0-9]+)\\s*;.*");
    static const std::regex code("\\s*\\{\\s*2'd([0-9]+)\\s*,\\s*3'd([0-9]+)\\s*\\}\\s*:\\s*trim_code\\s*=\\s*3'd([0-9]+)\\s*;.*");
    static const std::regex tolerance("// Gain estimate error tolerated: (?:at least )?([0-9.]+) %.*");

    int gain_bins = 0, point_bins = 0;
    std::map<int, int> gain_bounds, point_bounds;
    std::map<std::pair<int, int>, int> codes;
    TrimMap map;
    std::string line;
    while (std::getline(input, line)) {
        std::smatch match;
        if (std::regex_match(line, match, bins)) {
            (match[1] == "GAIN" ? gain_bins : point_bins) = std::stoi(match[2]);
        } else if (std::regex_match(line, match, bound)) {
            (match[2] == "gain" ? gain_bounds : point_bounds)[std::stoi(match[1])] = std::stoi(match[3]);
        } else if (std::regex_match(line, match, code)) {
            codes[{std::stoi(match[1]), std::stoi(match[2])}] = std::stoi(match[3]);
        } else if (std::regex_match(line, match, tolerance)) {
            map.tolerance = 0.01 * std::stod(match[1]);
        }
    }
    if (gain_bins < 1 || point_bins < 1 || gain_bins > 8 || point_bins > 4)
        throw ModelError(path + ": TRIM_GAIN_BINS or TRIM_POINT_BINS is missing or out of range");
    for (int i = 0; i + 1 < gain_bins; ++i) {
        if (!gain_bounds.count(i))
            throw ModelError(path + ": gain bound " + std::to_string(i) + " is missing");
        map.gain_bounds.push_back(gain_bounds[i]);
    }
    for (int i = 0; i + 1 < point_bins; ++i) {
        if (!point_bounds.count(i))
            throw ModelError(path + ": point bound " + std::to_string(i) + " is missing");
        map.point_bounds.push_back(point_bounds[i]);
    }
    for (int point = 0; point < point_bins; ++point) {
        map.codes.emplace_back();
        for (int gain = 0; gain < gain_bins; ++gain) {
            const auto found = codes.find({point, gain});
            if (found == codes.end() || found->second > 7)
                throw ModelError(path + ": no valid code for point bin " + std::to_string(point) +
                                 " and gain bin " + std::to_string(gain));
            map.codes.back().push_back(found->second);
        }
    }
    return map;
}

void write_trim_map(std::ostream& output, const TrimMap& map, const std::string& origin)
{
    const int gain_bins  = static_cast<int>(map.gain_bounds.size()) + 1;
    const int point_bins = static_cast<int>(map.point_bounds.size()) + 1;
    char line[160];

    output << "// ------------------------------------------------------------------------------\n"
              "// trim_map.svh  Slave bank code by band gain and lock point\n"
              "// ------------------------------------------------------------------------------\n"
              "// Generated by build/bin/loopmodel trim-map (model/loop_analysis.cpp), never by hand.\n";
    output << "// " << origin << "\n";
    // The tolerance search stops at 50 %, so a map that reaches it tolerates at least that.
    std::snprintf(line, sizeof line, "// Gain estimate error tolerated: %s%.1f %%\n",
                  map.tolerance >= 0.499 ? "at least " : "", 100.0 * map.tolerance);
    output << line << '\n';

    output << "localparam int TRIM_GAIN_BINS  = " << gain_bins << ";\n";
    output << "localparam int TRIM_POINT_BINS = " << point_bins << ";\n\n";

    output << "// Gain bounds, band span over its mid count, in 1/1024\n"
              "function automatic logic [9:0] trim_gain_bound(input int index);\n"
              "    case (index)\n";
    for (int i = 0; i + 1 < gain_bins; ++i) {
        std::snprintf(line, sizeof line, "        %d:       trim_gain_bound = 10'd%d;\n", i,
                      map.gain_bounds[i]);
        output << line;
    }
    output << "        default: trim_gain_bound = 10'd1023;\n"
              "    endcase\n"
              "endfunction\n\n";

    output << "// Lock point bounds, 16N above the Vlo count as a share of the span, in 1/16\n"
              "function automatic logic [4:0] trim_point_bound(input int index);\n"
              "    case (index)\n";
    for (int i = 0; i + 1 < point_bins; ++i) {
        std::snprintf(line, sizeof line, "        %d:       trim_point_bound = 5'd%d;\n", i,
                      map.point_bounds[i]);
        output << line;
    }
    output << "        default: trim_point_bound = 5'd16;\n"
              "    endcase\n"
              "endfunction\n\n";

    output << "// Code by lock point bin and gain bin\n"
              "function automatic logic [2:0] trim_code(input logic [1:0] point_bin, input logic [2:0] gain_bin);\n"
              "    case ({point_bin, gain_bin})\n";
    for (int point = 0; point < point_bins; ++point)
        for (int gain = 0; gain < gain_bins; ++gain) {
            std::snprintf(line, sizeof line, "        {2'd%d, 3'd%d}: trim_code = 3'd%d;\n", point,
                          gain, map.codes[point][gain]);
            output << line;
        }
    std::snprintf(line, sizeof line, "        default:      trim_code = 3'd%d;\n",
                  map.codes[0][gain_bins / 2]);
    output << line;
    output << "    endcase\n"
              "endfunction\n";
}

std::vector<TrimPoint> trim_population(const LoopFit& fit, int lock_points)
{
    const RingTable ring(fit.ring);
    const FilterFit& filter = fit.filter;
    const MasterParameters master = master_parameters(fit, fit.master);
    std::vector<TrimPoint> points;

    for (int band : ring.bands()) {
        const double low  = ring.frequency(band, filter.vlo);
        const double high = ring.frequency(band, filter.vhi);
        const LockRange range = lock_range(fit, ring, band);
        for (int j = 0; j < lock_points; ++j) {
            // Lock points spread over the range that the band check lets through
            const double share = lock_points > 1 ? static_cast<double>(j) / (lock_points - 1) : 0.5;
            TrimPoint point;
            point.corner = fit.corner;
            point.band   = band;
            point.vctrl  = range.low + share * (range.high - range.low);
            point.width  = (high - low) / (0.5 * (high + low));
            point.span   = window_count(high, fit.fref, 32) - window_count(low, fit.fref, 32);
            const double frequency = ring.frequency(band, point.vctrl);
            point.point = (frequency - low) / (high - low);

            int div_sel = 0;
            for (int i = 1; i < divide_settings; ++i)
                if (std::abs(settings[i] * fit.fref - frequency) <
                    std::abs(settings[div_sel] * fit.fref - frequency))
                    div_sel = i;
            Controls controls;
            controls.band    = band;
            controls.trim    = 4;
            controls.div_sel = div_sel;
            controls.loop_en = true;
            Lock lock;
            lock.vctrl = point.vctrl;
            lock.phase = lock_phase(master, point.vctrl);
            lock.scale = settings[div_sel] * fit.fref / frequency;

            const LoopModel model = locked_model(fit, controls, lock);
            const OpenLoop  open  = measure_open_loop(model, controls);
            point.gain    = open.gain;
            point.latency = open.latency;
            for (int code = 0; code < trim_codes; ++code) {
                Controls trimmed = controls;
                trimmed.trim = code;
                point.codes.push_back(measure_closed_loop(model, trimmed));
            }
            points.push_back(point);
        }
    }
    return points;
}

namespace {

unsigned code_mask(const TrimPoint& point, double bandwidth_low, double bandwidth_high,
                   double peaking_db)
{
    unsigned mask = 0;
    for (std::size_t code = 0; code < point.codes.size(); ++code) {
        const Closed& closed = point.codes[code];
        if (closed.bandwidth >= bandwidth_low && closed.bandwidth <= bandwidth_high &&
            closed.peaking_db <= peaking_db)
            mask |= 1u << code;
    }
    return mask;
}

// Codes inside the limits that come nearest the targets, for a point that no code
// brings inside them
unsigned nearest_codes(const TrimPoint& point, const TrimTargets& targets)
{
    const unsigned limits = code_mask(point, 4e6, 10e6, 1.5);
    std::vector<double> shortfall(point.codes.size(), 1e300);
    double best = 1e300;
    for (std::size_t code = 0; code < point.codes.size(); ++code) {
        if (!(limits & (1u << code)))
            continue;
        const Closed& closed = point.codes[code];
        shortfall[code] = std::max(0.0, targets.bandwidth_low - closed.bandwidth) / targets.bandwidth_low +
                          std::max(0.0, closed.bandwidth - targets.bandwidth_high) / targets.bandwidth_high +
                          std::max(0.0, closed.peaking_db - targets.peaking_db) / targets.peaking_db;
        best = std::min(best, shortfall[code]);
    }
    unsigned mask = 0;
    for (std::size_t code = 0; code < point.codes.size(); ++code)
        if (shortfall[code] <= best + 0.02)
            mask |= 1u << code;
    return mask;
}

// Point bins that a point may land in: its own, and a neighbour within one count of
// the span, because the logic reads the lock point from counts
std::vector<std::size_t> point_bins(const TrimPoint& point, const std::vector<int>& bounds)
{
    const double slack = point.span > 0.0 ? 1.0 / point.span : 0.0;
    std::vector<std::size_t> bins;
    for (std::size_t bin = 0; bin <= bounds.size(); ++bin) {
        const double low  = bin == 0 ? -1e9 : bounds[bin - 1] / 16.0;
        const double high = bin == bounds.size() ? 1e9 : bounds[bin] / 16.0;
        if (point.point + slack >= low && point.point - slack < high)
            bins.push_back(bin);
    }
    return bins;
}

// Fewest gain bins, bounds in 1/1024 shared by every point bin, that give each point an
// allowed code over its width widened by the tolerance
bool segment(const std::vector<TrimPoint>& points, const std::vector<unsigned>& masks,
             const std::vector<int>& point_bounds, double tolerance, std::vector<int>& bounds,
             std::vector<std::vector<unsigned>>& allowed)
{
    int first = 1 << 20, last = 0;
    for (const TrimPoint& point : points) {
        first = std::min(first, static_cast<int>(std::floor(1024.0 * point.width * (1.0 - tolerance))));
        last  = std::max(last, static_cast<int>(std::floor(1024.0 * point.width * (1.0 + tolerance))));
    }
    const std::size_t bins = point_bounds.size() + 1;
    std::vector<std::vector<std::size_t>> membership;
    for (const TrimPoint& point : points)
        membership.push_back(point_bins(point, point_bounds));

    bounds.clear();
    allowed.assign(bins, {});
    std::vector<unsigned> running(bins, 0xff);
    for (int cell = first; cell <= last; ++cell) {
        std::vector<unsigned> mask(bins, 0xff);
        for (std::size_t p = 0; p < points.size(); ++p) {
            const double low  = 1024.0 * points[p].width * (1.0 - tolerance);
            const double high = 1024.0 * points[p].width * (1.0 + tolerance);
            if (high >= cell && low < cell + 1)
                for (std::size_t bin : membership[p])
                    mask[bin] &= masks[p];
        }
        bool cut = false;
        for (std::size_t bin = 0; bin < bins; ++bin) {
            if (mask[bin] == 0)
                return false;
            cut = cut || (running[bin] & mask[bin]) == 0;
        }
        for (std::size_t bin = 0; bin < bins; ++bin) {
            if (cut) {
                allowed[bin].push_back(running[bin]);
                running[bin] = mask[bin];
            } else {
                running[bin] &= mask[bin];
            }
        }
        if (cut)
            bounds.push_back(cell);
    }
    for (std::size_t bin = 0; bin < bins; ++bin)
        allowed[bin].push_back(running[bin]);
    return bounds.size() < 8 && (bounds.empty() || (bounds.front() > 0 && bounds.back() < 1023));
}

}  // namespace

TrimMap design_trim_map(const std::vector<TrimPoint>& points, const TrimTargets& targets,
                        std::ostream& log)
{
    if (points.empty())
        throw ModelError("no points to design the trim map from");

    // Targets first; a point that no code brings inside the targets gets the codes
    // nearest them inside the specification's limits, and one outside those is left out.
    std::vector<TrimPoint> kept;
    std::vector<unsigned>  masks;
    std::map<std::pair<std::string, int>, std::array<int, 3>> missed;   // limits, left out, points
    std::map<std::pair<std::string, int>, std::pair<double, double>> gains;
    for (const TrimPoint& point : points) {
        const auto key = std::make_pair(point.corner, point.band);
        auto& count = missed[key];
        auto& range = gains.emplace(key, std::make_pair(point.gain, point.gain)).first->second;
        range.first  = std::min(range.first, point.gain);
        range.second = std::max(range.second, point.gain);
        ++count[2];
        unsigned mask = code_mask(point, targets.bandwidth_low, targets.bandwidth_high,
                                  targets.peaking_db);
        if (mask == 0) {
            mask = nearest_codes(point, targets);
            ++count[mask ? 0 : 1];
        }
        if (mask == 0)
            continue;
        kept.push_back(point);
        masks.push_back(mask);
    }
    for (const auto& [key, count] : missed)
        if (count[0] + count[1] > 0)
            log << "trim map: " << key.first << " band " << key.second << " (K "
                << format_figure(gains[key].first, 3) << " .. " << format_figure(gains[key].second, 3)
                << "): no code meets the targets at " << count[0] + count[1] << " of " << count[2]
                << " lock points, which get the codes nearest the targets; " << count[1]
                << " of them miss the limits and are left out\n";
    if (kept.empty())
        throw ModelError("no point of the trim map can meet the limits");

    // The most tolerant map over a few lock point splits, fewer point bins on a tie
    const std::vector<std::vector<int>> splits = {{}, {8}, {5, 11}, {4, 8, 12}};
    double best_tolerance = -1.0;
    std::vector<int> point_bounds;
    for (const std::vector<int>& split : splits) {
        std::vector<int> trial_bounds;
        std::vector<std::vector<unsigned>> trial_allowed;
        if (!segment(kept, masks, split, 0.0, trial_bounds, trial_allowed))
            continue;
        double good = 0.0, bad = 0.5;
        for (int iteration = 0; iteration < 30; ++iteration) {
            const double middle = 0.5 * (good + bad);
            if (segment(kept, masks, split, middle, trial_bounds, trial_allowed))
                good = middle;
            else
                bad = middle;
        }
        if (good > best_tolerance + 0.005) {
            best_tolerance = good;
            point_bounds = split;
        }
    }
    if (best_tolerance < 0.0)
        throw ModelError("no trim map of 8 gain bins fits every point even with an exact gain");
    std::vector<int> bounds;
    std::vector<std::vector<unsigned>> allowed;
    segment(kept, masks, point_bounds, best_tolerance, bounds, allowed);

    // In each bin, the allowed code with the most room to the bandwidth targets
    TrimMap map;
    map.gain_bounds  = bounds;
    map.point_bounds = point_bounds;
    map.tolerance    = best_tolerance;
    const double centre = 0.5 * (targets.bandwidth_low + targets.bandwidth_high);
    for (std::size_t point_bin = 0; point_bin < allowed.size(); ++point_bin) {
        map.codes.emplace_back();
        for (std::size_t bin = 0; bin < allowed[point_bin].size(); ++bin) {
            const double low  = bin == 0 ? -1e9 : bounds[bin - 1];
            const double high = bin == bounds.size() ? 1e9 : bounds[bin];
            int    best = -1;
            double best_score = 1e300;
            for (int code = 0; code < trim_codes; ++code) {
                if (!(allowed[point_bin][bin] & (1u << code)))
                    continue;
                double score = 0.0;
                for (const TrimPoint& point : kept) {
                    const double width = 1024.0 * point.width;
                    const std::vector<std::size_t> member = point_bins(point, point_bounds);
                    if (width >= low && width < high &&
                        std::find(member.begin(), member.end(), point_bin) != member.end())
                        score = std::max(score, std::abs(point.codes[code].bandwidth - centre));
                }
                if (score < best_score) {
                    best_score = score;
                    best = code;
                }
            }
            map.codes.back().push_back(best);
        }
    }
    return map;
}

}  // namespace tulip
