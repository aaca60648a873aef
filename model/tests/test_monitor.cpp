// ------------------------------------------------------------------------------
// test_monitor.cpp  Monitor count against the divided clock
// ------------------------------------------------------------------------------
#include "monitor.hpp"
#include "measure.hpp"
#include "programs.hpp"
#include "runner.hpp"
#include "synthetic.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

constexpr double vdd = 1.2;
constexpr double never = std::numeric_limits<double>::infinity();

// A window like the logic's: ref edges from 4 ns, mon_gate open 0.135 ns after one of them
// for 32 periods, done two periods after the close, and the gate open again one period
// after done. clk2 runs at 1 GHz outside the window and faster inside it, where its duty
// may drift from one value to another.
struct MonitorCase {
    long        count         = 448;
    double      inside_hz     = 1.4e9;
    double      duty_first    = 0.5;
    double      duty_last     = 0.5;
    double      ref_period    = 10e-9;
    double      stop          = 360e-9;
    bool        closes        = true;
    bool        asserts_done  = true;
    int         garbled_bit   = -1;
    std::string dropped       = "";
};

constexpr double open_at  = 4.16e-9;
constexpr double close_at = open_at + 320e-9;
constexpr double done_at  = close_at + 20e-9;

// Linear edges of 40 ps centred on each listed time
double level(double t, const std::vector<double>& rising, const std::vector<double>& falling)
{
    const double rise = 40e-12;
    const auto after = std::upper_bound(rising.begin(), rising.end(), t + 0.5 * rise);
    if (after == rising.begin())
        return 0.0;
    const std::size_t k = static_cast<std::size_t>(after - rising.begin()) - 1;
    const double up = std::clamp((t - rising[k] + 0.5 * rise) / rise, 0.0, 1.0);
    const double down = std::clamp((t - falling[k] + 0.5 * rise) / rise, 0.0, 1.0);
    return vdd * (up - down);
}

std::string write_monitor(const std::string& name, const MonitorCase& setup)
{
    const std::vector<double> time = irregular_grid(setup.stop, 5e-12, 29);

    // clk2, with every edge inside the window at the inside rate
    std::vector<double> rising;
    std::vector<double> falling;
    for (double t = 0.5e-9; t < open_at; t += 1e-9) {
        rising.push_back(t);
        falling.push_back(t + 0.5e-9);
    }
    const double period = 1.0 / setup.inside_hz;
    const std::size_t inside = static_cast<std::size_t>((close_at - open_at - 0.1e-9) / period) + 1;
    for (std::size_t k = 0; k < inside; ++k) {
        const double duty = setup.duty_first + (setup.duty_last - setup.duty_first) *
                                                   static_cast<double>(k) / (inside - 1);
        rising.push_back(open_at + 0.1e-9 + k * period);
        falling.push_back(rising.back() + duty * period);
    }
    for (double t = rising.back() + 1e-9; t < setup.stop + 1e-9; t += 1e-9) {
        rising.push_back(t);
        falling.push_back(t + 0.5e-9);
    }

    // Gate, done and the count
    std::vector<double> gate_up = {open_at, close_at + 30e-9};
    std::vector<double> gate_down = {close_at, never};
    if (!setup.closes) {
        gate_up = {open_at};
        gate_down = {never};
    }
    const std::vector<double> done_up = {setup.asserts_done ? done_at : never};
    const std::vector<double> done_down = {done_at + setup.ref_period};

    std::vector<std::string> names = {"time", "ref", "gate", "clk2", "done"};
    std::vector<std::vector<double>> columns = {
        time,
        sample(time, [&](double t) {
            return pulse(t, 0.0, vdd, 4e-9, 50e-12, 0.5 * setup.ref_period - 50e-12, setup.ref_period);
        }),
        sample(time, [&](double t) { return level(t, gate_up, gate_down); }),
        sample(time, [&](double t) { return level(t, rising, falling); }),
        sample(time, [&](double t) { return level(t, done_up, done_down); })};
    for (int bit = 0; bit < 12; ++bit) {
        names.push_back("count" + std::to_string(bit));
        const bool set = (setup.count >> bit) & 1;
        const bool garbled = bit == setup.garbled_bit;
        columns.push_back(sample(time, [&](double t) {
            if (garbled && t > done_at)
                return 0.5 * vdd;
            return set ? level(t, done_up, {never}) : 0.0;
        }));
    }

    const auto dropped = std::find(names.begin(), names.end(), setup.dropped);
    if (dropped != names.end()) {
        columns.erase(columns.begin() + (dropped - names.begin()));
        names.erase(dropped);
    }
    const std::string path = scratch_folder() + "/" + name;
    write_table(path, names, columns);
    return path;
}

