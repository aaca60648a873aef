// ------------------------------------------------------------------------------
// test_bands.cpp  Band overlap and setting margin
// ------------------------------------------------------------------------------
#include "bands.hpp"
#include "measure.hpp"
#include "runner.hpp"

#include "synthetic.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

// Bands 200 MHz wide every 100 MHz from 1.5 GHz overlap by half and hold every setting at 50 %.
std::vector<Band> linear_bands()
{
    std::vector<Band> bands;
    for (int k = 0; k < band_count; ++k)
        bands.push_back({k, 1.5e9 + 1e8 * k, 1.7e9 + 1e8 * k});
    return bands;
}

}  // namespace

// ------------------------------------------------------------------------------
// Overlap
// ------------------------------------------------------------------------------

TEST_CASE(even_bands_overlap_by_half)
{
    const BandSummary summary = summarize_bands(linear_bands(), output_settings());
    CHECK_NEAR(summary.overlap_pct, 50.0, 1e-9);
    CHECK_NEAR(summary.setting_margin_pct, 50.0, 1e-9);

    // Ties go to the lowest pair and the lowest setting.
    CHECK(summary.worst_pair == 0);
    CHECK(summary.worst_setting_hz == 1.6e9);
}

TEST_CASE(worst_overlap_in_first_pair)
{
    // Band 0 narrowed to 150 MHz meets band 1 over 50 MHz.
    std::vector<Band> bands = linear_bands();
    bands[0].high = 1.65e9;
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.overlap_pct, 100.0 / 3.0, 1e-9);
    CHECK(summary.worst_pair == 0);
}

TEST_CASE(worst_overlap_in_last_pair)
{
    std::vector<Band> bands = linear_bands();
    bands[15].low = 3.05e9;
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.overlap_pct, 100.0 / 3.0, 1e-9);
    CHECK(summary.worst_pair == 14);
}

TEST_CASE(gap_between_bands_is_negative)
{
    // Band 6 moved to 2.25 to 2.4 GHz leaves 50 MHz open above band 5.
    std::vector<Band> bands = linear_bands();
    bands[6] = {6, 2.25e9, 2.4e9};
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.overlap_pct, -100.0 / 3.0, 1e-9);
    CHECK(summary.worst_pair == 5);
}

// ------------------------------------------------------------------------------
// Setting margin
// ------------------------------------------------------------------------------

TEST_CASE(worst_setting_first)
{
    // 1.6 GHz sits 50 MHz below the top of a 150 MHz band 0.
    std::vector<Band> bands = linear_bands();
    bands[0].high = 1.65e9;
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.setting_margin_pct, 100.0 / 3.0, 1e-9);
    CHECK(summary.worst_setting_hz == 1.6e9);
}

TEST_CASE(worst_setting_last)
{
    std::vector<Band> bands = linear_bands();
    bands[12].low = 2.75e9;
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.setting_margin_pct, 100.0 / 3.0, 1e-9);
    CHECK(summary.worst_setting_hz == 2.8e9);
}

TEST_CASE(setting_outside_every_band_is_negative)
{
    // Every band 200 MHz higher puts 1.6 GHz 100 MHz below band 0.
    std::vector<Band> bands = linear_bands();
    for (Band& band : bands) {
        band.low += 2e8;
        band.high += 2e8;
    }
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.setting_margin_pct, -50.0, 1e-9);
    CHECK(summary.worst_setting_hz == 1.6e9);
    CHECK_NEAR(setting_margin_pct({0, 1.7e9, 1.9e9}, 1.95e9), -25.0, 1e-9);
}

// ------------------------------------------------------------------------------
// Search guard at the comb's ends
// ------------------------------------------------------------------------------

TEST_CASE(search_guard_at_the_end_settings)
{
    // Two counts of 256 and of 448, each with 2 % more
    CHECK_NEAR(search_guard_pct(1.6e9), 2.78125, 1e-12);
    CHECK_NEAR(search_guard_pct(2.8e9), 2.0 + 200.0 / 448.0, 1e-12);
    CHECK_THROWS(search_guard_pct(0.0));
}

TEST_CASE(guard_excess_of_even_bands)
{
    // Band 0 starts 6.25 % under 1.6 GHz, band 15 ends 14.29 % over 2.8 GHz.
    const BandSummary summary = summarize_bands(linear_bands(), output_settings());
    CHECK_NEAR(summary.guard_excess_pct, 6.25 - 2.78125, 1e-9);
    CHECK(summary.guard_worst_band == 0);
}

