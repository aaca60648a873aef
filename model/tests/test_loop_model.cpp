// ------------------------------------------------------------------------------
// test_loop_model.cpp  Ring table, master, event-driven loop and trim map
// ------------------------------------------------------------------------------
#include "loop_analysis.hpp"
#include "fitting.hpp"
#include "loop_model.hpp"
#include "measure.hpp"
#include "model_cases.hpp"
#include "runner.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

Controls loop_controls(int band, int div_sel = 3, int trim = 4)
{
    Controls controls;
    controls.band    = band;
    controls.trim    = trim;
    controls.div_sel = div_sel;
    controls.loop_en = true;
    return controls;
}

// Locked at half a period of lag, with the ring scaled to put the lock there
LoopModel locked_at_quarter(const LoopFit& fit, const Controls& controls)
{
    const MasterParameters master = master_parameters(fit, fit.master);
    Lock lock;
    lock.phase = 0.5 * M_PI;
    lock.vctrl = sampled_master(master, lock.phase);
    lock.scale = divide_ratio(controls.div_sel) * fit.fref /
                 RingTable(fit.ring).frequency(controls.band, lock.vctrl);
    return locked_model(fit, controls, lock);
}

}  // namespace

// ------------------------------------------------------------------------------
// Ring table
// ------------------------------------------------------------------------------

TEST_CASE(ring_table_is_exact_for_an_exponential_ring)
{
    const RingTable ring(linear_fit().ring);
    const double centre = 1.5e9 * std::pow(1.06, 5);
    CHECK_NEAR(ring.frequency(5, 0.6), centre, 1e-3);
    CHECK_NEAR(ring.frequency(5, 0.57), centre * std::exp(10.0 * -0.03), 1e-3);
    CHECK_NEAR(ring.gain(5, 0.63), 10.0, 1e-9);
    CHECK_NEAR(ring.frequency(5, 0.8), centre * std::exp(2.0), 1.0);     // beyond the points
    CHECK_NEAR(ring.vctrl_for(5, centre * std::exp(0.4)), 0.64, 1e-9);
}

TEST_CASE(ring_table_reproduces_a_quadratic)
{
    std::map<int, std::vector<RingPoint>> points;
    for (double vctrl : {0.4, 0.55, 0.8})
        points[2].push_back({vctrl, std::exp(21.0 + 0.3 * vctrl - 0.2 * vctrl * vctrl)});
    const RingTable ring(points);
    CHECK_NEAR(std::log(ring.frequency(2, 0.7)), 21.0 + 0.21 - 0.098, 1e-12);
    CHECK_NEAR(ring.gain(2, 0.5), 0.3 - 0.2, 1e-12);
    CHECK_MODEL_ERROR(ring.frequency(7, 0.5), "no band 7");
}

// ------------------------------------------------------------------------------
// Master
// ------------------------------------------------------------------------------

TEST_CASE(master_follows_the_xor_segments)
{
    // phi1 from -8.5 to 0.5 ns, fb 2.5 ns behind ref: XOR high 1 ns, low 2.5, high 2.5,
    // low 2.5, high 0.5, from Vmid with no memory
    LoopFit fit = linear_fit(10.0, 20e-9);
    fit.master.tau_discharge = 15e-9;
    const MasterParameters master = master_parameters(fit, fit.master);
    double v = 0.6;
    auto segment = [&](bool high, double span) {
        const double level = high ? 1.2 : 0.0;
        v = level + (v - level) * std::exp(-span / (high ? 20e-9 : 15e-9));
    };
    segment(true, 1e-9);
    segment(false, 2.5e-9);
    segment(true, 2.5e-9);
    segment(false, 2.5e-9);
    segment(true, 0.5e-9);
    CHECK_NEAR(sampled_master(master, 0.5 * M_PI), v, 1e-12);
}