MonitorRun measure(const std::string& name, const MonitorCase& setup)
{
    return read_monitor(Waveform::read_file(write_monitor(name, setup)), vdd, 100e6, 32, 12);
}

WorstCount worst_of(const std::vector<BandCount>& counts)
{
    return worst_count(counts, {0, 8, 15});
}

BandCount parse(const std::string& text)
{
    std::istringstream input(text);
    return read_band_count(input, "band.txt");
}

}  // namespace

// ------------------------------------------------------------------------------
// Known window
// ------------------------------------------------------------------------------

// 1.4 GHz over 32 periods of 100 MHz is 448 counts. Half or twice the rate, 31 or 33 periods,
// or the window taken from the wrong gate edges would each move it by 14 counts or more.
TEST_CASE(monitor_known_window)
{
    const MonitorRun run = measure("monitor_known.dat", {});
    CHECK_NEAR(run.open, open_at, 1e-13);
    CHECK_NEAR(run.close, close_at, 1e-13);
    CHECK_NEAR(run.reference_hz, 100e6, 1.0);
    CHECK_NEAR(run.divided_hz, 1.4e9, 10.0);
    CHECK_NEAR(run.expected, 448.0, 1e-5);
    CHECK_NEAR(run.done_at, done_at, 1e-13);
    CHECK(run.count == 448);
}

// Falling edges that drift by 0.4 of a period over the window read 0.4 count low, so the
// frequency must come from the rising edges.
TEST_CASE(monitor_rising_edges_only)
{
    MonitorCase drifting;
    drifting.duty_first = 0.3;
    drifting.duty_last = 0.7;
    CHECK_NEAR(measure("monitor_duty.dat", drifting).expected, 448.0, 1e-5);
}

TEST_CASE(monitor_error_keeps_its_sign)
{
    MonitorCase high;
    high.count = 449;
    const MonitorRun above = measure("monitor_above.dat", high);
    CHECK_NEAR(static_cast<double>(above.count) - above.expected, 1.0, 1e-5);

    MonitorCase low;
    low.count = 447;
    low.inside_hz = 1.401e9;
    const MonitorRun below = measure("monitor_below.dat", low);
    CHECK_NEAR(below.expected, 448.32, 1e-4);
    CHECK_NEAR(static_cast<double>(below.count) - below.expected, -1.32, 1e-4);
}

// ------------------------------------------------------------------------------
// Worst band
// ------------------------------------------------------------------------------

TEST_CASE(monitor_worst_band_either_order)
{
    const std::vector<BandCount> counts = {{0, 300, 300.4}, {8, 400, 398.9}, {15, 448, 448.5}};
    const WorstCount forward = worst_of(counts);
    CHECK(forward.band == 8);
    CHECK_NEAR(forward.error, 1.1, 1e-9);

    const std::vector<BandCount> reversed(counts.rbegin(), counts.rend());
    const WorstCount backward = worst_of(reversed);
    CHECK(backward.band == 8);
    CHECK_NEAR(backward.error, 1.1, 1e-9);

    // A larger error below the expected count wins over a smaller one above it.
    const std::vector<BandCount> below = {{15, 448, 448.7}, {0, 300, 301.3}, {8, 400, 399.2}};
    CHECK(worst_of(below).band == 0);
    CHECK_NEAR(worst_of(below).error, -1.3, 1e-9);
    const std::vector<BandCount> swapped = {{8, 400, 399.2}, {0, 300, 301.3}, {15, 448, 448.7}};
    CHECK(worst_of(swapped).band == 0);
    CHECK_NEAR(worst_of(swapped).error, -1.3, 1e-9);
}

