// ------------------------------------------------------------------------------
// loopmodel.cpp  Loop model program: fit, analysis, step and trim map
// ------------------------------------------------------------------------------
#include "fit.hpp"
#include "fitting.hpp"
#include "jitter.hpp"
#include "loop_analysis.hpp"
#include "loop_model.hpp"
#include "measure.hpp"
#include "text.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

using namespace tulip;

namespace {

const char* usage =
    "usage: loopmodel fit --corner C --vdd V --fref HZ --ring LIST --from S --step DAT\n"
    "                     --step-at S --divider DAT --filter LOG --hold LOG --out FIT\n"
    "       loopmodel analyze --fit FIT --trim-map SVH\n"
    "       loopmodel step --fit FIT --band B --trim T --divide P --step-ui X --periods M\n"
    "                      [--vctrl V]\n"
    "       loopmodel trim-map --fit FIT [--fit FIT ...] --out SVH\n"
    "       loopmodel jitter --isf-a DAT --schedule-a TXT --isf-e DAT --schedule-e TXT\n"
    "                        --runs DIR --vco-netlist SP --vco-instance X --ip X... --gate-source RULE...\n"
    "                        --load-source RULE@NODE... --bench-source RULE --held-master F\n"
    "                        --held-slave F --temperature C --k K --update A --latency L --fref HZ --n N\n"
    "                        --kpd-per-ui V --from HZ --to HZ --pin-before S --pin-settle S\n"
    "                        --pin-after S --out TXT\n"
    "\n"
    "LIST lines are 'band vctrl run.dat'. step prints err_<k>_ps, the k-th fb rising edge\n"
    "after the k-th stepped ref edge less the locked offset (negative after a later ref),\n"
    "and cycles_<k>, the ring cycles between stepped ref edges k and k + 1. It also prints\n"
    "the loop gain k, latency_periods and the slave update at the fitted lock point, and\n"
    "k_fitted and latency_fitted_periods, the step fit of the bench read from the model's\n"
    "own mirrored step.\n"
    "jitter prints jitter_ps over --from to --to at N fref and each source's share. A RULE\n"
    "is 'name=instance,...:kind' with kind all, mos or other. The vco's devices are placed\n"
    "from its netlist: ring and bank devices at their own load or follower node through\n"
    "that kind of node's ISF, mirror inputs and pin resistors at the mirror gates through\n"
    "the pins' gains, mirror outputs at their tails through the tails' gains. Gate sources\n"
    "are read at the mirror gates, load sources at their node, and the filter as kT/C of\n"
    "the capacitance held when phi1 and phi2 open, one master error a period. DIR holds noise_NODE.dat for\n"
    "a1p..a3n, e1p..e3n, t1..t3, l1..l3, gate_tune, gate_latch and gate_both.\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(int argc, char** argv, int first, const std::vector<std::string>& known)
    {
        for (int i = first; i < argc; i += 2) {
            const std::string name = argv[i];
            if (std::find(known.begin(), known.end(), name) == known.end())
                throw UsageError("unknown option '" + name + "'");
            if (i + 1 >= argc)
                throw UsageError("option " + name + " needs a value");
            values_.emplace(name, argv[i + 1]);
        }
    }
    bool has(const std::string& name) const { return values_.count(name) != 0; }
    std::string text(const std::string& name) const
    {
        const auto range = values_.equal_range(name);
        if (range.first == range.second)
            throw UsageError("option " + name + " is required");
        if (std::next(range.first) != range.second)
            throw UsageError("option " + name + " is given twice");
        return range.first->second;
    }
    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> list;
        const auto range = values_.equal_range(name);
        for (auto it = range.first; it != range.second; ++it)
            list.push_back(it->second);
        return list;
    }
    double number(const std::string& name) const
    {
        double value = 0.0;
        if (!parse_number(text(name), value))
            throw UsageError("option " + name + " needs a number, not '" + text(name) + "'");
        return value;
    }
    int whole(const std::string& name, int low, int high) const
    {
        long value = 0;
        if (!parse_count(text(name), value) || value < low || value > high)
            throw UsageError("option " + name + " needs a whole number from " +
                             std::to_string(low) + " to " + std::to_string(high));
        return static_cast<int>(value);
    }

private:
    std::multimap<std::string, std::string> values_;
};

void figure(const std::string& name, double value, int digits = 6)
{
    std::cout << name << " = " << format_figure(value, digits) << '\n';
}

std::string fixed(double value, int decimals)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

// ------------------------------------------------------------------------------
// fit
// ------------------------------------------------------------------------------

