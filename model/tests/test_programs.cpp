// ------------------------------------------------------------------------------
// test_programs.cpp  loopmeas, freqmeas and bandsum on known files
// ------------------------------------------------------------------------------
#include "measure.hpp"
#include "programs.hpp"
#include "runner.hpp"
#include "synthetic.hpp"
#include "text.hpp"

#include <map>
#include <sstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

struct Run {
    int                           status;
    std::string                   out;
    std::string                   err;
    std::map<std::string, double> figures;
    std::vector<std::string>      names;
};

// Every output line must read 'name = number'.
template <typename Program>
Run run(Program program, const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result{program(arguments, out, err), out.str(), err.str(), {}, {}};
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        const std::vector<std::string> fields = split_fields(line);
        double value = 0.0;
        if (fields.size() != 3 || fields[1] != "=" || !parse_number(fields[2], value))
            throw CheckFailure("malformed output line '" + line + "'");
        result.figures[fields[0]] = value;
        result.names.push_back(fields[0]);
    }
    return result;
}

void check_refused(const Run& result, const std::string& cause = "")
{
    CHECK(result.status != 0);
    CHECK(result.out.empty());
    CHECK(!result.err.empty());
    if (result.err.find(cause) == std::string::npos)
        throw CheckFailure("error '" + result.err + "' lacks '" + cause + "'");
}

// ------------------------------------------------------------------------------
// Synthetic locked run
// ------------------------------------------------------------------------------

struct LoopRun {
    double offset_ppm = 0.0;
    bool   with_ivcc  = true;
};

// 25 reference periods at 100 MHz and N = 28. Phase modulation at fref moves every output edge
// by 1.5 ps peak, and an offset on outp in phase with it moves the rising edges by another 1 ps
// peak and the falling edges back by 1 ps, so rising edges give 5 ps and falling edges 1 ps.
// vctrl carries 3 mV at fref and a 2 fref tone. A settling term that ends at 40 ns, ahead of
// the last 20 periods, must not reach any figure.
std::string write_loop_run(const std::string& name, const LoopRun& setup)
{
    const double reference = 100e6;
    const double omega = 2.0 * pi * 28.0 * reference;
    const double deviation = 1.5e-12 * omega;
    const double outp_offset = 1e-12 * omega * 0.37;
    const double feedback_period = 1.0 / (reference * (1.0 + setup.offset_ppm * 1e-6));
    const std::vector<double> time = irregular_grid(250e-9, 8e-12, 61);

    const auto settling = [](double t) { return std::max(0.0, 1.0 - t / 40e-9); };
    const auto tone = [&](double t) { return std::sin(2.0 * pi * reference * t); };
    const auto phase = [&](double t) {
        return omega * t + (1.0 + 2.0 * settling(t)) * deviation * tone(t);
    };

    const auto ref = [&](double t) { return pulse(t, 0, 1.2, 1e-9, 40e-12, 4.96e-9, 10e-9); };
    const auto fb = [&](double t) {
        return pulse(t, 0, 1.2, 3.5e-9, 40e-12, 0.5 * feedback_period - 40e-12, feedback_period);
    };
    const auto outp = [&](double t) {
        return 1.5 + (0.2 + 0.1 * settling(t)) * std::sin(phase(t)) + outp_offset * tone(t);
    };
    const auto outn = [&](double t) {
        return 1.5 - (0.17 + 0.1 * settling(t)) * std::sin(phase(t));
    };
    const auto vctrl = [&](double t) {
        return 0.6 + 0.05 * settling(t) + 3e-3 * std::sin(2.0 * pi * reference * t + 0.7) +
               10e-3 * std::sin(2.0 * pi * 2.0 * reference * t);
    };
    const auto ivdd = [&](double t) {
        return -10e-3 - 5e-3 * settling(t) - 2e-3 * std::sin(omega * t);
    };
    const auto ivcc = [&](double t) {
        return -8e-3 + 3e-3 * std::cos(2.0 * pi * reference * t);
    };

    std::vector<std::string> names = {"time", "ref", "fb", "outp", "outn", "vctrl", "ivdd",
                                      "ivcc"};
    std::vector<std::vector<double>> columns = {
        time,                 sample(time, ref),   sample(time, fb),   sample(time, outp),
        sample(time, outn),   sample(time, vctrl), sample(time, ivdd), sample(time, ivcc)};
    if (!setup.with_ivcc) {
        names.pop_back();
        columns.pop_back();
    }

    const std::string path = scratch_folder() + "/" + name;
    write_table(path, names, columns);
    return path;
}