TEST_CASE(guard_excess_worst_end_in_both_orders)
{
    // Bottom short by 0.03125 %, top by 0.05357 %, then the top alone
    std::vector<Band> bands = linear_bands();
    bands[0].low = 1.555e9;
    bands[15] = {15, 2.7e9, 2.87e9};
    BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.guard_excess_pct, 2.8125 - 2.78125, 1e-9);
    CHECK(summary.guard_worst_band == 0);

    bands[0].low = 1.5e9;
    summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.guard_excess_pct, 2.5 - 2.0 - 200.0 / 448.0, 1e-9);
    CHECK(summary.guard_worst_band == 15);
}

TEST_CASE(guard_excess_is_negative_inside_the_guard)
{
    // Band 15 ends at 2.85 GHz, 1.79 % over, short of 2.45 %
    std::vector<Band> bands = linear_bands();
    bands[15] = {15, 2.7e9, 2.85e9};
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.guard_excess_pct, 100.0 * 0.05 / 2.8 - 2.0 - 200.0 / 448.0, 1e-9);
    CHECK(summary.guard_excess_pct < 0);
    CHECK(summary.guard_worst_band == 15);
}

// ------------------------------------------------------------------------------
// Band table files
// ------------------------------------------------------------------------------

TEST_CASE(reads_band_table)
{
    const std::vector<Band> bands = read_bands_file(cases_folder() + "/bands_uneven.txt");
    CHECK(bands.size() == 16);
    CHECK(bands[8].high == 2.45e9);
    const BandSummary summary = summarize_bands(bands, output_settings());
    CHECK_NEAR(summary.overlap_pct, 100.0 / 6.0, 1e-9);
    CHECK(summary.worst_pair == 14);
    CHECK_NEAR(summary.setting_margin_pct, 100.0 / 3.0, 1e-9);
    CHECK(summary.worst_setting_hz == 2.4e9);
}

TEST_CASE(reads_bands_in_any_order)
{
    std::ostringstream text;
    for (int k = band_count - 1; k >= 0; --k)
        text << k << ' ' << 1.5e9 + 1e8 * k << ' ' << 1.7e9 + 1e8 * k << '\n';
    std::istringstream input(text.str());
    const std::vector<Band> bands = read_bands(input, "text");
    CHECK(bands.front().code == 0);
    CHECK(bands.back().code == 15);
}

TEST_CASE(inverted_band_fails)
{
    CHECK_THROWS(read_bands_file(cases_folder() + "/bands_inverted.txt"));
    std::vector<Band> bands = linear_bands();
    bands[3].high = bands[3].low;
    CHECK_THROWS(summarize_bands(bands, output_settings()));
}

TEST_CASE(missing_band_fails)
{
    CHECK_THROWS(read_bands_file(cases_folder() + "/bands_missing.txt"));
    std::vector<Band> bands = linear_bands();
    bands.pop_back();
    CHECK_THROWS(summarize_bands(bands, output_settings()));
}

TEST_CASE(garbled_band_line_fails)
{
    CHECK_THROWS(read_bands_file(cases_folder() + "/bands_garbled.txt"));
    CHECK_THROWS(read_bands_file(cases_folder() + "/no_such_bands.txt"));
    std::istringstream duplicate("0 1.5e9 1.7e9\n0 1.6e9 1.8e9\n");
    CHECK_THROWS(read_bands(duplicate, "text"));
    std::istringstream out_of_range("16 1.5e9 1.7e9\n");
    CHECK_THROWS(read_bands(out_of_range, "text"));
    std::istringstream extra_field("0 1.5e9 1.7e9 1.9e9\n");
    CHECK_THROWS(read_bands(extra_field, "text"));
}

// ------------------------------------------------------------------------------
// Ring frequency from a waveform
// ------------------------------------------------------------------------------

