// ------------------------------------------------------------------------------
// test_waveform.cpp  Reading ngspice wrdata tables
// ------------------------------------------------------------------------------
#include "measure.hpp"
#include "runner.hpp"
#include "waveform.hpp"

#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

Waveform parse(const std::string& text)
{
    std::istringstream input(text);
    return Waveform::read(input, "text");
}

}  // namespace

// ------------------------------------------------------------------------------
// Well-formed tables
// ------------------------------------------------------------------------------

TEST_CASE(reads_columns_by_name)
{
    const Waveform wave = parse(
        " time            ref             v(out)          ivdd           \n"
        " 0.00000000e+00  0.00000000e+00  1.00000000e-03 -2.50000000e-03 \n"
        " 1.00000000e-13  6.00000000e-01  2.00000000e-03 -2.75000000e-03 \n"
        " 3.50000000e-13  1.20000000e+00  3.00000000e-03 -3.00000000e-03 \n");

    CHECK(wave.rows() == 3);
    CHECK(wave.time()[2] == 3.5e-13);
    CHECK(wave.column("ref")[1] == 0.6);
    CHECK(wave.column("v(out)")[2] == 3e-3);
    CHECK(wave.column("ivdd")[0] == -2.5e-3);
    CHECK(wave.has("ivdd"));
    CHECK(!wave.has("ivcc"));
}

TEST_CASE(accepts_repeated_time_and_blank_lines)
{
    const Waveform wave = parse("time a\n0 1\n1e-12 2\n\n1e-12 3\n2e-12 4\n");
    CHECK(wave.rows() == 4);
    CHECK(wave.column("a")[2] == 3.0);
}

// ------------------------------------------------------------------------------
// Refused input
// ------------------------------------------------------------------------------

TEST_CASE(missing_file_fails)
{
    CHECK_THROWS(Waveform::read_file(cases_folder() + "/no_such_file.dat"));
}

TEST_CASE(missing_column_fails)
{
    const Waveform wave = parse("time ref fb\n0 0 0\n1e-12 1 1\n");
    CHECK_THROWS(wave.column("outp"));
    CHECK_THROWS(wave.column("Ref"));
}

TEST_CASE(garbled_number_fails)
{
    CHECK_THROWS(Waveform::read_file(cases_folder() + "/wave_garbled.dat"));
    CHECK_THROWS(parse("time a\n0 1\n1e-12 2.0e-3x\n"));
    CHECK_THROWS(parse("time a\n0 1\n1e-12 nan\n"));
    CHECK_THROWS(parse("time a\n0 1\n1e-12 0x1p3\n"));
    CHECK_THROWS(parse("time a\n0 1\nwarning: step too small\n"));
}

TEST_CASE(row_with_wrong_field_count_fails)
{
    CHECK_THROWS(Waveform::read_file(cases_folder() + "/wave_short_row.dat"));
    CHECK_THROWS(parse("time a\n0 1\n1e-12 2 3\n"));
}

TEST_CASE(time_going_backwards_fails)
{
    CHECK_THROWS(Waveform::read_file(cases_folder() + "/wave_backwards.dat"));
}

TEST_CASE(malformed_header_fails)
{
    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse("time a b\n"));
    CHECK_THROWS(parse("time a\n0 1\n"));
    CHECK_THROWS(parse("0 1\n1e-12 2\n2e-12 3\n"));
    CHECK_THROWS(parse("t a\n0 1\n1e-12 2\n"));
    CHECK_THROWS(parse("time a a\n0 1 1\n1e-12 2 2\n"));
}