TEST_CASE(master_slope_of_a_slow_master)
{
    // Both fb edges widen the XOR pulses, so Kpd = 2 vdd T / (2 pi tau)
    const LoopFit fit = linear_fit(10.0, 1e-6);
    const MasterParameters master = master_parameters(fit, fit.master);
    const double expected = 2.0 * 1.2 * 10e-9 / (2.0 * M_PI * 1e-6);
    CHECK_NEAR(sampled_slope(master, 0.5 * M_PI), expected, 0.02 * expected);
    CHECK_NEAR(lock_phase(master, sampled_master(master, 0.6 * M_PI)), 0.6 * M_PI, 1e-9);
    CHECK_MODEL_ERROR(lock_phase(master, 0.9), "outside the sampled curve");
}

// ------------------------------------------------------------------------------
// Event-driven loop
// ------------------------------------------------------------------------------

TEST_CASE(loop_gain_and_latency_have_their_closed_form)
{
    const LoopFit fit = linear_fit(10.0, 1e-6);
    const Controls controls = loop_controls(9);
    const LoopModel model = locked_at_quarter(fit, controls);
    const OpenLoop open = measure_open_loop(model, controls);

    const double period = 10e-9;
    const double gain = 2.0 * 10.0 * 1.2 * period / 1e-6;
    const double lag  = 0.25 * period;
    const double latency = 1.75 - (lag - 1e-9 - model.share_offset()) / period;
    CHECK_NEAR(open.gain, gain, 0.02 * gain);
    CHECK_NEAR(open.latency, latency, 0.02);
    CHECK_NEAR(formula_gain(model, 9, model.vctrl()), open.gain, 0.01 * open.gain);
}

TEST_CASE(tuning_lag_adds_its_time_constant_to_the_latency)
{
    LoopFit fit = linear_fit(10.0, 1e-6);
    const Controls controls = loop_controls(9);
    const OpenLoop plain = measure_open_loop(locked_at_quarter(fit, controls), controls);
    fit.tune_tau = 2e-9;
    const OpenLoop lagged = measure_open_loop(locked_at_quarter(fit, controls), controls);
    CHECK_NEAR(lagged.gain, plain.gain, 0.01 * plain.gain);
    CHECK_NEAR(lagged.latency - plain.latency, 0.2, 0.01);
    fit.tune_delay = 1e-9;
    const OpenLoop delayed = measure_open_loop(locked_at_quarter(fit, controls), controls);
    CHECK_NEAR(delayed.gain, plain.gain, 0.01 * plain.gain);
    CHECK_NEAR(delayed.latency - plain.latency, 0.3, 0.01);
}

TEST_CASE(tuning_step_fit_finds_dead_time_and_lag)
{
    // 2.2 GHz stepping to 2.4 GHz at 6 ns, 0.4 ns dead time, then 2.5 ns
    std::vector<double> edges;
    double phase = 0.0;
    for (double time = 0.0; time < 16e-9; time += 0.1e-12) {
        const double late = time - 6.4e-9;
        const double frequency = late < 0.0 ? 2.2e9 : 2.4e9 - 0.2e9 * std::exp(-late / 2.5e-9);
        const double next = phase + frequency * 0.1e-12;
        if (std::floor(next) > std::floor(phase))
            edges.push_back(time + (std::floor(next) - phase) / frequency);
        phase = next;
    }
    const TuningStep step = fit_tuning_step(cycle_frequency(edges), 6e-9);
    CHECK_NEAR(step.delay, 0.4e-9, 0.03e-9);
    CHECK_NEAR(step.tau, 2.5e-9, 0.05e-9);
    CHECK_MODEL_ERROR(fit_tuning_step(cycle_frequency(edges), 15e-9), "too few ring cycles");
}