namespace {

// Differential pair whose frequency steps from first to second at the switch time
struct SteppedRing {
    std::vector<double> time;
    std::vector<double> positive;
    std::vector<double> negative;
};

SteppedRing stepped_ring(double first, double second, double switch_time, double stop)
{
    SteppedRing ring;
    ring.time = irregular_grid(stop, 1.0 / (50.0 * std::max(first, second)), 7u);
    for (double t : ring.time) {
        const double phase = t < switch_time
                                 ? first * t
                                 : first * switch_time + second * (t - switch_time);
        const double swing = 0.2 * std::sin(2.0 * pi * phase);
        ring.positive.push_back(1.4 + swing);
        ring.negative.push_back(1.4 - swing);
    }
    return ring;
}

void write_ring(const std::string& path, const SteppedRing& ring)
{
    write_table(path, {"time", "bufp", "bufn"}, {ring.time, ring.positive, ring.negative});
}

std::string band_folder(const std::string& name)
{
    const std::string folder = scratch_folder() + "/" + name;
    std::remove((folder + "/table.txt").c_str());
    const std::string command = "mkdir -p '" + folder + "'";
    if (std::system(command.c_str()) != 0)
        throw CheckFailure("cannot make " + folder);
    return folder;
}

// Bands of width 10 % every 5 %, except band 3 of 9 %, which overlaps band 4 by
// 4/9 of itself while every other pair overlaps by half
void write_band_files(const std::string& folder)
{
    for (int code = 0; code < band_count; ++code) {
        const double low = 1.5e9 * std::pow(1.05, code);
        const double high = (code == 3 ? 1.09 : 1.1) * low;
        write_ring(folder + "/band" + std::to_string(code) + "-0.dat",
                   stepped_ring(low, low, 1.0, 12e-9));
        write_ring(folder + "/band" + std::to_string(code) + "-1.dat",
                   stepped_ring(high, high, 1.0, 12e-9));
    }
}

// One cap for every run, and another for the run named
void write_caps(const std::string& path, double cap, int special_code = -1,
                int special_limit = -1, double special_cap = 0.0)
{
    std::ofstream output(path);
    for (int code = 0; code < band_count; ++code)
        for (int limit = 0; limit < 2; ++limit)
            output << code << ' ' << limit << ' '
                   << (code == special_code && limit == special_limit ? special_cap : cap) << '\n';
}

std::vector<std::string> wave_arguments(const std::string& folder, const std::string& caps,
                                        const std::string& min_steps = "50")
{
    return {"--data",  folder, "--from", "4e-9", "--periods", "5", "--agree-pct", "0.2",
            "--table", folder + "/table.txt", "--step-caps", caps, "--min-steps", min_steps};
}

double figure(const std::string& text, const std::string& name)
{
    const std::size_t at = text.find(name + " = ");
    if (at == std::string::npos)
        throw CheckFailure("no " + name + " in the output");
    return std::stod(text.substr(at + name.size() + 3));
}

}  // namespace

TEST_CASE(ring_frequency_known_answer)
{
    // Rising crossings at every 0.5 ns, 4.5 to 10.0 ns inside the window
    const SteppedRing ring = stepped_ring(2.0e9, 2.0e9, 1.0, 10.2e-9);
    const RingFrequency frequency =
        ring_frequency(ring.time, ring.positive, ring.negative, 4.2e-9, 10);
    CHECK_NEAR(frequency.whole, 2.0e9, 2e5);
    CHECK(frequency.periods == 11);
    CHECK_NEAR(halves_mismatch_pct(frequency), 0.0, 0.01);
}

TEST_CASE(ring_halves_in_both_orders)
{
    // The step at 7 ns splits the 4 to 10 ns window near its middle edge.
    const SteppedRing rising = stepped_ring(2.0e9, 2.2e9, 7e-9, 10e-9);
    const RingFrequency up = ring_frequency(rising.time, rising.positive, rising.negative, 4e-9, 10);
    CHECK_NEAR(up.first_half, 2.0e9, 2e6);
    CHECK_NEAR(up.second_half, 2.2e9, 2e6);
    CHECK_NEAR(halves_mismatch_pct(up), 100.0 * 0.2 / 2.1, 0.3);

    const SteppedRing falling = stepped_ring(2.2e9, 2.0e9, 7e-9, 10e-9);
    const RingFrequency down =
        ring_frequency(falling.time, falling.positive, falling.negative, 4e-9, 10);
    // Here the middle edge falls before the step, so the second half is mixed.
    CHECK_NEAR(down.first_half, 2.2e9, 2e6);
    CHECK_NEAR(down.second_half, 2.0e9, 2e7);
    CHECK(halves_mismatch_pct(down) > 8.0);
}

