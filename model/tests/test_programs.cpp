// ------------------------------------------------------------------------------
// test_programs.cpp  loopmeas, freqmeas and bandsum on known files
// ------------------------------------------------------------------------------
#include "measure.hpp"
#include "programs.hpp"
#include "runner.hpp"
#include "synthetic.hpp"
#include "text.hpp"

#include <cmath>
#include <fstream>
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
    return {"locked", "--data", path, "--fref", "100e6", "--n", "28", "--last", last,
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
    arguments[4] = "1e8x";
    check_refused(run(run_loopmeas, arguments), "--fref needs a number");

    arguments = loop_arguments(path);
    arguments[4] = "50e6";
    check_refused(run(run_loopmeas, arguments), "not near 5e+07 Hz");

    arguments = loop_arguments(path);
    arguments.push_back("--seed");
    arguments.push_back("1");
    check_refused(run(run_loopmeas, arguments), "unknown option '--seed'");

    arguments = loop_arguments(path);
    arguments[0] = "lock";
    check_refused(run(run_loopmeas, arguments), "unknown measurement 'lock'");
    check_refused(run(run_loopmeas, {}), "name a measurement");
}

TEST_CASE(loopmeas_preset_error)
{
    // vctrl averages 0.6 V over the window, and 1 GHz/V at 2.8 GHz makes 1 mV 357 ppm.
    std::vector<std::string> arguments = loop_arguments(write_loop_run("locked.dat", {}));
    arguments.push_back("--preset");
    arguments.push_back("0.601");
    const Run result = run(run_loopmeas, arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("preset_error_mv"), -1.0, 1e-3);
    CHECK_NEAR(result.figures.at("preset_error_ppm"), -357.14, 0.5);
}

// ------------------------------------------------------------------------------
// loopmeas settle, step and warmup
// ------------------------------------------------------------------------------

namespace {

std::vector<double> reference_rises(int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(1e-9 + k * 10e-9);
    return edges;
}

// 30 periods with fb 3 ns behind ref plus a start error that decays by e every 3 periods.
// A kick on the last measured fb edge leaves the run unsettled. The 200 ps edges keep the
// crossings exact on the irregular grid.
std::string write_settle_run(const std::string& name, double start_error, bool kicked)
{
    const std::vector<double> references = reference_rises(30);
    std::vector<double> feedback;
    for (int k = 0; k < 30; ++k)
        feedback.push_back(references[k] + 3e-9 + start_error * std::exp(-k / 3.0) +
                           (kicked && k == 28 ? 5e-12 : 0.0));
    const std::vector<double> time = irregular_grid(300e-9, 20e-12, 71);

    const std::string path = scratch_folder() + "/" + name;
    write_table(path, {"time", "ref", "fb", "vctrl", "vmaster", "vmid"},
                {time,
                 sample(time, [&](double t) { return edge_train(t, references, 5e-9, 200e-12, 1.2); }),
                 sample(time, [&](double t) { return edge_train(t, feedback, 5e-9, 200e-12, 1.2); }),
                 sample(time, [](double t) { return 0.6 + 0.01 * std::exp(-t / 30e-9); }),
                 sample(time, [](double t) { return 0.6 + 0.1 * std::sin(2.0 * pi * 1e8 * t); }),
                 sample(time, [](double t) { return 0.59 + 0.002 * std::cos(2.0 * pi * 1e8 * t); })});
    return path;
}

std::vector<std::string> settle_arguments(const std::string& path)
{
    return {"settle", "--data", path, "--fref", "100e6", "--vdd", "1.2", "--band-ps", "1",
            "--span", "8", "--before-ref", "2.5e-9"};
}

}  // namespace

TEST_CASE(settle_from_late_feedback)
{
    const Run result = run(run_loopmeas, settle_arguments(write_settle_run("late.dat", 400e-12, false)));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("start_error_ui"), 0.04, 1e-4);
    CHECK_NEAR(result.figures.at("lock_offset_ps"), 3000.1497, 0.001);
    CHECK_NEAR(result.figures.at("settled_ns"), 181.0, 0.01);
    CHECK_NEAR(result.figures.at("vctrl_lock_v"), 0.6, 1e-4);

    // vmaster at 288.5 ns is 0.6 + 0.1 sin(2 pi 0.85), vmid there 0.59 + 0.002 cos(2 pi 0.85)
    CHECK_NEAR(result.figures.at("vmaster_at_v"), 0.6 + 0.1 * std::sin(2.0 * pi * 0.85), 1e-3);
    CHECK_NEAR(result.figures.at("vmid_at_v"), 0.59 + 0.002 * std::cos(2.0 * pi * 0.85), 2e-5);
    CHECK_NEAR(result.figures.at("vmid_lock_v"), 0.59, 2e-6);
    CHECK(result.figures.at("periods") == 29);
}