TEST_CASE(slow_loop_has_the_continuous_time_bandwidth)
{
    // K = 0.024, far below one, so the loop is first order with fc = K fref / 2 pi, raised
    // by about K times the two periods of delay in the loop.
    const LoopFit fit = linear_fit(1.0, 1e-6);
    const Controls controls = loop_controls(9, 3, 0);
    const LoopModel model = locked_at_quarter(fit, controls);
    const OpenLoop open   = measure_open_loop(model, controls);
    const Closed   closed = measure_closed_loop(model, controls);
    const double expected = 0.024 * 100e6 / (2.0 * M_PI);
    CHECK_NEAR(open.gain, 0.024, 0.02 * 0.024);
    CHECK_NEAR(closed.bandwidth, expected * (1.0 + 0.024 * 2.0), 0.03 * expected);
    CHECK(closed.peaking_db < 0.05);
}

TEST_CASE(reference_and_fb_steps_share_their_poles)
{
    // The loop gain seen from fb and the reference step response agree near K = 0.24,
    // where the detector window and the reference edges move almost alike.
    const LoopFit fit = linear_fit(10.0, 1e-6);
    const Controls controls = loop_controls(9, 3, 2);
    const LoopModel model = locked_at_quarter(fit, controls);
    const OpenLoop open   = measure_open_loop(model, controls);
    const Closed   closed = measure_closed_loop(model, controls);
    const Closed   taps   = closed_from_taps(open, fit.filter.update[2], fit.fref);
    CHECK_NEAR(closed.bandwidth, taps.bandwidth, 0.1 * taps.bandwidth);
}

TEST_CASE(inverted_ring_does_not_lock)
{
    LoopFit fit = linear_fit(10.0, 1e-6);
    for (auto& [band, points] : fit.ring) {
        const double first = points.front().frequency;
        points.front().frequency = points.back().frequency;
        points.back().frequency  = first;
    }
    const Controls controls = loop_controls(9);
    CHECK_MODEL_ERROR(locked_at_quarter(fit, controls), "instead of");
}

TEST_CASE(reference_step_is_corrected_with_the_right_sign)
{
    const LoopFit fit = linear_fit(25.0, 1e-6);
    const Controls controls = loop_controls(9);
    const LoopModel model = locked_at_quarter(fit, controls);
    for (double step : {0.02, -0.02}) {
        const std::vector<StepSample> samples = reference_step(model, controls, step, 60);
        CHECK_NEAR(samples[0].error, -step * 10e-9, 0.02 * std::abs(step) * 10e-9);
        CHECK(std::abs(samples[59].error) < 0.05 * std::abs(step) * 10e-9);
        CHECK(std::abs(samples[3].error) < std::abs(samples[0].error));
        // Every ring cycle falls in exactly one period, 0.56 cycles more or less in all.
        long cycles = 0;
        for (int k = 0; k < 60; ++k)
            cycles += samples[k].cycles;
        CHECK(std::abs(cycles - 60 * 28) <= 1);
    }
}

TEST_CASE(step_fit_of_the_model_gives_its_open_loop)
{
    // The loop bench fits the transistors' step response and compares the fit with the
    // open loop of the model, so the fit must return the model's own K and latency.
    const LoopFit fit = linear_fit(10.0, 1e-6);
    for (int trim : {0, 4}) {
        const Controls controls = loop_controls(9, 3, trim);
        const LoopModel model = locked_at_quarter(fit, controls);
        const OpenLoop open = measure_open_loop(model, controls);
        const double step = 0.02 * model.period();
        std::vector<double> errors;
        for (const StepSample& sample : reference_step(model, controls, 0.02, 10))
            errors.push_back(sample.error);
        const LoopStepFit step_fit = fit_loop_step(errors, step, fit.filter.update[trim]);
        CHECK_NEAR(step_fit.gain, open.gain, 0.03 * open.gain);
        CHECK_NEAR(step_fit.latency, open.latency, 0.05);
    }
}