TEST_CASE(ring_with_too_few_periods_fails)
{
    const SteppedRing ring = stepped_ring(1.2e9, 1.2e9, 1.0, 10e-9);
    CHECK_THROWS(ring_frequency(ring.time, ring.positive, ring.negative, 4e-9, 10));
    CHECK_THROWS(ring_frequency(ring.time, ring.positive, ring.negative, 11e-9, 2));
    const std::vector<double> flat(ring.time.size(), 1.4);
    CHECK_THROWS(ring_frequency(ring.time, flat, flat, 4e-9, 10));
}

TEST_CASE(ring_five_periods_from_rising_edges)
{
    // Rising crossings every 0.5 ns from 4.5 ns, falling ones 0.25 ns later
    const SteppedRing whole = stepped_ring(2.0e9, 2.0e9, 1.0, 7.1e-9);
    const RingFrequency frequency =
        ring_frequency(whole.time, whole.positive, whole.negative, 4.2e-9, 5);
    CHECK(frequency.periods == 5);
    CHECK_NEAR(frequency.whole, 2.0e9, 2e5);
    CHECK_NEAR(frequency.first_half, 2.0e9, 2e5);
    CHECK_NEAR(frequency.second_half, 2.0e9, 2e5);

    // Up to 6.9 ns the falling crossings hold five periods and the rising ones four.
    const SteppedRing short_ring = stepped_ring(2.0e9, 2.0e9, 1.0, 6.9e-9);
    CHECK_THROWS(ring_frequency(short_ring.time, short_ring.positive, short_ring.negative, 4.2e-9, 5));
}

TEST_CASE(band_waves_give_table_and_overlap)
{
    const std::string folder = band_folder("band_waves");
    write_band_files(folder);
    std::ostringstream out;
    std::ostringstream err;
    write_caps(folder + "/caps.txt", 5e-12);
    const int status = run_band_waves(wave_arguments(folder, folder + "/caps.txt"), out, err);
    CHECK(status == 0);
    const std::string text = out.str();
    CHECK_NEAR(figure(text, "overlap_pct"), 400.0 / 9.0, 0.2);
    CHECK(text.find("worst_pair = 3") != std::string::npos);
    CHECK(figure(text, "fewest_periods") >= 5.0);

    // Band 15 at Vhi runs at 3.430 GHz, so 5 ps keep 58.30 steps a cycle.
    CHECK_NEAR(figure(text, "steps_per_cycle_min"), 1.0 / (1.1 * 1.5e9 * std::pow(1.05, 15) * 5e-12),
               0.05);
    CHECK(figure(text, "steps_worst_band") == 15.0);
    CHECK(figure(text, "steps_worst_limit") == 1.0);
    const std::vector<Band> bands = read_bands_file(folder + "/table.txt");
    CHECK_NEAR(bands[15].high, 1.1 * 1.5e9 * std::pow(1.05, 15), 2e6);
    CHECK_NEAR(bands[0].low, 1.5e9, 2e6);
}

TEST_CASE(band_waves_unsettled_run_fails)
{
    const std::string folder = band_folder("band_waves_unsettled");
    write_band_files(folder);
    write_ring(folder + "/band9-1.dat", stepped_ring(2.4e9, 2.45e9, 7e-9, 12e-9));
    write_caps(folder + "/caps.txt", 5e-12);
    std::ostringstream out;
    std::ostringstream err;
    const int status = run_band_waves(wave_arguments(folder, folder + "/caps.txt"), out, err);
    CHECK(status != 0);
    CHECK(err.str().find("band9-1.dat") != std::string::npos);
    CHECK(out.str().empty());
}

TEST_CASE(band_waves_missing_or_garbled_file_fails)
{
    const std::string folder = band_folder("band_waves_broken");
    write_band_files(folder);
    std::remove((folder + "/band4-0.dat").c_str());
    write_caps(folder + "/caps.txt", 5e-12);
    std::ostringstream out;
    std::ostringstream err;
    const std::vector<std::string> arguments = wave_arguments(folder, folder + "/caps.txt");
    CHECK(run_band_waves(arguments, out, err) != 0);
    CHECK(err.str().find("band4-0.dat") != std::string::npos);

    // Rising crossings every 0.625 ns from 4.375 ns, four periods by 7 ns
    write_ring(folder + "/band4-0.dat", stepped_ring(1.6e9, 1.6e9, 1.0, 7e-9));
    CHECK(run_band_waves(arguments, out, err) != 0);
    CHECK(err.str().find("band4-0.dat: only 4 periods") != std::string::npos);

    std::ofstream garbled(folder + "/band4-0.dat");
    garbled << "time bufp bufn\n1e-9 1.4 oops\n2e-9 1.5 1.3\n";
    garbled.close();
    CHECK(run_band_waves(arguments, out, err) != 0);

    write_band_files(folder);
    CHECK(run_band_waves({"--data", folder, "--from", "4e-9"}, out, err) != 0);
    CHECK(out.str().empty());
}