TEST_CASE(settle_from_early_feedback)
{
    const Run result = run(run_loopmeas, settle_arguments(write_settle_run("early.dat", -400e-12, false)));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("start_error_ui"), -0.04, 1e-4);
    CHECK_NEAR(result.figures.at("settled_ns"), 181.0, 0.01);
}

TEST_CASE(settle_unsettled_run_fails)
{
    check_refused(run(run_loopmeas, settle_arguments(write_settle_run("kicked.dat", 400e-12, true))),
                  "the last 8 values spread by more than 1e-12");
    std::vector<std::string> arguments =
        settle_arguments(write_settle_run("late.dat", 400e-12, false));
    arguments[12] = "12e-9";
    check_refused(run(run_loopmeas, arguments), "--before-ref must lie inside");
    arguments = settle_arguments(cases_folder() + "/wave_short_row.txt");
    check_refused(run(run_loopmeas, arguments), "7 fields, header has 8");
}

namespace {

// 12 periods, fb 3 ns behind ref plus the listed errors, output at 28 cycles a period.
// The 200 ps edges keep the crossings exact on the irregular grid.
std::string write_step_run(const std::string& name, const std::vector<double>& errors)
{
    const std::vector<double> references = reference_rises(12);
    std::vector<double> feedback;
    for (int k = 0; k < 12; ++k)
        feedback.push_back(references[k] + 3e-9 + errors[static_cast<std::size_t>(k)]);
    const std::vector<double> time = irregular_grid(120e-9, 12e-12, 73);
    const auto output = [](double t) { return 0.15 * std::sin(2.0 * pi * 2.8e9 * (t - 0.1e-9)); };

    const std::string path = scratch_folder() + "/" + name;
    write_table(path, {"time", "ref", "fb", "outp", "outn"},
                {time,
                 sample(time, [&](double t) { return edge_train(t, references, 5e-9, 200e-12, 1.2); }),
                 sample(time, [&](double t) { return edge_train(t, feedback, 5e-9, 200e-12, 1.2); }),
                 sample(time, [&](double t) { return 1.5 + output(t); }),
                 sample(time, [&](double t) { return 1.5 - output(t); })});
    return path;
}

std::vector<double> geometric(double first, double ratio)
{
    std::vector<double> values;
    for (int k = 0; k < 12; ++k)
        values.push_back(first * std::pow(ratio, k));
    return values;
}

std::vector<std::string> step_arguments(const std::string& path)
{
    return {"step", "--data", path, "--fref", "100e6", "--n", "28", "--vdd", "1.2",
            "--lock-ps", "3000", "--periods", "10"};
}

// The model's answer: the same errors, with 10 ps more at period 3
std::string write_model_answer(const std::vector<double>& errors, std::size_t count)
{
    const std::string path = scratch_folder() + "/model_step.txt";
    std::ofstream output(path);
    output << "step_ui = 0.02\n";
    for (std::size_t k = 0; k < count; ++k)
        output << "err_" << k << "_ps = " << errors[k] * 1e12 + (k == 3 ? 10.0 : 0.0) << "\n"
               << "cycles_" << k << " = 28\n";
    return path;
}

}  // namespace

TEST_CASE(step_later_reference_corrected)
{
    const std::vector<double> errors = geometric(-200e-12, 0.7);
    const Run result = run(run_loopmeas, step_arguments(write_step_run("step_late.dat", errors)));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("err_0_ps"), -200.0, 0.05);
    CHECK_NEAR(result.figures.at("err_9_ps"), -200.0 * std::pow(0.7, 9), 0.05);
    CHECK(result.figures.at("cycles_0") == 28);
    CHECK(result.figures.at("cycles_total") == 280);
    CHECK(result.figures.at("count_ok") == 1);
    CHECK(result.figures.at("correction_sign") == 1);
}

TEST_CASE(step_earlier_reference_corrected)
{
    const Run result = run(run_loopmeas, step_arguments(write_step_run("step_early.dat",
                                                                      geometric(200e-12, 0.7))));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("err_0_ps"), 200.0, 0.05);
    CHECK(result.figures.at("correction_sign") == 1);
}