TEST_CASE(fitted_step_of_the_model_is_the_same_for_either_step_sign)
{
    const LoopFit fit = linear_fit(10.0, 1e-6);
    const Controls controls = loop_controls(9);
    const LoopModel model = locked_at_quarter(fit, controls);
    const OpenLoop open = measure_open_loop(model, controls);
    const LoopStepFit later   = fitted_step(model, controls, 0.02, 10);
    const LoopStepFit earlier = fitted_step(model, controls, -0.02, 10);
    CHECK_NEAR(later.gain, open.gain, 0.03 * open.gain);
    CHECK_NEAR(later.latency, open.latency, 0.05);
    CHECK_NEAR(earlier.gain, later.gain, 1e-3 * later.gain);
    CHECK_NEAR(earlier.latency, later.latency, 1e-3);

    // A slower tuning lag must read as a longer latency
    LoopFit lagged = fit;
    lagged.tune_tau = 2e-9;
    const LoopStepFit slower = fitted_step(locked_at_quarter(lagged, controls), controls, 0.02, 10);
    CHECK(slower.latency > later.latency + 0.1);
    CHECK_THROWS(fitted_step(model, controls, 0.02, 4));
    CHECK_THROWS(fitted_step(model, controls, 0.0, 10));
}

TEST_CASE(monitor_counts_sixteen_n_in_a_window)
{
    const LoopFit fit = linear_fit(10.0, 1e-6);
    for (int div_sel : {0, 3}) {
        Controls controls = loop_controls(9, div_sel);
        LoopModel model = locked_at_quarter(fit, controls);
        std::vector<MonitorEdge> edges;
        int before = 0, after = 0;
        model.run_period(controls, edges, before);
        controls.mon_gate = true;
        int rises = 0;
        for (int k = 0; k < 32; ++k) {
            model.run_period(controls, edges, after);
            for (const MonitorEdge& edge : edges)
                rises += edge.rising ? 1 : 0;
        }
        controls.mon_gate = false;
        for (int k = 0; k < 2; ++k) {
            model.run_period(controls, edges, after);
            for (const MonitorEdge& edge : edges)
                rises += edge.rising ? 1 : 0;
        }
        const int count = 16 * rises + before - after;
        CHECK(std::abs(count - 16 * divide_ratio(div_sel)) <= 1);
    }
}

TEST_CASE(forced_control_settles_to_its_level)
{
    const LoopFit fit = linear_fit(10.0, 1e-6);
    LoopModel model(fit);
    Controls controls;
    controls.band = 4;
    controls.hold_sel = 3;
    model.run(controls, 3);
    CHECK_NEAR(model.vctrl(), 0.75, 1e-6);
    controls.hold_sel = 1;
    model.run(controls, 3);
    CHECK_NEAR(model.vctrl(), 0.45, 1e-6);
    CHECK_NEAR(model.output_frequency(), 1.5e9 * std::pow(1.06, 4) * std::exp(-1.5), 1e3);
}

TEST_CASE(trim_change_shares_the_slave_charge)
{
    // Slave over master is 1 / update - 1: 1/3 at code 0 and 0.9157 at code 4
    const LoopFit fit = linear_fit(10.0, 1e-6);
    const double expected = 0.6 * (1.0 / 0.75 - 1.0) / (1.0 / 0.522 - 1.0);
    CHECK_NEAR(trim_charge_step(fit.filter, 0, 4, 0.6), expected, 1e-9);
    CHECK_NEAR(trim_charge_step(fit.filter, 4, 0, 0.6), 0.6, 1e-12);
    CHECK_NEAR(trim_charge_step(fit.filter, 2, 4, 0.6),
               0.6 * (1.0 / 0.636 - 1.0) / (1.0 / 0.522 - 1.0), 1e-9);

    // Floating slave, no loop: the step stays
    LoopModel model(fit);
    Controls controls;
    controls.band = 4;
    controls.hold_sel = 2;
    model.run(controls, 3);
    controls.hold_sel = 0;
    model.run(controls, 1);
    controls.trim = 4;
    model.run(controls, 1);
    CHECK_NEAR(model.vctrl(), expected, 1e-9);

    // Under the hold the forced level wins
    controls.trim = 0;
    controls.hold_sel = 2;
    model.run(controls, 3);
    controls.trim = 4;
    model.run(controls, 3);
    CHECK_NEAR(model.vctrl(), 0.6, 1e-6);

    LoopFit broken = fit;
    broken.filter.update[5] = 1.0;
    CHECK_MODEL_ERROR(trim_charge_step(broken.filter, 0, 5, 0.6), "update of trim code 5");
}