int command_fit(const Options& options)
{
    LoopFit fit;
    fit.corner = options.text("--corner");
    fit.vdd    = options.number("--vdd");
    fit.fref   = options.number("--fref");
    const double from = options.number("--from");

    // Tuning lag from the control step, then every ring point settled with it
    const double step_at = options.number("--step-at");
    const Waveform step_wave = Waveform::read_file(options.text("--step"));
    const TuningStep step = fit_tuning_step(
        cycle_frequency(crossings(step_wave.time(),
                                  difference(step_wave.column("bufp"), step_wave.column("bufn")), 0.0,
                                  Edge::rising)),
        step_at);
    fit.tune_delay = step.delay;
    fit.tune_tau   = step.tau;

    // The start-up drift, from the same run before its step, sets the time constant
    // with which every short ring run is extrapolated to its settled frequency.
    const Settling startup = fit_settling(
        cycle_frequency(crossings(step_wave.time(),
                                  difference(step_wave.column("bufp"), step_wave.column("bufn")), 0.0,
                                  Edge::rising)),
        from, 0.0, step_at);

    std::ifstream list(options.text("--ring"));
    if (!list)
        throw ModelError(options.text("--ring") + ": cannot open");
    std::string line;
    std::map<int, int> counts;
    double worst_rms = 0.0;
    std::vector<double> residues, periods;
    while (std::getline(list, line)) {
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        long band = 0;
        double vctrl = 0.0;
        if (fields.size() != 3 || !parse_count(fields[0], band) || !parse_number(fields[1], vctrl))
            throw ModelError(options.text("--ring") + ": bad line '" + line + "'");
        const Settling settling = ring_run(fields[2], from, startup.tau);
        worst_rms = std::max(worst_rms, settling.rms_ppm);
        fit.ring[static_cast<int>(band)].push_back({vctrl, settling.settled});
        ++counts[static_cast<int>(band)];

        // Ring edge to the divide-by-2 CMOS clock, modulo a ring period
        const Waveform wave = Waveform::read_file(fields[2]);
        const std::vector<double> ring =
            crossings(wave.time(), difference(wave.column("divp"), wave.column("divn")), 0.0, Edge::rising);
        const std::vector<double> clock =
            crossings(wave.time(), wave.column("clk2"), 0.5 * fit.vdd, Edge::rising);
        double sum = 0.0;
        int used = 0;
        for (double edge : clock) {
            if (edge < from)
                continue;
            const auto after = std::lower_bound(ring.begin(), ring.end(), edge);
            if (after == ring.begin())
                continue;
            sum += edge - *(after - 1);
            ++used;
        }
        if (used < 2)
            throw ModelError(fields[2] + ": fewer than two divided clock edges");
        residues.push_back(sum / used);
        periods.push_back(1.0 / settling.settled);
    }
    for (auto& [band, points] : fit.ring)
        std::sort(points.begin(), points.end(),
                  [](const RingPoint& a, const RingPoint& b) { return a.vctrl < b.vctrl; });
    const double to_clock = resolve_delay(residues, periods, 1.5e-9);

    // Divided clock to fb at each P
    const Waveform divider = Waveform::read_file(options.text("--divider"));
    for (int setting = 0; setting < divide_settings; ++setting) {
        const std::string p = std::to_string(4 + setting);
        const std::vector<double> clock =
            crossings(divider.time(), divider.column("clk_p" + p), 0.5 * fit.vdd, Edge::rising);
        const std::vector<double> count =
            crossings(divider.time(), divider.column("cnt_p" + p), 0.5 * fit.vdd, Edge::rising);
        auto delay = [&](Edge edge) {
            const std::vector<double> fb =
                crossings(divider.time(), divider.column("fb_p" + p), 0.5 * fit.vdd, edge);
            double sum = 0.0;
            int used = 0;
            for (double time : fb) {
                const auto counter = std::lower_bound(count.begin(), count.end(), time);
                if (counter == count.begin())
                    continue;
                const auto source = std::lower_bound(clock.begin(), clock.end(), *(counter - 1));
                if (source == clock.begin())
                    continue;
                sum += time - *(source - 1);
                ++used;
            }
            if (used < 1)
                throw ModelError(options.text("--divider") + ": no fb edge at P = " + p);
            return sum / used;
        };
        fit.divider_rise[setting] = to_clock + delay(Edge::rising);
        fit.divider_fall[setting] = to_clock + delay(Edge::falling);
    }

    // Filter figures from the MSSF bench. The forced levels, which are also the reset
    // level and the band table's limits, and their settling from the control reference bench.
    FitEntries entries = read_figures(options.text("--filter"));
    const FitEntries hold = read_figures(options.text("--hold"));
    for (const char* key : {"vlo_v", "vmid_v", "vhi_v", "settle_ns"})
        if (!hold.count(key))
            throw ModelError(options.text("--hold") + ": " + key + " is missing");
    const auto settle = hold.find("settle_ns");
    for (const char* key : {"vlo_v", "vmid_v", "vhi_v"})
        entries[key] = hold.at(key);
    entries["corner"]      = fit.corner;
    entries["vdd_v"]       = format_figure(fit.vdd, 9);
    entries["fref_hz"]     = format_figure(fit.fref, 9);
    entries["tune_delay_ns"] = format_figure(1e9 * fit.tune_delay, 9);
    entries["tune_tau_ns"]   = format_figure(1e9 * fit.tune_tau, 9);
    entries["hold_tau_ns"] = "1";
    for (const auto& [band, points] : fit.ring)
        for (std::size_t i = 0; i < points.size(); ++i) {
            const std::string stem = "ring_b" + std::to_string(band) + "_p" + std::to_string(i);
            entries[stem + "_v"]  = format_figure(points[i].vctrl, 9);
            entries[stem + "_hz"] = format_figure(points[i].frequency, 9);
        }
    for (int setting = 0; setting < divide_settings; ++setting) {
        const std::string p = std::to_string(4 + setting);
        entries["div_rise_p" + p + "_ns"] = format_figure(1e9 * fit.divider_rise[setting], 9);
        entries["div_fall_p" + p + "_ns"] = format_figure(1e9 * fit.divider_fall[setting], 9);
    }
    LoopFit filled = parse_fit(entries, options.text("--filter"), false);

    // Settled to 4 mV from a step of Vhi less Vmid, as the control reference bench reads it
    double settle_ns = 0.0;
    if (!parse_number(settle->second, settle_ns) || !(settle_ns > 0.0))
        throw ModelError(options.text("--hold") + ": settle_ns is not a positive number");
    filled.hold_tau = 1e-9 * settle_ns / std::log((filled.filter.vhi - filled.filter.vmid) / 0.004);

    double tau_rise = 0.0, tau_fall = 0.0;
    if (!parse_number(entries.count("tau_rise_ns") ? entries.at("tau_rise_ns") : "", tau_rise) ||
        !parse_number(entries.count("tau_fall_ns") ? entries.at("tau_fall_ns") : "", tau_fall))
        throw ModelError(options.text("--filter") + ": tau_rise_ns or tau_fall_ns is missing");
    filled.master     = fit_master(filled, 1e-9 * tau_rise, 1e-9 * tau_fall);
    filled.has_master = true;

    std::ofstream output(options.text("--out"));
    if (!output)
        throw ModelError(options.text("--out") + ": cannot write");
    output << "# Loop model fit at " << fit.corner << ", written by build/bin/loopmodel fit\n";
    write_fit(output, filled);
    if (!output)
        throw ModelError(options.text("--out") + ": write failed");

    figure("tune_delay_ns", 1e9 * filled.tune_delay, 4);
    figure("tune_tau_ns", 1e9 * filled.tune_tau, 4);
    figure("tune_fit_rms_ppm", step.rms_ppm, 3);
    figure("startup_tau_ns", 1e9 * startup.tau, 4);
    figure("ring_fit_rms_ppm", worst_rms, 3);
    figure("ring_to_clock_ns", 1e9 * to_clock, 4);
    for (int setting = 0; setting < divide_settings; ++setting)
        figure("divider_p" + std::to_string(4 + setting) + "_ns", 1e9 * filled.divider_rise[setting], 4);
    figure("master_tau_charge_ns", 1e9 * filled.master.tau_charge, 4);
    figure("master_tau_discharge_ns", 1e9 * filled.master.tau_discharge, 4);
    figure("master_xor_delay_ns", 1e9 * filled.master.xor_delay, 4);
    figure("master_high_drop_mv", 1e3 * filled.master.high_drop, 4);
    figure("master_low_rise_mv", 1e3 * filled.master.low_rise, 4);
    figure("master_fit_rms_mv", 1e3 * filled.master.rms_error, 3);
    return 0;
}