TEST_CASE(monitor_band_missing_or_twice)
{
    CHECK_THROWS_WITH(worst_of({{0, 300, 300.4}, {15, 448, 448.5}}), "band 8 has 0 counts");
    CHECK_THROWS_WITH(worst_of({{0, 300, 300.4}, {8, 400, 400.1}, {8, 400, 400.1},
                                {15, 448, 448.5}}),
                      "band 8 has 2 counts");
    CHECK_THROWS_WITH(worst_of({{0, 300, 300.4}, {8, 400, 400.1}, {15, 448, 448.5},
                                {3, 330, 330.0}}),
                      "band 3 is not listed");
    CHECK_THROWS_WITH(worst_count({}, {}), "no band");
}

TEST_CASE(monitor_band_file)
{
    const BandCount read = parse("band = 8\ncount = 401\nexpected = 400.25\nerror = 0.75\n");
    CHECK(read.band == 8);
    CHECK(read.count == 401);
    CHECK_NEAR(read.expected, 400.25, 1e-12);

    CHECK_THROWS_WITH(parse("band = 8\ncount = 401\n"), "has no expected");
    CHECK_THROWS_WITH(parse("band = 8\ncount = 401\nexpected = 400.25\nnoise\n"), "cannot read");
    CHECK_THROWS_WITH(parse("band = 8\ncount = 401.5\nexpected = 400.25\n"), "whole numbers");
    CHECK_THROWS_WITH(parse("band = 8\ncount = 401\ncount = 402\nexpected = 400.25\n"), "twice");
}

// ------------------------------------------------------------------------------
// Runs that give no count
// ------------------------------------------------------------------------------

TEST_CASE(monitor_refuses_broken_runs)
{
    MonitorCase open;
    open.closes = false;
    CHECK_THROWS_WITH(measure("monitor_open.dat", open), "never closes");

    MonitorCase silent;
    silent.asserts_done = false;
    CHECK_THROWS_WITH(measure("monitor_silent.dat", silent), "never asserts done");

    MonitorCase garbled;
    garbled.garbled_bit = 7;
    CHECK_THROWS_WITH(measure("monitor_garbled.dat", garbled), "count7 reads");

    MonitorCase short_run;
    short_run.stop = done_at + 1e-9;
    CHECK_THROWS_WITH(measure("monitor_short.dat", short_run), "ends before");

    MonitorCase slow_reference;
    slow_reference.ref_period = 20e-9;
    CHECK_THROWS_WITH(measure("monitor_slow_ref.dat", slow_reference), "not near");

    MonitorCase no_done;
    no_done.dropped = "done";
    CHECK_THROWS_WITH(measure("monitor_no_done.dat", no_done), "no column 'done'");

    MonitorCase no_bit;
    no_bit.dropped = "count11";
    CHECK_THROWS_WITH(measure("monitor_no_bit.dat", no_bit), "no column 'count11'");
}

// ------------------------------------------------------------------------------
// monmeas
// ------------------------------------------------------------------------------

TEST_CASE(monmeas_band_and_worst)
{
    const std::string data = write_monitor("monmeas_band.dat", {});
    std::ostringstream out;
    std::ostringstream err;
    CHECK(run_monmeas({"band", "--data", data, "--band", "15", "--vdd", "1.2", "--fref", "100e6",
                       "--cycles", "32", "--cap", "7e-12"},
                      out, err) == 0);
    const std::string figures = out.str();
    CHECK(figures.find("band = 15\n") != std::string::npos);
    CHECK(figures.find("count = 448\n") != std::string::npos);
    CHECK(figures.find("expected = 448\n") != std::string::npos);
    CHECK(figures.find("ring_steps_min = 51.0204\n") != std::string::npos);

    // The worst needs every listed band
    const std::string path = scratch_folder() + "/monmeas_band15.txt";
    {
        std::ofstream file(path);
        file << figures;
    }
    std::ostringstream worst;
    CHECK(run_monmeas({"worst", "--bands", "15", path}, worst, err) == 0);
    CHECK(worst.str() == "count_error = 0\nworst_band = 15\nworst_signed_error = 0\n");

    std::ostringstream refused;
    std::ostringstream cause;
    CHECK(run_monmeas({"worst", "--bands", "0,15", path}, refused, cause) == 1);
    CHECK(refused.str().empty());
    CHECK(cause.str().find("band 0 has 0 counts") != std::string::npos);
    CHECK(run_monmeas({"band", "--data", scratch_folder() + "/no_such.dat", "--band", "0",
                       "--vdd", "1.2", "--fref", "100e6", "--cycles", "32"},
                      refused, cause) == 1);
    CHECK(refused.str().empty());
}
