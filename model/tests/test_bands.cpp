// ------------------------------------------------------------------------------
// test_bands.cpp  Band overlap and setting margin
// ------------------------------------------------------------------------------
#include "bands.hpp"
#include "measure.hpp"
#include "runner.hpp"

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