// ------------------------------------------------------------------------------
// Steps a cycle from each run's cap
// ------------------------------------------------------------------------------

TEST_CASE(band_waves_fewest_steps_in_both_orders)
{
    const std::string folder = band_folder("band_waves_steps");
    write_band_files(folder);
    std::ostringstream first_out;
    std::ostringstream err;

    // Band 0 at Vlo, first in the sweep, runs at 1.5 GHz with a 15 ps cap.
    write_caps(folder + "/caps.txt", 4e-12, 0, 0, 15e-12);
    CHECK(run_band_waves(wave_arguments(folder, folder + "/caps.txt", "40"), first_out, err) == 0);
    CHECK_NEAR(figure(first_out.str(), "steps_per_cycle_min"), 1.0 / (1.5e9 * 15e-12), 0.05);
    CHECK(figure(first_out.str(), "steps_worst_band") == 0.0);
    CHECK(figure(first_out.str(), "steps_worst_limit") == 0.0);

    // Band 15 at Vhi, last in the sweep, with a 7 ps cap
    std::ostringstream last_out;
    write_caps(folder + "/caps.txt", 4e-12, 15, 1, 7e-12);
    CHECK(run_band_waves(wave_arguments(folder, folder + "/caps.txt", "40"), last_out, err) == 0);
    CHECK_NEAR(figure(last_out.str(), "steps_per_cycle_min"),
               1.0 / (1.1 * 1.5e9 * std::pow(1.05, 15) * 7e-12), 0.05);
    CHECK(figure(last_out.str(), "steps_worst_band") == 15.0);
    CHECK(figure(last_out.str(), "steps_worst_limit") == 1.0);
}

TEST_CASE(band_waves_too_few_steps_fail)
{
    const std::string folder = band_folder("band_waves_coarse");
    write_band_files(folder);
    std::ostringstream out;
    std::ostringstream err;

    // 6 ps keep 48.6 steps a cycle at band 15 and Vhi, and 51.0 at band 14.
    write_caps(folder + "/caps.txt", 6e-12);
    CHECK(run_band_waves(wave_arguments(folder, folder + "/caps.txt"), out, err) != 0);
    CHECK(err.str().find("run 15-1") != std::string::npos);
    CHECK(out.str().empty());

    // Band 0 alone too coarse
    std::ostringstream low_err;
    write_caps(folder + "/caps.txt", 4e-12, 0, 0, 14e-12);
    CHECK(run_band_waves(wave_arguments(folder, folder + "/caps.txt"), out, low_err) != 0);
    CHECK(low_err.str().find("run 0-0") != std::string::npos);
    CHECK(out.str().empty());
}

TEST_CASE(broken_step_caps_fail)
{
    CHECK_THROWS(read_step_caps_file(cases_folder() + "/bands_caps_missing.txt"));
    CHECK_THROWS(read_step_caps_file(cases_folder() + "/bands_caps_garbled.txt"));
    CHECK_THROWS(read_step_caps_file(cases_folder() + "/no_such_caps.txt"));
    std::istringstream duplicate("0 0 5e-12\n0 0 6e-12\n");
    CHECK_THROWS(read_step_caps(duplicate, "text"));
    std::istringstream out_of_range("0 2 5e-12\n");
    CHECK_THROWS(read_step_caps(out_of_range, "text"));
    std::istringstream zero("0 0 0\n");
    CHECK_THROWS(read_step_caps(zero, "text"));

    const std::string folder = band_folder("band_waves_caps");
    write_band_files(folder);
    std::ostringstream out;
    std::ostringstream err;
    CHECK(run_band_waves(wave_arguments(folder, cases_folder() + "/bands_caps_missing.txt"), out,
                         err) != 0);
    CHECK(err.str().find("run 7-1") != std::string::npos);
    write_caps(folder + "/caps.txt", 5e-12);
    CHECK(run_band_waves(wave_arguments(folder, folder + "/caps.txt", "none"), out, err) != 0);
    CHECK(out.str().empty());
}