TEST_CASE(step_growing_error_has_wrong_sign)
{
    const Run late = run(run_loopmeas, step_arguments(write_step_run("grow_late.dat",
                                                                    geometric(-100e-12, 1.1))));
    CHECK(late.status == 0);
    CHECK(late.figures.at("correction_sign") == -1);
    const Run early = run(run_loopmeas, step_arguments(write_step_run("grow_early.dat",
                                                                     geometric(100e-12, 1.1))));
    CHECK(early.figures.at("correction_sign") == -1);
}

TEST_CASE(step_mirror_removes_a_shared_drift)
{
    // Both runs drift 100 ps a period, enough to hide the correction in one run alone. The
    // later ref gives -200 ps decaying, the earlier +200 ps.
    std::vector<double> later = geometric(-200e-12, 0.7);
    std::vector<double> earlier = geometric(200e-12, 0.7);
    for (std::size_t k = 0; k < later.size(); ++k) {
        later[k] -= 100e-12 * k;
        earlier[k] -= 100e-12 * k;
    }
    std::vector<std::string> arguments = step_arguments(write_step_run("mirror_late.dat", later));
    const Run alone = run(run_loopmeas, arguments);
    CHECK_NEAR(alone.figures.at("err_9_ps"), -200.0 * std::pow(0.7, 9) - 900.0, 0.05);
    CHECK(alone.figures.at("correction_sign") == -1);

    arguments.insert(arguments.end(), {"--mirror", write_step_run("mirror_early.dat", earlier)});
    const Run both = run(run_loopmeas, arguments);
    CHECK(both.status == 0);
    CHECK_NEAR(both.figures.at("err_0_ps"), -200.0, 0.05);
    CHECK_NEAR(both.figures.at("err_9_ps"), -200.0 * std::pow(0.7, 9), 0.05);
    CHECK_NEAR(both.figures.at("common_9_ps"), -900.0, 0.05);
    CHECK(both.figures.at("correction_sign") == 1);

    // The mirror in place of the forward run turns the response over.
    arguments[2] = scratch_folder() + "/mirror_early.dat";
    arguments.back() = scratch_folder() + "/mirror_late.dat";
    CHECK_NEAR(run(run_loopmeas, arguments).figures.at("err_0_ps"), 200.0, 0.05);
}

TEST_CASE(step_overshoot_keeps_the_right_sign)
{
    // Ringing at 0.85 a period with a phase that carries the error through zero
    std::vector<double> errors;
    for (int k = 0; k < 12; ++k)
        errors.push_back(-200e-12 * std::pow(0.85, k) * std::cos(0.35 * k));
    const Run result = run(run_loopmeas, step_arguments(write_step_run("ringing.dat", errors)));
    CHECK(result.status == 0);
    CHECK(result.figures.at("err_9_ps") > 0.0);
    CHECK(result.figures.at("correction_sign") == 1);
}

TEST_CASE(step_without_correction_has_no_sign)
{
    const Run result = run(run_loopmeas, step_arguments(write_step_run("flat.dat",
                                                                      geometric(-200e-12, 0.995))));
    CHECK(result.status == 0);
    CHECK(result.figures.at("correction_sign") == 0);
}

TEST_CASE(step_against_the_model)
{
    const std::vector<double> errors = geometric(-200e-12, 0.7);
    std::vector<std::string> arguments = step_arguments(write_step_run("step_model.dat", errors));
    arguments.insert(arguments.end(), {"--model", write_model_answer(errors, 10), "--step-ui", "0.02"});
    const Run result = run(run_loopmeas, arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("model_error_pct"), 5.0, 0.01);

    // The share is of the step, whichever its sign.
    arguments.back() = "-0.02";
    CHECK_NEAR(run(run_loopmeas, arguments).figures.at("model_error_pct"), 5.0, 0.01);
}

TEST_CASE(step_bad_model_fails)
{
    const std::vector<double> errors = geometric(-200e-12, 0.7);
    std::vector<std::string> arguments = step_arguments(write_step_run("step_model.dat", errors));
    arguments.insert(arguments.end(), {"--model", write_model_answer(errors, 9), "--step-ui", "0.02"});
    check_refused(run(run_loopmeas, arguments), "has no err_9_ps");
    arguments[14] = scratch_folder() + "/no_model.txt";
    check_refused(run(run_loopmeas, arguments), "cannot open");
    arguments[14] = cases_folder() + "/wave_garbled.txt";
    check_refused(run(run_loopmeas, arguments), "has no err_0_ps");
    arguments = step_arguments(write_step_run("step_model.dat", errors));
    arguments[12] = "12";
    check_refused(run(run_loopmeas, arguments), "too few ref edges in the window (12, need 13)");
}