TEST_CASE(model_refuses_controls_outside_the_fit)
{
    LoopFit fit = linear_fit();
    fit.ring.erase(12);
    LoopModel model(fit);
    CHECK_MODEL_ERROR(model.run(loop_controls(12), 1), "band 12 is not in the fit");
    CHECK_MODEL_ERROR(model.run(loop_controls(3, 3, 8), 1), "trim code 8");
    fit.has_master = false;
    CHECK_MODEL_ERROR(LoopModel{fit}, "no master time constants");
}

// ------------------------------------------------------------------------------
// Band search and trim map
// ------------------------------------------------------------------------------

TEST_CASE(band_search_rounds_to_the_nearest_band)
{
    // Band centres at 1.5 GHz times 1.06 to the band, 2.8 GHz lies between bands 10 and 11
    const LoopFit fit = linear_fit(0.5, 20e-9);
    const Search search = search_band(fit, 3);
    const double low  = 1.5e9 * std::pow(1.06, 10);
    const double high = 1.5e9 * std::pow(1.06, 11);
    CHECK(search.band == (2.8e9 / low < high / 2.8e9 ? 10 : 11));
    CHECK_NEAR(search.target, 448.0, 1e-12);
}

// The ring scale puts band 8's 16-cycle count at Vmid on the step's limit, 8N + N/4 = 198
// at N = 24, and one count above it. A count that rounds to the limit keeps the bit.
TEST_CASE(band_search_compares_whole_counts_like_the_logic)
{
    const LoopFit fit = linear_fit(0.5, 20e-9);
    const double band8 = 1.5e9 * std::pow(1.06, 8) * 16.0 / (2.0 * fit.fref);
    CHECK(window_counts(197.6 * 2.0 * fit.fref / 16.0, fit.fref, 16) == 198);
    CHECK(window_counts(197.4 * 2.0 * fit.fref / 16.0, fit.fref, 16) == 197);
    CHECK(search_band(fit, 2, 198.4 / band8).band == 8);
    CHECK(search_band(fit, 2, 198.6 / band8).band == 7);
    CHECK(search_band(fit, 2, 197.4 / band8).band == 8);

    // 198.4 comes out as 199 at some gate phases, which clears the bit
    const double scale = 198.4 / band8;
    const std::vector<Search> ends = search_ends(fit, band_table(fit, scale), 2, scale);
    CHECK(ends.size() >= 2);
    CHECK(ends.front().band == 8);
    CHECK(std::any_of(ends.begin(), ends.end(), [](const Search& end) { return end.band == 7; }));
    CHECK(std::none_of(ends.begin(), ends.end(), [](const Search& end) { return end.band > 8 || end.band < 7; }));

    // Last step, 32 cycles against 16N + N/2 = 264 at N = 16, on band 1 after 8, 4 and 2 clear
    const double band1 = 1.5e9 * std::pow(1.06, 1) * 32.0 / (2.0 * fit.fref);
    CHECK(search_band(fit, 0, 264.4 / band1).measured == 1);
    CHECK(search_band(fit, 0, 264.4 / band1).live == 264);
    CHECK(search_band(fit, 0, 264.4 / band1).band == 1);
    CHECK(search_band(fit, 0, 264.6 / band1).band == 0);
}