std::vector<std::string> loop_arguments(const std::string& path, const std::string& last = "20")
{
    return {"--data", path, "--fref", "100e6", "--n", "28", "--last", last,
            "--kv", "1e9", "--vdd", "1.2", "--vcc", "2.5"};
}

}  // namespace

// ------------------------------------------------------------------------------
// loopmeas
// ------------------------------------------------------------------------------

TEST_CASE(loopmeas_locked_run)
{
    const Run result = run(run_loopmeas, loop_arguments(write_loop_run("locked.dat", {})));
    CHECK(result.status == 0);
    CHECK(result.err.empty());
    CHECK((result.names == std::vector<std::string>{"lock_error_ppm", "tie_pp_ps", "ripple_mv",
                                                     "spur_dbc", "swing_mv", "power_mw",
                                                     "fb_periods"}));

    // Spur of 1 GHz/V and 3 mV at 100 MHz is 20 log10(0.015). The swing of outn is 340 mV,
    // and a cycle whose peaks fall between samples of the 8 ps grid reads up to 1.9 mV less.
    CHECK_NEAR(result.figures.at("lock_error_ppm"), 0.0, 0.01);
    CHECK_NEAR(result.figures.at("tie_pp_ps"), 5.0, 0.05);
    CHECK_NEAR(result.figures.at("ripple_mv"), 3.0, 0.003);
    CHECK_NEAR(result.figures.at("spur_dbc"), -36.478, 0.01);
    CHECK_NEAR(result.figures.at("swing_mv"), 339.0, 1.0);
    CHECK_NEAR(result.figures.at("power_mw"), 32.0, 0.01);
    CHECK(result.figures.at("fb_periods") == 19);
}

TEST_CASE(loopmeas_feedback_30_ppm_fast)
{
    LoopRun setup;
    setup.offset_ppm = 30.0;
    const Run result = run(run_loopmeas, loop_arguments(write_loop_run("offset.dat", setup)));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("lock_error_ppm"), 30.0, 1.0);
}

TEST_CASE(loopmeas_missing_column_fails)
{
    LoopRun setup;
    setup.with_ivcc = false;
    const Run result = run(run_loopmeas, loop_arguments(write_loop_run("no_ivcc.dat", setup)));
    check_refused(result);
    CHECK(result.err.find("ivcc") != std::string::npos);
}

TEST_CASE(loopmeas_too_few_edges_fails)
{
    const std::string path = write_loop_run("locked.dat", {});
    check_refused(run(run_loopmeas, loop_arguments(path, "25")));
    CHECK(run(run_loopmeas, loop_arguments(path, "24")).status == 0);
}

TEST_CASE(loopmeas_bad_input_fails)
{
    check_refused(run(run_loopmeas, loop_arguments(scratch_folder() + "/no_such_run.dat")),
                  "cannot open");
    check_refused(run(run_loopmeas, loop_arguments(cases_folder() + "/wave_garbled.txt")),
                  "line 4: '6.00000O0000e-01' is not a number");
    check_refused(run(run_loopmeas, loop_arguments(cases_folder() + "/wave_backwards.txt")),
                  "line 5: time goes backwards");
    check_refused(run(run_loopmeas, loop_arguments(cases_folder() + "/wave_short_row.txt")),
                  "line 4: 7 fields, header has 8");
}

TEST_CASE(loopmeas_bad_options_fail)
{
    const std::string path = write_loop_run("locked.dat", {});
    std::vector<std::string> arguments = loop_arguments(path);
    arguments.resize(arguments.size() - 2);
    check_refused(run(run_loopmeas, arguments));

    arguments = loop_arguments(path);
    arguments[3] = "1e8x";
    check_refused(run(run_loopmeas, arguments));

    arguments = loop_arguments(path);
    arguments[3] = "50e6";
    check_refused(run(run_loopmeas, arguments));

    arguments = loop_arguments(path);
    arguments.push_back("--seed");
    arguments.push_back("1");
    check_refused(run(run_loopmeas, arguments));
}

// ------------------------------------------------------------------------------
// freqmeas
// ------------------------------------------------------------------------------