TEST_CASE(step_fit_against_the_model_gain_and_latency)
{
    // Sampled loop with K = 0.28, update 0.515 and 1.8 periods, stepped by 0.02 of 10 ns
    std::vector<double> errors;
    for (double value : loop_step_response(0.28, 0.515, 1.8, 12))
        errors.push_back(200e-12 * value);
    std::vector<std::string> arguments = step_arguments(write_step_run("step_fit.dat", errors));
    arguments.insert(arguments.end(), {"--step-ui", "0.02", "--update", "0.515", "--model-k", "0.35",
                                       "--model-latency", "2.8"});
    const Run result = run(run_loopmeas, arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("k"), 0.28, 0.003);
    CHECK_NEAR(result.figures.at("latency"), 1.8, 0.01);
    CHECK_NEAR(result.figures.at("k_error_pct"), -20.0, 1.0);
    CHECK_NEAR(result.figures.at("latency_error_periods"), -1.0, 0.01);
    CHECK(result.figures.at("fit_rms_pct") < 0.5);

    // A model short of its latency, or an update that is no number, is refused.
    arguments.pop_back();
    arguments.pop_back();
    check_refused(run(run_loopmeas, arguments), "--model-latency is required");
    arguments = step_arguments(write_step_run("step_fit.dat", errors));
    arguments.insert(arguments.end(), {"--step-ui", "0.02", "--update", "half"});
    check_refused(run(run_loopmeas, arguments), "needs a number");
}

namespace {

// Output chirping by 100 ppm between the halves of 5 to 25 ns, fb every 10 ns from 3 ns
std::string write_warmup_run(double vctrl_slope = 0.0)
{
    const double start = 2.79e9;
    const double slope = 100e-6 * start / 10e-9;
    const std::vector<double> time = irregular_grid(30e-9, 2e-12, 79);
    const auto phase = [&](double t) { return 2.0 * pi * (start * t + 0.5 * slope * t * t); };

    const std::string path = scratch_folder() + "/warmup.dat";
    write_table(path, {"time", "fb", "outp", "outn", "vctrl", "vmid"},
                {time,
                 sample(time, [](double t) { return edge_train(t, {3e-9, 13e-9, 23e-9}, 5e-9, 40e-12, 1.2); }),
                 sample(time, [&](double t) { return 1.5 + 0.15 * std::sin(phase(t)); }),
                 sample(time, [&](double t) { return 1.5 - 0.15 * std::sin(phase(t)); }),
                 sample(time, [&](double t) {
                     return 0.55 + vctrl_slope * (t - 15e-9) + 0.002 * std::sin(2.0 * pi * 1e8 * t);
                 }),
                 sample(time, [](double t) { return 0.6 - 1e-3 * t / 30e-9; })});
    return path;
}

}  // namespace

TEST_CASE(warmup_frequency_and_drift)
{
    const Run result = run(run_loopmeas, {"warmup", "--data", write_warmup_run(), "--vdd", "1.2",
                                          "--from", "5e-9", "--to", "25e-9"});
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("freq_hz") / (2.79e9 * (1.0 + 150e-6)) - 1.0, 0.0, 10e-6);
    CHECK_NEAR(result.figures.at("drift_ppm"), 100.0, 10.0);
    CHECK_NEAR(result.figures.at("vctrl_v"), 0.55, 1e-5);
    CHECK_NEAR(result.figures.at("vmid_v"), 0.6 - 0.5e-3, 1e-7);
    CHECK_NEAR(result.figures.at("fb_last_s"), 23e-9, 1e-13);
    CHECK_NEAR(result.figures.at("fb_period_s"), 10e-9, 1e-13);
}