// The chosen band's Vlo entry is put half a count above the last value that passes the
// guard, so the table as the logic may round it either passes or fails that band.
TEST_CASE(search_ends_branch_on_a_table_entry_at_the_guard)
{
    const LoopFit fit = linear_fit(0.5, 20e-9);
    BandTable table = band_table(fit);
    const Search nominal = search_band(fit, table, 3, 1.0);
    CHECK(nominal.in_range);
    CHECK(!nominal.neighbour);

    const int  chosen = nominal.band;
    long passing = table.low[chosen];
    while (check_band(table, chosen, nominal.measured, nominal.live, 448).in_range) {
        ++passing;
        table.low[chosen] = passing;
    }
    table.low[chosen]       = passing - 1;
    table.exact_low[chosen] = passing - 0.5;
    CHECK(search_band(fit, table, 3, 1.0).band == chosen);

    const std::vector<Search> ends = search_ends(fit, table, 3, 1.0);
    CHECK(ends.front().band == chosen && ends.front().in_range);
    CHECK(std::any_of(ends.begin(), ends.end(), [&](const Search& end) {
        return end.band == chosen && end.low == passing;
    }));
    CHECK(std::none_of(ends.begin(), ends.end(), [&](const Search& end) {
        return end.band == chosen && (end.low > passing || end.low < passing - 1);
    }));
    table.low[chosen] = passing;
    CHECK(!check_band(table, chosen, nominal.measured, nominal.live, 448).in_range);
}

// Table 445 .. 478 on the chosen band 14, 422 .. 455 on band 13, the last count 463 on
// band 14: the scaled low of 446.45 leaves 448 short of its guard, and band 13 holds it.
TEST_CASE(band_check_takes_the_neighbour_on_the_targets_side)
{
    BandTable table;
    table.low.assign(16, 0);
    table.high.assign(16, 0);
    table.low[13] = 422;
    table.high[13] = 455;
    table.low[14] = 445;
    table.high[14] = 478;
    const BandCheck chosen = check_band(table, 14, 14, 463, 448);
    CHECK(!chosen.in_range);
    CHECK(chosen.inside);
    CHECK(chosen.low == 2LL * 445 * 463);
    CHECK(chosen.target == 923LL * 448);
    const BandCheck neighbour = check_band(table, 13, 14, 463, 448);
    CHECK(neighbour.in_range);
    CHECK(neighbour.margin > chosen.margin);
    CHECK(!check_band(table, 14, 14, 0, 448).in_range);
    CHECK(!check_band(table, 12, 14, 463, 448).inside);
}

// The narrowest overlap at N = 16 (band 1 at 231 to 254, band 2 at 251 to 276) on a ring
// about 1.5 % faster than at the self-test: live 290 on band 3 stored at 272 to 300 scales by
// 580 / 572. Band 2 scales to 254.5 .. 279.9 and band 1 to 234.2 .. 257.6, so both miss
// the guard and both hold 256, band 1 with more room, though its stored range does not.
TEST_CASE(band_check_judges_holding_on_the_scaled_range)
{
    BandTable table;
    table.low.assign(16, 0);
    table.high.assign(16, 0);
    table.low[1] = 231;
    table.high[1] = 254;
    table.low[2] = 251;
    table.high[2] = 276;
    table.low[3] = 272;
    table.high[3] = 300;
    const BandCheck chosen    = check_band(table, 2, 3, 290, 256);
    const BandCheck neighbour = check_band(table, 1, 3, 290, 256);
    CHECK(!chosen.in_range && chosen.inside);
    CHECK(!neighbour.in_range && neighbour.inside);
    CHECK(neighbour.margin == 2LL * 254 * 290 - 572LL * 256);
    CHECK(chosen.margin == 572LL * 256 - 2LL * 251 * 290);
    CHECK(neighbour.margin > chosen.margin);

    // 3.1 % faster: band 2's scaled range starts at 258.9, its stored range still holds 256
    const BandCheck moved = check_band(table, 2, 3, 295, 256);
    CHECK(moved.low - 572 > moved.target);
    CHECK(moved.inside);
    CHECK(check_band(table, 2, 3, 288, 256).in_range);

    // band 3 scaled by 560 / 572 starts at 266.3, and neither range holds 256
    CHECK(!check_band(table, 3, 3, 280, 256).inside);

    // a dead band, a dead measured band and a zero count hold nothing
    CHECK(!check_band(table, 5, 3, 290, 256).inside);
    CHECK(!check_band(table, 2, 5, 290, 256).inside);
    CHECK(!check_band(table, 2, 3, 0, 256).inside);
    table.low[2] = 0;
    CHECK(!check_band(table, 2, 3, 290, 256).inside);
}