// ------------------------------------------------------------------------------
// analyze
// ------------------------------------------------------------------------------

int command_analyze(const Options& options)
{
    const LoopFit fit = read_fit_file(options.text("--fit"));
    const TrimMap map = read_trim_map(options.text("--trim-map"));
    const RingTable ring(fit.ring);
    const FilterFit& filter = fit.filter;

    std::cout << "# corner " << fit.corner << ", trim map " << options.text("--trim-map") << '\n';
    std::cout << "# corner  N   band   trim  update  vctrl_V  phase_pi  K       K_formula  latency  "
                 "poles (|z| angle_deg)            bw_MHz  bw_taps  peak_dB\n";

    double bandwidth_low = 1e300, bandwidth_high = 0.0, peaking = -1e300, latency = 0.0;
    bool failed = false;
    const BandTable table = band_table(fit);
    for (int div_sel = 0; div_sel < divide_settings; ++div_sel) {
        const int divide = divide_ratio(div_sel);
        const std::vector<Search> ends = search_ends(fit, table, div_sel, 1.0);
        std::vector<std::pair<int, int>> analysed;
        for (std::size_t end = 0; end < ends.size(); ++end) {
            const Search& search = ends[end];
            if (!search.in_range) {
                std::cout << "# " << fit.corner << "  " << divide << ": search ends on band " << search.band
                          << " (table " << search.low << " .. " << search.high << ", live " << search.live
                          << "), which does not hold " << search.target << ", so the search fails\n";
                failed = true;
                continue;
            }
            Controls controls;
            controls.band    = search.band;
            controls.trim    = trim_code(map, search);
            controls.div_sel = div_sel;
            controls.loop_en = true;
            const std::pair<int, int> codes(controls.band, controls.trim);
            if (std::find(analysed.begin(), analysed.end(), codes) != analysed.end())
                continue;
            analysed.push_back(codes);
            const double update = filter.update[controls.trim];

            const Lock      lock   = lock_point(fit, controls);
            const LoopModel model  = locked_model(fit, controls, lock);
            const OpenLoop  open   = measure_open_loop(model, controls);
            const Closed    closed = measure_closed_loop(model, controls);
            const Closed    taps   = closed_from_taps(open, update, fit.fref);
            const std::vector<Complex> poles = loop_poles(open, update);

            std::ostringstream pole_text;
            for (std::size_t i = 0; i < poles.size() && i < 3; ++i)
                pole_text << fixed(std::abs(poles[i]), 3) << " " << fixed(std::arg(poles[i]) * 180 / M_PI, 1)
                          << (i + 1 < std::min<std::size_t>(poles.size(), 3) ? ", " : "");
            char row[320];
            std::snprintf(row, sizeof row,
                          "# %-6s  %-2d  %4d%c  %4d  %6.3f  %7.4f  %8.3f  %6.4f  %9.4f  %7.3f  %-32s %6.2f  %7.2f  %7.2f\n",
                          fit.corner.c_str(), divide, controls.band, end == 0 ? ' ' : '*', controls.trim,
                          update, lock.vctrl, lock.phase / M_PI, open.gain,
                          formula_gain(model, controls.band, lock.vctrl), open.latency,
                          pole_text.str().c_str(), closed.bandwidth / 1e6, taps.bandwidth / 1e6,
                          closed.peaking_db);
            std::cout << row;

            bandwidth_low  = std::min(bandwidth_low, closed.bandwidth);
            bandwidth_high = std::max(bandwidth_high, closed.bandwidth);
            peaking        = std::max(peaking, closed.peaking_db);
            latency        = std::max(latency, open.latency);
        }
    }
    std::cout << "# * a band that the search reaches where a count or a table entry comes out one off its nearest value\n";

    // K at every band over its control range
    double gain_low = 1e300, gain_high = 0.0;
    const LoopModel probe(fit);
    std::cout << "# K over the lock points that the band check lets through, by band:";
    for (int band : ring.bands()) {
        double low = 1e300, high = 0.0;
        const LockRange range = lock_range(fit, ring, band);
        for (int j = 0; j <= 8; ++j) {
            const double vctrl = range.low + (range.high - range.low) * j / 8.0;
            const double gain  = formula_gain(probe, band, vctrl);
            low  = std::min(low, gain);
            high = std::max(high, gain);
        }
        std::cout << (band % 4 == 0 ? "\n#  " : "  ") << "b" << band << " " << fixed(low, 3) << ".."
                  << fixed(high, 3);
        gain_low  = std::min(gain_low, low);
        gain_high = std::max(gain_high, high);
    }
    std::cout << '\n';

    if (failed) {
        std::cerr << "error: the band search fails at one or more settings\n";
        return 1;
    }
    figure("bw_min_mhz", bandwidth_low / 1e6, 4);
    figure("bw_max_mhz", bandwidth_high / 1e6, 4);
    figure("peaking_db", std::max(peaking, 0.0), 3);
    figure("latency_periods", latency, 4);
    figure("k_min", gain_low, 4);
    figure("k_max", gain_high, 4);
    return 0;
}