TEST_CASE(warmup_drift_at_fixed_vctrl)
{
    // 100 ppm in 10 ns, all of it from vctrl rising 1 mV in 10 ns at 0.1 per volt
    const Run following = run(run_loopmeas, {"warmup", "--data", write_warmup_run(1e-3 / 10e-9),
                                            "--vdd", "1.2", "--from", "5e-9", "--to", "25e-9",
                                            "--gain", "0.1"});
    CHECK(following.status == 0);
    CHECK_NEAR(following.figures.at("drift_ppm"), 100.0, 10.0);
    CHECK_NEAR(following.figures.at("ring_drift_ppm"), 0.0, 2.0);

    // With vctrl still, the ring itself drifts.
    std::vector<std::string> arguments = {"warmup", "--data", write_warmup_run(), "--vdd", "1.2",
                                          "--from", "5e-9", "--to", "25e-9", "--gain", "0.1"};
    const Run still = run(run_loopmeas, arguments);
    CHECK_NEAR(still.figures.at("ring_drift_ppm"), 100.0, 10.0);
    arguments.back() = "0.1x";
    check_refused(run(run_loopmeas, arguments), "needs a number");
}

TEST_CASE(warmup_bad_window_fails)
{
    const std::string path = write_warmup_run();
    check_refused(run(run_loopmeas, {"warmup", "--data", path, "--vdd", "1.2", "--from", "5e-9",
                                     "--to", "40e-9"}),
                  "lies outside the data");
    check_refused(run(run_loopmeas, {"warmup", "--data", path, "--vdd", "1.2", "--from", "24e-9"}),
                  "too few fb edges");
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

TEST_CASE(freqmeas_fewest_steps_slow_then_fast)
{
    // 8.33 ns at 120 MHz over a 0.1 ns cap, and 12.5 ns at 80 MHz before the change
    const std::string path = write_two_rate_clock();
    const Run whole = run(run_freqmeas, {"--data", path, "--col1", "clk", "--col2", "clkb",
                                         "--cap", "0.1e-9"});
    CHECK(whole.status == 0);
    CHECK((whole.names ==
           std::vector<std::string>{"freq_hz", "periods", "first_edge_s", "steps_min"}));
    CHECK_NEAR(whole.figures.at("steps_min"), 83.3333, 1e-3);

    const Run early = run(run_freqmeas, {"--data", path, "--col1", "clk", "--to", "100e-9",
                                         "--cap", "0.1e-9"});
    CHECK(early.status == 0);
    CHECK_NEAR(early.figures.at("steps_min"), 125.0, 1e-3);
}

TEST_CASE(freqmeas_fewest_steps_fast_then_slow)
{
    std::vector<double> rising;
    for (int k = 0; k < 10; ++k)
        rising.push_back(1e-9 + k / 120e6);
    for (int k = 1; k <= 10; ++k)
        rising.push_back(rising[9] + k / 80e6);
    const std::vector<double> time = irregular_grid(220e-9, 10e-12, 41);
    const std::string path = scratch_folder() + "/fast_then_slow.dat";
    write_table(path, {"time", "clk", "clkb"},
                {time, sample(time, [&](double t) { return edge_train(t, rising, 3e-9, 40e-12, 1.2); }),
                 sample(time, [&](double t) { return 1.2 - edge_train(t, rising, 3e-9, 40e-12, 1.2); })});

    const Run result = run(run_freqmeas, {"--data", path, "--col1", "clk", "--col2", "clkb",
                                          "--cap", "0.1e-9"});
    CHECK(result.status == 0);
    CHECK(result.figures.at("periods") == 19);
    CHECK_NEAR(result.figures.at("steps_min"), 83.3333, 1e-3);
}

TEST_CASE(freqmeas_bad_cap_fails)
{
    const std::string path = write_two_rate_clock();
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "clk", "--cap", "0"}),
                  "--cap must be positive");
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "clk", "--cap", "-7e-12"}),
                  "--cap must be positive");
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "clk", "--cap", "7ps"}),
                  "--cap needs a number");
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
    check_refused(run(run_freqmeas, {"--data", path, "--col1", "clk", "--from", "50e-9", "--to",
                                     "40e-9"}),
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
                                                     "worst_pair", "worst_setting_ghz",
                                                     "guard_excess_pct", "guard_worst_band"}));
    CHECK_NEAR(result.figures.at("setting_margin_pct"), 33.3333, 1e-3);
    CHECK_NEAR(result.figures.at("overlap_pct"), 16.6667, 1e-3);
    CHECK(result.figures.at("worst_pair") == 14);
    CHECK(result.figures.at("worst_setting_ghz") == 2.4);
    CHECK_NEAR(result.figures.at("guard_excess_pct"), 6.25 - 2.78125, 1e-4);
    CHECK(result.figures.at("guard_worst_band") == 0);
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