TEST_CASE(trim_map_round_trips_and_bins_like_the_logic)
{
    TrimMap map;
    map.gain_bounds = {80, 96, 112};
    map.codes = {{6, 5, 4, 3}};
    map.tolerance = 0.083;
    const std::string path = scratch_folder() + "/trim_map.svh";
    {
        std::ofstream output(path);
        write_trim_map(output, map, "Test map.");
    }
    const TrimMap again = read_trim_map(path);
    CHECK(again.gain_bounds == map.gain_bounds);
    CHECK(again.codes == map.codes);
    CHECK_NEAR(again.tolerance, 0.083, 1e-9);

    // span over mid: 20 / 230 = 0.087 -> 89 in 1/1024, bin 1
    CHECK(trim_code(again, 220.0, 240.0, 230.0) == 5);
    CHECK(trim_code(again, 215.0, 245.0, 230.0) == 3);
    CHECK(trim_code(again, 225.0, 235.0, 230.0) == 6);
}

TEST_CASE(trim_map_reader_refuses_a_garbled_map)
{
    const std::string path = scratch_folder() + "/trim_map_garbled.svh";
    {
        std::ofstream output(path);
        output << "localparam int TRIM_GAIN_BINS  = 3;\nlocalparam int TRIM_POINT_BINS = 1;\n"
                  "        0:       trim_gain_bound = 10'd80;\n";
    }
    CHECK_MODEL_ERROR(read_trim_map(path), "gain bound 1 is missing");
    CHECK_MODEL_ERROR(read_trim_map(scratch_folder() + "/none.svh"), "cannot open");
}

TEST_CASE(trim_map_splits_the_lock_point_where_gain_alone_cannot_choose)
{
    // Same band width, but the low end of the band needs a large update, the high end a
    // small one, so the map needs a lock point bound between them.
    auto point = [](double share, int first_good, int last_good) {
        TrimPoint p;
        p.corner = "synthetic";
        p.width  = 0.09;
        p.point  = share;
        p.span   = 30.0;
        for (int code = 0; code < trim_codes; ++code) {
            Closed closed;
            closed.bandwidth  = code >= first_good && code <= last_good ? 7.5e6 : 11e6;
            closed.peaking_db = 0.5;
            p.codes.push_back(closed);
        }
        return p;
    };
    std::ostringstream log;
    const TrimMap map = design_trim_map({point(0.1, 0, 2), point(0.3, 0, 2), point(0.7, 5, 7),
                                         point(0.9, 5, 7)}, TrimTargets(), log);
    CHECK(!map.point_bounds.empty());
    CHECK(trim_code(map, 300.0, 330.0, 303.0) <= 2);
    CHECK(trim_code(map, 300.0, 330.0, 327.0) >= 5);
}

TEST_CASE(trim_map_design_is_the_same_in_either_order)
{
    auto point = [](double width, double low_code_bandwidth, double high_code_bandwidth) {
        TrimPoint p;
        p.corner = "synthetic";
        p.width  = width;
        p.point  = 0.5;
        for (int code = 0; code < trim_codes; ++code) {
            Closed closed;
            closed.bandwidth  = code < 4 ? low_code_bandwidth : high_code_bandwidth;
            closed.peaking_db = 0.5;
            p.codes.push_back(closed);
        }
        return p;
    };
    // A low-gain band needs a large update (codes 0..3), a high-gain band a small one.
    const TrimPoint low  = point(0.070, 7e6, 4.5e6);
    const TrimPoint high = point(0.110, 10.5e6, 8e6);
    std::ostringstream log;
    const TrimMap forward  = design_trim_map({low, high}, TrimTargets(), log);
    const TrimMap backward = design_trim_map({high, low}, TrimTargets(), log);
    CHECK(forward.gain_bounds == backward.gain_bounds);
    CHECK(forward.codes == backward.codes);
    CHECK(forward.codes[0].size() == 2);
    CHECK(forward.codes[0][0] < 4 && forward.codes[0][1] >= 4);
    CHECK(forward.tolerance > 0.2 && forward.tolerance < 0.23);
}