// ------------------------------------------------------------------------------
// step
// ------------------------------------------------------------------------------

int command_step(const Options& options)
{
    const LoopFit fit = read_fit_file(options.text("--fit"));
    Controls controls;
    controls.band    = options.whole("--band", 0, 15);
    controls.trim    = options.whole("--trim", 0, 7);
    controls.div_sel = options.whole("--divide", 4, 7) - 4;
    controls.loop_en = true;
    const double step_ui = options.number("--step-ui");
    const int periods    = options.whole("--periods", 1, 10000);
    if (std::abs(step_ui) > 0.2)
        throw UsageError("--step-ui must lie within +-0.2 of a period");

    const Lock      lock  = lock_point(fit, controls);
    const LoopModel model = locked_model(fit, controls, lock);
    figure("vctrl_model_v", lock.vctrl, 6);
    if (options.has("--vctrl"))
        figure("vctrl_offset_mv", 1e3 * (lock.vctrl - options.number("--vctrl")), 4);
    figure("lock_phase_ui", lock.phase / (2.0 * M_PI), 5);
    figure("step_ui", step_ui, 5);

    const OpenLoop open = measure_open_loop(model, controls);
    figure("k", open.gain, 5);
    figure("latency_periods", open.latency, 4);
    figure("update", fit.filter.update[controls.trim], 5);

    const LoopStepFit fitted = fitted_step(model, controls, step_ui, periods);
    figure("k_fitted", fitted.gain, 5);
    figure("latency_fitted_periods", fitted.latency, 4);

    const std::vector<StepSample> samples = reference_step(model, controls, step_ui, periods);
    for (std::size_t k = 0; k < samples.size(); ++k) {
        figure("err_" + std::to_string(k) + "_ps", 1e12 * samples[k].error, 6);
        figure("cycles_" + std::to_string(k), static_cast<double>(samples[k].cycles), 6);
    }
    return 0;
}