namespace {

// 80 MHz for the first 100 ns, then 120 MHz, as a 0.2 to 1.1 V square and as a pair
std::string write_two_rate_clock()
{
    const std::vector<double> time = irregular_grid(300e-9, 10e-12, 67);
    const auto clock = [](double t) {
        if (t < 100e-9)
            return pulse(t, 0.2, 1.1, 0.0, 40e-12, 6.25e-9 - 40e-12, 12.5e-9);
        const double period = 1.0 / 120e6;
        return pulse(t - 100e-9, 0.2, 1.1, 0.0, 40e-12, 0.5 * period - 40e-12, period);
    };
    const std::vector<double> single = sample(time, clock);
    const std::vector<double> inverse = sample(time, [&](double t) { return 1.3 - clock(t); });

    const std::string path = scratch_folder() + "/two_rate.dat";
    write_table(path, {"time", "clk", "clkb", "flat"},
                {time, single, inverse, sample(time, [](double) { return 0.6; })});
    return path;
}

}  // namespace

TEST_CASE(freqmeas_single_column_after_from)
{
    const std::string path = write_two_rate_clock();
    const Run result = run(run_freqmeas, {"--data", path, "--col1", "clk", "--from", "100e-9"});
    CHECK(result.status == 0);
    CHECK((result.names == std::vector<std::string>{"freq_hz", "periods", "first_edge_s"}));
    CHECK_NEAR(result.figures.at("freq_hz"), 120e6, 1.0);
    CHECK(result.figures.at("periods") == 23);
    CHECK_NEAR(result.figures.at("first_edge_s"), 100.02e-9, 1e-12);
}

TEST_CASE(freqmeas_pair_before_and_after_change)
{
    const std::string path = write_two_rate_clock();
    const Run late = run(run_freqmeas, {"--data", path, "--col1", "clk", "--col2", "clkb",
                                        "--from", "100e-9"});
    CHECK(late.status == 0);
    CHECK_NEAR(late.figures.at("freq_hz"), 120e6, 1.0);
    CHECK_NEAR(late.figures.at("first_edge_s"), 100.02e-9, 1e-12);

    // From zero the 8 slow and 24 fast periods average over their span.
    const Run whole = run(run_freqmeas, {"--data", path, "--col1", "clk", "--col2", "clkb"});
    CHECK(whole.status == 0);
    CHECK(whole.figures.at("periods") == 31);
    CHECK_NEAR(whole.figures.at("freq_hz"), 31.0 / (100e-9 + 23.0 / 120e6), 1.0);
}

TEST_CASE(freqmeas_bad_input_fails)
{
    const std::string path = write_two_rate_clock();
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "clock"}), "no column 'clock'");
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "flat"}), "too few rising edges");
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "clk", "--from", "299.99e-9"}),
                  "too few rising edges");
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "clk", "--from", "1e-6"}),
                  "--from lies at or after the end");
    check_refused(run(run_freqmeas, {"--data", cases_folder() + "/wave_garbled.txt", "--col1",
                                     "ref"}),
                  "is not a number");
    check_refused(run(run_freqmeas, {"--data", scratch_folder() + "/no_such.dat", "--col1", "a"}),
                  "cannot open");
    check_refused(run(run_freqmeas, {"--col1", "clk"}), "option --data is required");
}

// ------------------------------------------------------------------------------
// bandsum
// ------------------------------------------------------------------------------

TEST_CASE(bandsum_uneven_table)
{
    const Run result = run(run_bandsum, {cases_folder() + "/bands_uneven.txt"});
    CHECK(result.status == 0);
    CHECK((result.names == std::vector<std::string>{"setting_margin_pct", "overlap_pct",
                                                     "worst_pair", "worst_setting_ghz"}));
    CHECK_NEAR(result.figures.at("setting_margin_pct"), 33.3333, 1e-3);
    CHECK_NEAR(result.figures.at("overlap_pct"), 16.6667, 1e-3);
    CHECK(result.figures.at("worst_pair") == 14);
    CHECK(result.figures.at("worst_setting_ghz") == 2.4);
}

TEST_CASE(bandsum_even_table)
{
    const Run result = run(run_bandsum, {cases_folder() + "/bands_linear.txt"});
    CHECK(result.status == 0);
    CHECK(result.figures.at("setting_margin_pct") == 50);
    CHECK(result.figures.at("overlap_pct") == 50);
    CHECK(result.figures.at("worst_pair") == 0);
    CHECK(result.figures.at("worst_setting_ghz") == 1.6);
}

TEST_CASE(bandsum_bad_tables_fail)
{
    check_refused(run(run_bandsum, {cases_folder() + "/bands_inverted.txt"}));
    check_refused(run(run_bandsum, {cases_folder() + "/bands_missing.txt"}));
    check_refused(run(run_bandsum, {cases_folder() + "/bands_garbled.txt"}));
    check_refused(run(run_bandsum, {cases_folder() + "/no_such_bands.txt"}));
    check_refused(run(run_bandsum, {}));
}