// ------------------------------------------------------------------------------
// Master fit
// ------------------------------------------------------------------------------

TEST_CASE(master_fit_recovers_its_own_curve)
{
    // A curve made with unequal charge and discharge constants and off-rail levels, fitted
    // both ways round, with the time constants given and with them fitted as well
    for (const auto& [charge, discharge] : {std::pair{14e-9, 25e-9}, std::pair{25e-9, 14e-9}}) {
        LoopFit fit = linear_fit(10.0, 20e-9);
        fit.filter.memory = 0.03;
        MasterFit truth;
        truth.tau_charge    = charge;
        truth.tau_discharge = discharge;
        truth.xor_delay     = 0.35e-9;
        truth.high_drop     = 0.20;
        truth.low_rise      = 0.02;
        const MasterParameters parameters = master_parameters(fit, truth);
        for (int i = 0; i < curve_points; ++i)
            fit.filter.curve[i] = master_after_phi1(parameters, curve_phase(i), fit.filter.vmid);

        const MasterFit given = fit_master(fit, charge, discharge);
        CHECK_NEAR(given.tau_charge, charge, 1e-15);
        CHECK_NEAR(given.xor_delay, 0.35e-9, 0.01e-9);
        CHECK_NEAR(given.high_drop, 0.20, 0.002);
        CHECK_NEAR(given.low_rise, 0.02, 0.002);
        CHECK(given.rms_error < 1e-5);

        const MasterFit free = fit_master(fit);
        CHECK(free.rms_error < 2e-4);
    }
}

TEST_CASE(settling_fit_finds_the_settled_frequency)
{
    // 2.3 GHz settling from 2.35 GHz with 3 ns, cycle by cycle
    std::vector<double> edges;
    double phase = 0.0;
    for (double time = 0.0; time < 8e-9; time += 0.1e-12) {
        const double frequency = 2.3e9 + 0.05e9 * std::exp(-time / 3e-9);
        const double next = phase + frequency * 0.1e-12;
        if (std::floor(next) > std::floor(phase))
            edges.push_back(time + (std::floor(next) - phase) / frequency);
        phase = next;
    }
    const Settling free  = fit_settling(cycle_frequency(edges), 1e-9, 0.0);
    const Settling fixed = fit_settling(cycle_frequency(edges), 1e-9, 3e-9);
    CHECK_NEAR(free.settled, 2.3e9, 0.1e6);
    CHECK_NEAR(free.tau, 3e-9, 0.03e-9);
    CHECK_NEAR(fixed.settled, 2.3e9, 0.1e6);
    CHECK_MODEL_ERROR(fit_settling(cycle_frequency({0.0, 0.4e-9, 0.8e-9, 1.2e-9}), 0.0, 3e-9),
                      "too few ring cycles");
}

TEST_CASE(delay_is_resolved_across_ring_periods)
{
    // 0.62 ns through the divider, seen modulo three ring periods
    std::vector<double> periods = {0.36e-9, 0.42e-9, 0.55e-9}, residues;
    for (double period : periods)
        residues.push_back(std::fmod(0.62e-9, period));
    CHECK_NEAR(resolve_delay(residues, periods, 1.5e-9), 0.62e-9, 1e-12);
    std::reverse(periods.begin(), periods.end());
    std::reverse(residues.begin(), residues.end());
    CHECK_NEAR(resolve_delay(residues, periods, 1.5e-9), 0.62e-9, 1e-12);
}