// ------------------------------------------------------------------------------
// trim-map
// ------------------------------------------------------------------------------

int command_trim_map(const Options& options)
{
    const std::vector<std::string> paths = options.all("--fit");
    if (paths.empty())
        throw UsageError("option --fit is required");

    std::vector<TrimPoint> points;
    std::string corners;
    double smallest_span = 1e300;
    for (const std::string& path : paths) {
        const LoopFit fit = read_fit_file(path);
        const std::vector<TrimPoint> more = trim_population(fit, 7);
        points.insert(points.end(), more.begin(), more.end());
        corners += (corners.empty() ? "" : ", ") + fit.corner;
        const RingTable ring(fit.ring);
        for (int band : ring.bands())
            smallest_span = std::min(smallest_span,
                                     window_count(ring.frequency(band, fit.filter.vhi), fit.fref, 32) -
                                     window_count(ring.frequency(band, fit.filter.vlo), fit.fref, 32));
    }

    const TrimMap map = design_trim_map(points, TrimTargets(), std::cerr);
    std::ofstream output(options.text("--out"));
    if (!output)
        throw ModelError(options.text("--out") + ": cannot write");
    write_trim_map(output, map, "From the loop model fitted at " + corners + ".");
    if (!output)
        throw ModelError(options.text("--out") + ": write failed");

    std::cout << "# trim map from " << corners << ", " << points.size() << " lock points\n";
    std::cout << "# lock point  W from   W below  code  update (first fit)\n";
    const LoopFit first = read_fit_file(paths.front());
    for (std::size_t point = 0; point < map.codes.size(); ++point)
        for (std::size_t bin = 0; bin < map.codes[point].size(); ++bin) {
            const double low  = bin == 0 ? 0.0 : map.gain_bounds[bin - 1] / 1024.0;
            const double high = bin < map.gain_bounds.size() ? map.gain_bounds[bin] / 1024.0 : 1.0;
            const double from = point == 0 ? 0.0 : map.point_bounds[point - 1] / 16.0;
            const double to   = point < map.point_bounds.size() ? map.point_bounds[point] / 16.0 : 1.0;
            const int    code = map.codes[point][bin];
            char row[160];
            std::snprintf(row, sizeof row, "# %4.2f..%4.2f  %7.4f  %7.4f  %4d  %6.3f\n", from, to, low,
                          high, code, first.filter.update[code]);
            std::cout << row;
        }
    // Every lock point of every fit with the code that the map gives it
    double low = 1e300, high = 0.0, peak = 0.0;
    for (const TrimPoint& point : points) {
        const double span = point.width * 100.0;
        const double below = 100.0 - 0.5 * span, above = 100.0 + 0.5 * span;
        const Closed& closed =
            point.codes[trim_code(map, below, above, below + point.point * span)];
        low  = std::min(low, closed.bandwidth);
        high = std::max(high, closed.bandwidth);
        peak = std::max(peak, closed.peaking_db);
    }
    figure("trim_bw_min_mhz", low / 1e6, 4);
    figure("trim_bw_max_mhz", high / 1e6, 4);
    figure("trim_peaking_db", peak, 3);
    figure("trim_tolerance_pct", 100.0 * map.tolerance, 3);
    figure("trim_count_error_pct", 100.0 / smallest_span, 3);
    return 0;
}


// ------------------------------------------------------------------------------
// jitter
// ------------------------------------------------------------------------------

// ISF and the frequency at a kicked node, from one run
struct KickedRun {
    Isf                 isf;
    std::vector<double> crossings;
    double              ring_hz = 0.0;
};

KickedRun kicked_run(const std::string& data, const Schedule& schedule, const std::string& name)
{
    const Waveform run = Waveform::read_file(data);
    std::vector<double> difference(run.rows());
    for (std::size_t k = 0; k < difference.size(); ++k)
        difference[k] = run.column("bufp")[k] - run.column("bufn")[k];
    KickedRun kicked;
    kicked.crossings = rising_crossings(run.time(), difference);
    if (kicked.crossings.size() < 3)
        throw ModelError(data + ": fewer than three ring cycles");
    const std::vector<KickResponse> responses = kick_responses(kicked.crossings, schedule.kicks);
    kicked.isf = isf_from_responses(responses);
    const double nonlinearity = isf_nonlinearity(kicked.isf, responses);
    kicked.ring_hz = 1.0 / ((kicked.crossings.back() - kicked.crossings.front()) / (kicked.crossings.size() - 1));
    figure("isf_" + name + "_ring_hz", kicked.ring_hz, 6);
    figure("isf_" + name + "_kicks", static_cast<double>(kicked.isf.phase.size()), 3);
    figure("isf_" + name + "_rms_rad_per_fc", 1e-15 * kicked.isf.rms, 4);
    figure("isf_" + name + "_dc_rad_per_fc", 1e-15 * kicked.isf.dc, 4);
    figure("isf_" + name + "_peak_rad_per_fc", 1e-15 * kicked.isf.peak, 4);
    figure("isf_" + name + "_nonlinearity_pct", 100.0 * nonlinearity, 3);
    // The check kicks are read against the ISF interpolated between kicks 1/24 of a
    // cycle apart, which alone gave 7.3 % of the peak beside the ISF's steepest
    // part (loop bench at tt, schematic), so the limit sits above that.
    if (nonlinearity > 0.2)
        throw ModelError(data + ": a kick of twice the charge departs from the ISF by more than 20 % of its peak");
    return kicked;
}

