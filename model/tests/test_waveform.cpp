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

TEST_CASE(reads_committed_case)
{
    const Waveform wave = Waveform::read_file(cases_folder() + "/wave_good.txt");
    CHECK(wave.rows() == 3);
    CHECK(wave.time()[2] == 2.5e-11);
    CHECK(wave.column("ref")[1] == 0.6);
    CHECK(wave.column("fb")[2] == 0.9);
}

// ------------------------------------------------------------------------------
// Refused input
// ------------------------------------------------------------------------------

TEST_CASE(missing_file_fails)
{
    CHECK_THROWS_WITH(Waveform::read_file(cases_folder() + "/no_such_file.txt"), "cannot open");
}

TEST_CASE(missing_column_fails)
{
    const Waveform wave = parse("time ref fb\n0 0 0\n1e-12 1 1\n");
    CHECK_THROWS_WITH(wave.column("outp"), "text has no column 'outp'");
    CHECK_THROWS_WITH(wave.column("Ref"), "text has no column 'Ref'");
}

TEST_CASE(garbled_number_in_case_fails)
{
    CHECK_THROWS_WITH(Waveform::read_file(cases_folder() + "/wave_garbled.txt"),
                      "wave_garbled.txt line 4: '6.00000O0000e-01' is not a number");
}

TEST_CASE(garbled_number_fails)
{
    CHECK_THROWS_WITH(parse("time a\n0 1\n1e-12 2.0e-3x\n"), "line 3: '2.0e-3x' is not a number");
    CHECK_THROWS_WITH(parse("time a\n0 1\n1e-12 nan\n"), "line 3: 'nan' is not a number");
    CHECK_THROWS_WITH(parse("time a\n0 1\n1e-12 0x1p3\n"), "line 3: '0x1p3' is not a number");
    CHECK_THROWS_WITH(parse("time a\n0 1\nwarning: step too small\n"),
                      "line 3: 4 fields, header has 2");
}

TEST_CASE(short_row_in_case_fails)
{
    CHECK_THROWS_WITH(Waveform::read_file(cases_folder() + "/wave_short_row.txt"),
                      "wave_short_row.txt line 4: 7 fields, header has 8");
}

TEST_CASE(short_row_fails)
{
    CHECK_THROWS_WITH(parse("time a b\n0 1 2\n1e-12 2\n2e-12 3 4\n"),
                      "text line 3: 2 fields, header has 3");
}

TEST_CASE(long_row_fails)
{
    CHECK_THROWS_WITH(parse("time a\n0 1\n1e-12 2 3\n"), "text line 3: 3 fields, header has 2");
}

TEST_CASE(time_going_backwards_in_case_fails)
{
    CHECK_THROWS_WITH(Waveform::read_file(cases_folder() + "/wave_backwards.txt"),
                      "wave_backwards.txt line 5: time goes backwards");
}

TEST_CASE(time_going_backwards_fails)
{
    CHECK_THROWS_WITH(parse("time a\n0 1\n2e-12 2\n1e-12 3\n3e-12 4\n"),
                      "text line 4: time goes backwards");
}

TEST_CASE(malformed_header_fails)
{
    CHECK_THROWS_WITH(parse(""), "text is empty");
    CHECK_THROWS_WITH(parse("\n\n"), "text is empty");
    CHECK_THROWS_WITH(parse("time a b\n"), "fewer than two rows");
    CHECK_THROWS_WITH(parse("time a\n0 1\n"), "fewer than two rows");
    CHECK_THROWS_WITH(parse("0 1\n1e-12 2\n2e-12 3\n"), "first column is '0', not 'time'");
    CHECK_THROWS_WITH(parse("t a\n0 1\n1e-12 2\n"), "first column is 't', not 'time'");
    CHECK_THROWS_WITH(parse("time a a\n0 1 1\n1e-12 2 2\n"), "column 'a' appears twice");
}