NoiseTable noise_run(const std::string& folder, const std::string& node)
{
    return read_noise_table(folder + "/noise_" + node + ".dat");
}

int command_jitter(const Options& options)
{
    // Kicks at a load node and at a follower's emitter, and the steps into the
    // tuning pins and into one tail of each kind
    const Schedule load_schedule     = read_schedule(options.text("--schedule-a"));
    const Schedule follower_schedule = read_schedule(options.text("--schedule-e"));
    const KickedRun load_run     = kicked_run(options.text("--isf-a"), load_schedule, "a");
    const KickedRun follower_run = kicked_run(options.text("--isf-e"), follower_schedule, "e");

    const double before = options.number("--pin-before");
    const double settle = options.number("--pin-settle");
    const double after  = options.number("--pin-after");
    std::map<std::string, double> gain;
    for (const PinStep& step : load_schedule.steps)
        gain[step.pin] = pin_gain(load_run.crossings, step, before, settle, after);
    for (const char* pin : {"itune", "ilatch", "t1", "l1"})
        if (!gain.count(pin))
            throw ModelError(options.text("--schedule-a") + ": needs a step into " + pin);
    figure("tune_gain_mhz_per_ua", gain["itune"] * 1e-12, 4);
    figure("latch_gain_mhz_per_ua", gain["ilatch"] * 1e-12, 4);
    figure("tail_gain_mhz_per_ua", gain["t1"] * 1e-12, 4);
    figure("latch_tail_gain_mhz_per_ua", gain["l1"] * 1e-12, 4);

    // Loop at this corner
    LoopTransfer loop;
    loop.gain    = options.number("--k");
    loop.update  = options.number("--update");
    loop.latency = options.number("--latency");
    loop.fref    = options.number("--fref");
    const double divide = options.number("--n");
    const double kpd    = options.number("--kpd-per-ui");
    const double from   = options.number("--from");
    const double to     = options.number("--to");
    if (!(divide > 0.0) || !(kpd > 0.0) || !(from > 0.0) || !(to > from) || to > loop.fref / 2.0)
        throw UsageError("--n and --kpd-per-ui must be positive and --from to --to within half of --fref");
    const double output_hz = divide * loop.fref;

    std::vector<double> offsets;
    for (double decade = std::log10(from); decade < std::log10(to); decade += 1.0 / 40.0)
        offsets.push_back(std::pow(10.0, decade));
    offsets.push_back(to);

    // Runs at every node where a device acts
    const std::string folder = options.text("--runs");
    std::map<std::string, NoiseTable> nodes;
    for (const char kind : {'a', 'e'})
        for (const char stage : {'1', '2', '3'})
            for (const char side : {'p', 'n'}) {
                const std::string node = std::string(1, kind) + stage + side;
                nodes.emplace(node, noise_run(folder, node));
            }
    std::map<std::string, NoiseTable> tails;
    for (const char* node : {"t1", "t2", "t3", "l1", "l2", "l3"})
        tails.emplace(node, noise_run(folder, node));
    const NoiseTable tune  = noise_run(folder, "gate_tune");
    const NoiseTable latch = noise_run(folder, "gate_latch");
    const NoiseTable both  = noise_run(folder, "gate_both");

    // Every device of the IP in exactly one source
    const std::string vco = options.text("--vco-instance");
    const std::vector<PlacedDevice> placed = place_vco_devices(options.text("--vco-netlist"), "vco", vco);
    std::vector<SourceRule> gate_rules, load_rules;
    std::vector<std::string> load_nodes;
    for (const std::string& text : options.all("--gate-source"))
        gate_rules.push_back(parse_source_rule(text));
    for (const std::string& text : options.all("--load-source")) {
        const std::size_t at = text.rfind('@');
        if (at == std::string::npos)
            throw UsageError("load source '" + text + "' names no node after @");
        load_rules.push_back(parse_source_rule(text.substr(0, at)));
        load_nodes.push_back(text.substr(at + 1));
    }
    const SourceRule bench = parse_source_rule(options.text("--bench-source"));
    std::vector<SourceRule> rules = gate_rules;
    rules.insert(rules.end(), load_rules.begin(), load_rules.end());
    const std::vector<std::string> wrong = unassigned_devices(tune, options.all("--ip"), placed, rules);
    figure("unassigned_devices", static_cast<double>(wrong.size()), 3);
    for (const std::string& device : wrong)
        std::cout << "unassigned: " << device << '\n';
    if (!wrong.empty())
        throw ModelError("devices of the IP are in no source or in two");

    struct Source {
        std::string         name;
        std::vector<double> phase;         // closed loop, rad^2/Hz at the output
        std::vector<double> frequency;     // open loop, Hz^2/Hz, empty on the detector side
    };
    std::vector<Source> sources;

    // Ring side at each device's own node, through that kind of node's ISF
    auto ring_source = [&](const std::string& name, const std::vector<PlacedDevice>& devices) {
        Source source{name, std::vector<double>(offsets.size(), 0.0), std::vector<double>(offsets.size(), 0.0)};
        for (const char kind : {'a', 'e'}) {
            std::vector<PlacedDevice> own;
            for (const PlacedDevice& device : devices)
                if (device.node[0] == kind)
                    own.push_back(device);
            if (own.empty())
                continue;
            const KickedRun& kicked = kind == 'a' ? load_run : follower_run;
            const Spectrum current{nodes.begin()->second.frequency, own_node_density(nodes, own)};
            const double high = density_at(current, kicked.ring_hz);
            for (std::size_t i = 0; i < offsets.size(); ++i) {
                const double open = isf_phase_density(kicked.isf, density_at(current, offsets[i]), high, offsets[i]);
                source.frequency[i] += open * offsets[i] * offsets[i];
                source.phase[i] += open * ring_transfer(loop, offsets[i]);
            }
        }
        sources.push_back(source);
    };
    auto group = [&](const std::string& name) {
        std::vector<PlacedDevice> devices;
        for (const PlacedDevice& device : placed)
            if (device.group == name)
                devices.push_back(device);
        if (devices.empty())
            throw ModelError("the vco holds no " + name);
        return devices;
    };
    ring_source("ring", group("ring"));
    ring_source("bank", group("bank"));
    if (std::any_of(placed.begin(), placed.end(), [](const PlacedDevice& device) { return device.group == "floating_ties"; }))
        ring_source("floating_ties", group("floating_ties"));
    for (std::size_t k = 0; k < load_rules.size(); ++k) {
        std::vector<PlacedDevice> devices;
        std::set<std::string> seen;
        for (const auto& entry : nodes.at(load_nodes[k]).devices)
            if (rule_matches(load_rules[k], entry.first)) {
                const std::string path = entry.first.substr(entry.first.find('.') + 1);
                const std::string instance = path.substr(0, path.rfind('.'));
                if (seen.insert(instance).second)
                    devices.push_back({instance, load_rules[k].name, load_nodes[k]});
            }
        if (devices.empty())
            throw ModelError("load source '" + load_rules[k].name + "' matches no device");
        ring_source(load_rules[k].name, devices);
    }

    // Tuning path at the mirror gates, through the transimpedance from each pin
    // to its gate and the pin's gain
    auto fm_source = [&](const std::string& name, const std::vector<double>& density, const std::vector<double>& frequency) {
        const Spectrum spectrum{frequency, density};
        Source source{name, {}, {}};
        for (double offset : offsets) {
            source.frequency.push_back(density_at(spectrum, offset));
            source.phase.push_back(fm_phase_density(1.0, density_at(spectrum, offset), offset) *
                                   ring_transfer(loop, offset));
        }
        return source;
    };
    auto gate_source = [&](const SourceRule& rule) {
        return fm_source(rule.name, pin_frequency_density(tune, latch, both, rule, gain["itune"], gain["ilatch"]),
                         tune.frequency);
    };
    for (const char* name : {"mirror_inputs", "pin_resistors"}) {
        SourceRule rule;
        rule.name = name;
        for (const PlacedDevice& device : group(name))
            rule.prefixes.push_back(device.instance);
        sources.push_back(gate_source(rule));
    }
    for (const SourceRule& rule : gate_rules)
        sources.push_back(gate_source(rule));

    // Mirror outputs at their own tails, through one tail's gain. The three
    // stages are drawn alike, so the first stage's tail gain serves all three.
    {
        std::vector<double> density(tails.at("t1").frequency.size(), 0.0);
        for (const PlacedDevice& device : group("mirror_outputs")) {
            const std::vector<double> current = own_node_density(tails, {device});
            const double tail_gain = device.node[0] == 't' ? gain["t1"] : gain["l1"];
            for (std::size_t k = 0; k < density.size(); ++k)
                density[k] += tail_gain * tail_gain * current[k];
        }
        sources.push_back(fm_source("mirror_outputs", density, tails.at("t1").frequency));
    }

    // Detector side: the master's sample at the end of phi1 and the slave's at
    // the end of phi2, as one master error a period
    const double temperature = options.number("--temperature");
    const double master = held_variance(options.number("--held-master"), temperature);
    const double slave  = held_variance(options.number("--held-slave"), temperature);
    figure("held_master_pf", 1e12 * options.number("--held-master"), 4);
    figure("held_slave_pf", 1e12 * options.number("--held-slave"), 4);
    const double held   = master_error_variance(master, slave, loop.update);
    figure("sample_master_uv", 1e6 * std::sqrt(master), 4);
    figure("sample_slave_uv", 1e6 * std::sqrt(slave), 4);
    figure("sample_referred_uv", 1e6 * std::sqrt(held), 4);
    {
        const double error = std::sqrt(held) / kpd;
        Source source{"filter", {}, {}};
        for (double offset : offsets)
            source.phase.push_back(std::pow(2.0 * M_PI * divide, 2) * 2.0 * error * error / loop.fref *
                                   detector_transfer(loop, offset));
        sources.push_back(source);
    }

    // Integrated jitter by source and in all. The bench's own control and band
    // sources are printed apart and left out of the sum.
    std::vector<SourceShare> shares;
    double total = 0.0;
    for (const Source& source : sources) {
        shares.push_back({source.name, integrate(Spectrum{offsets, source.phase}, from, to)});
        total += shares.back().power;
    }
    std::vector<Spectrum> frequency_spectra;
    std::vector<std::string> frequency_names;
    for (const Source& source : sources)
        if (!source.frequency.empty()) {
            frequency_spectra.push_back({offsets, source.frequency});
            frequency_names.push_back(source.name);
        }
    const std::vector<double> frequency_shares = integrated_shares(frequency_spectra, from, to);
    for (std::size_t k = 0; k < sources.size(); ++k) {
        const Spectrum phase{offsets, sources[k].phase};
        figure("pn_1mhz_" + sources[k].name + "_dbc", 10.0 * std::log10(density_at(phase, 1e6) / 2.0), 4);
        figure("jitter_" + sources[k].name + "_ps", 1e12 * jitter_from_phase(shares[k].power, output_hz), 4);
        figure("share_" + sources[k].name + "_pct", 100.0 * shares[k].power / total, 3);
    }
    for (std::size_t k = 0; k < frequency_names.size(); ++k)
        figure("frequency_share_" + frequency_names[k] + "_pct", 100.0 * frequency_shares[k], 3);
    std::cout << "largest source: " << largest_source(shares).name << '\n';

    // Free-running ring at 1 MHz, its own devices and bank, for the figure of merit
    std::vector<Spectrum> ring_frequency;
    for (const Source& source : sources)
        if (source.name == "ring" || source.name == "bank")
            ring_frequency.push_back({offsets, source.frequency});
    figure("pn_1mhz_free_ring_dbc", 10.0 * std::log10(free_running_phase(ring_frequency, 1e6) / 2.0), 4);

    const Source bench_source = gate_source(bench);
    figure("jitter_bench_ps",
           1e12 * jitter_from_phase(integrate(Spectrum{offsets, bench_source.phase}, from, to), output_hz), 4);

    // Closed-loop single-sideband phase noise by source, for the plots
    std::ofstream output(options.text("--out"));
    if (!output)
        throw ModelError(options.text("--out") + ": cannot write");
    output << "offset_hz";
    for (const Source& source : sources)
        output << ' ' << source.name;
    output << " total\n";
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        double sum = 0.0;
        output << format_figure(offsets[i], 6);
        for (const Source& source : sources) {
            output << ' ' << fixed(10.0 * std::log10(source.phase[i] / 2.0), 2);
            sum += source.phase[i];
        }
        output << ' ' << fixed(10.0 * std::log10(sum / 2.0), 2) << '\n';
    }
    if (!output)
        throw ModelError(options.text("--out") + ": write failed");

    figure("jitter_ps", 1e12 * jitter_from_phase(total, output_hz), 4);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "fit")
            return command_fit(Options(argc, argv, 2,
                                       {"--corner", "--vdd", "--fref", "--ring", "--from", "--step",
                                        "--step-at", "--divider", "--filter", "--hold", "--out"}));
        if (command == "analyze")
            return command_analyze(Options(argc, argv, 2, {"--fit", "--trim-map"}));
        if (command == "step")
            return command_step(Options(argc, argv, 2,
                                        {"--fit", "--band", "--trim", "--divide", "--step-ui",
                                         "--periods", "--vctrl"}));
        if (command == "jitter")
            return command_jitter(Options(argc, argv, 2,
                {"--isf-a", "--schedule-a", "--isf-e", "--schedule-e", "--runs", "--vco-netlist", "--vco-instance",
                 "--gate-source", "--load-source", "--bench-source", "--ip", "--held-master", "--held-slave", "--temperature",
                 "--k", "--update", "--latency", "--fref", "--n", "--kpd-per-ui", "--from", "--to",
                 "--pin-before", "--pin-settle", "--pin-after", "--out"}));
        if (command == "trim-map")
            return command_trim_map(Options(argc, argv, 2, {"--fit", "--out"}));
        std::cerr << "error: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const UsageError& error) {
        std::cerr << "error: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "error: " << error.what() << '\n';
        return 1;
    }
}
