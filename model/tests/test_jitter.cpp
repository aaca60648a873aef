// ------------------------------------------------------------------------------
// test_jitter.cpp  ISF, noise tables, integrals and loop shaping
// ------------------------------------------------------------------------------
#include "fit.hpp"
#include "jitter.hpp"
#include "model_cases.hpp"
#include "runner.hpp"

#include <cmath>
#include <fstream>

using namespace tulip;
using namespace tulip::testing;

namespace {

std::string write_scratch(const std::string& name, const std::string& text)
{
    const std::string path = scratch_folder() + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::vector<KickResponse> sine_responses(double amplitude, double offset, int count, double charge)
{
    std::vector<KickResponse> responses;
    for (int k = 0; k < count; ++k) {
        KickResponse response;
        response.phase       = std::fmod(0.37 + 0.61 * k / count + 0.39 * (k % 2), 1.0);
        response.sensitivity = offset + amplitude * std::sin(2.0 * M_PI * response.phase);
        response.charge      = charge;
        responses.push_back(response);
    }
    return responses;
}

}  // namespace

// ------------------------------------------------------------------------------
// ISF
// ------------------------------------------------------------------------------

TEST_CASE(isf_of_a_sine)
{
    const Isf isf = isf_from_responses(sine_responses(3.0e13, 0.5e13, 36, 1e-15));
    CHECK_NEAR(isf.dc, 0.5e13, 0.01e13);
    CHECK_NEAR(isf.rms, std::sqrt(0.25 + 4.5) * 1e13, 0.02e13);
    CHECK_NEAR(isf.peak, 3.5e13, 0.05e13);
    CHECK_NEAR(isf_at(isf, 0.25), 3.5e13, 0.05e13);
    CHECK_NEAR(isf_at(isf, 0.75), -2.5e13, 0.05e13);
}

TEST_CASE(isf_linearity_check)
{
    std::vector<KickResponse> responses = sine_responses(3.0e13, 0.0, 24, 1e-15);
    KickResponse larger;
    larger.phase       = 0.25;
    larger.sensitivity = 3.0e13;
    larger.charge      = 2e-15;
    responses.push_back(larger);
    const Isf isf = isf_from_responses(responses);
    CHECK(isf.phase.size() == 24);
    CHECK_NEAR(isf_nonlinearity(isf, responses), 0.0, 0.01);

    responses.back().sensitivity = 2.4e13;
    CHECK_NEAR(isf_nonlinearity(isf, responses), 0.2, 0.01);

    responses.pop_back();
    CHECK_MODEL_ERROR(isf_nonlinearity(isf, responses), "larger charge");
    CHECK_MODEL_ERROR(isf_from_responses(sine_responses(1.0, 0.0, 3, 1e-15)), "four or more");
}

// A kick that moves every later crossing 1 ps earlier, at a 350 ps cycle
TEST_CASE(kick_advance_and_its_sign)
{
    const double cycle = 350e-12, shift = 1e-12, charge = 2e-15;
    std::vector<double> crossings;
    for (int n = 0; n < 40; ++n)
        crossings.push_back(n * cycle - (n >= 10 ? shift : 0.0));
    const Kick kick{9.3 * cycle, charge};

    const std::vector<KickResponse> responses = kick_responses(crossings, {kick});
    CHECK(responses.size() == 1);
    CHECK_NEAR(responses[0].sensitivity, 2.0 * M_PI * shift / cycle / charge, 1e-3 * 2.0 * M_PI * shift / cycle / charge);
    CHECK_NEAR(responses[0].phase, 0.3, 1e-9);

    CHECK_MODEL_ERROR(kick_responses(crossings, {Kick{1.5 * cycle, charge}}), "before the kick");
    CHECK_MODEL_ERROR(kick_responses(crossings, {Kick{37.5 * cycle, charge}}), "after the kick");
    CHECK_MODEL_ERROR(kick_responses(crossings, {kick, Kick{12.5 * cycle, charge}}), "inside the fit");
}

TEST_CASE(crossings_and_pin_gain)
{
    std::vector<double> time, signal;
    for (int k = 0; k <= 20000; ++k) {
        const double t = k * 1e-12;
        const double frequency = t < 10e-9 ? 2.8e9 : 2.9e9;
        const double phase = t < 10e-9 ? frequency * t : 2.8e9 * 10e-9 + frequency * (t - 10e-9);
        time.push_back(t);
        signal.push_back(std::sin(2.0 * M_PI * phase));
    }
    const std::vector<double> crossings = rising_crossings(time, signal);
    CHECK(crossings.size() > 50);
    CHECK_NEAR(crossings[1] - crossings[0], 1.0 / 2.8e9, 0.01e-12);

    const PinStep step{"itune", 10e-9, 2e-6};
    CHECK_NEAR(pin_gain(crossings, step, 4e-9, 1e-9, 4e-9), 0.1e9 / 2e-6, 0.001e9 / 2e-6);
    const PinStep down{"ilatch", 10e-9, -2e-6};
    CHECK_NEAR(pin_gain(crossings, down, 4e-9, 1e-9, 4e-9), -0.1e9 / 2e-6, 0.001e9 / 2e-6);
    CHECK_MODEL_ERROR(pin_gain(crossings, step, 4e-9, 12e-9, 4e-9), "fewer than three");
}

// ------------------------------------------------------------------------------
// Inputs
// ------------------------------------------------------------------------------

TEST_CASE(schedule_reading)
{
    const Schedule schedule = read_schedule(
        write_scratch("schedule.txt", "kick 6e-9 2e-15\nkick 9e-9 4e-15\nstep itune 90e-9 1e-6\nend 1e-7\n"));
    CHECK(schedule.kicks.size() == 2);
    CHECK_NEAR(schedule.kicks[1].charge, 4e-15, 1e-20);
    CHECK(schedule.steps.size() == 1 && schedule.steps[0].pin == "itune");

    CHECK_MODEL_ERROR(read_schedule(scratch_folder() + "/no_schedule.txt"), "cannot read");
    CHECK_MODEL_ERROR(read_schedule(write_scratch("schedule_garbled.txt", "kick 6e-9 2fC\n")), "positive charge");
    CHECK_MODEL_ERROR(read_schedule(write_scratch("schedule_odd.txt", "kick 6e-9 2e-15\nwait 3\n")), "unreadable");
    CHECK_MODEL_ERROR(read_schedule(write_scratch("schedule_empty.txt", "end 1e-7\n")), "no kicks");
}

// Two devices, one with components whose names hold spaces as ngspice writes them
TEST_CASE(noise_table_reading)
{
    const std::string header =
        " frequency frequency inoise_spectrum onoise_n.xvco.xr1.nr1 onoise_n.xvco.xr1.nr1_body 1/f noise "
        "onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xm1.nsg13_lv_nmos_flicker onoise_spectrum\n";
    const std::string path = write_scratch("noise.dat", header +
        "1e3 1e3 2e-12 3e-9 3e-9 4e-9 4e-9 5e-9\n"
        "1e4 1e4 2e-12 3e-9 3e-9 4e-9 4e-9 5e-9\n");
    const NoiseTable table = read_noise_table(path);
    CHECK(table.devices.size() == 2);
    CHECK(table.devices.count("n.xvco.xr1.nr1") == 1);
    CHECK_NEAR(table.output[0], 25e-18, 1e-22);

    const SourceRule mos = parse_source_rule("mirrors=xvco:mos");
    const SourceRule rest = parse_source_rule("ring=xvco:other");
    // 4 nV of 5 nV at the output, referred through 2 pA for 5 nV
    CHECK_NEAR(source_density(table, mos, true)[0], 16e-18 * 4e-24 / 25e-18, 1e-30);
    CHECK_NEAR(source_density(table, rest, false)[1], 9e-18, 1e-24);
    CHECK_NEAR(unmatched_share(table, {mos}), 9.0 / 25.0, 1e-9);
    CHECK_MODEL_ERROR(source_density(table, parse_source_rule("v2i=xv2i:all"), true), "matches no device");

    CHECK_MODEL_ERROR(read_noise_table(write_scratch("noise_short.dat", header + "1e3 1e3 2e-12 3e-9\n")),
                      "values for");
    CHECK_MODEL_ERROR(read_noise_table(write_scratch("noise_text.dat", header +
                      "1e3 1e3 2e-12 3e-9 3e-9 4e-9 4e-9 x\n1e4 1e4 2e-12 3e-9 3e-9 4e-9 4e-9 5e-9\n")),
                      "no number");
    CHECK_MODEL_ERROR(read_noise_table(scratch_folder() + "/no_noise.dat"), "cannot read");
    CHECK_MODEL_ERROR(parse_source_rule("ring=xvco"), "name=prefix");
    CHECK_MODEL_ERROR(parse_source_rule("ring=xvco:hbt"), "kind");
}

// One device drives 1 pA into itune and 2 pA into ilatch through 1 kohm pins. In
// step, the difference run sees 1 nV; against each other it sees 3 nV.
TEST_CASE(pin_sources_with_their_cross_term)
{
    const std::string header = " frequency inoise_spectrum onoise_n.xv2i.xm1.nsg13_lv_nmos onoise_spectrum\n";
    const NoiseTable tune  = read_noise_table(write_scratch("tune.dat", header + "1e3 1e-12 1e-9 1e-9\n1e4 1e-12 1e-9 1e-9\n"));
    const NoiseTable latch = read_noise_table(write_scratch("latch.dat", header + "1e3 2e-12 2e-9 2e-9\n1e4 2e-12 2e-9 2e-9\n"));
    const NoiseTable same  = read_noise_table(write_scratch("same.dat", header + "1e3 1e-12 1e-9 1e-9\n1e4 1e-12 1e-9 1e-9\n"));
    const NoiseTable against = read_noise_table(write_scratch("against.dat", header + "1e3 3e-12 3e-9 3e-9\n1e4 3e-12 3e-9 3e-9\n"));
    const SourceRule rule = parse_source_rule("v2i=xv2i:all");

    const double in_step = std::pow(2e16 * 1e-12 - 3e16 * 2e-12, 2);
    const double opposed = std::pow(2e16 * 1e-12 + 3e16 * 2e-12, 2);
    CHECK_NEAR(pin_frequency_density(tune, latch, same, rule, 2e16, -3e16)[0], in_step, 1e-6 * opposed);
    CHECK_NEAR(pin_frequency_density(tune, latch, against, rule, 2e16, -3e16)[1], opposed, 1e-6 * opposed);
    CHECK_MODEL_ERROR(pin_frequency_density(tune, latch, same, parse_source_rule("bias=xbias:all"), 2e16, -3e16),
                      "matches no device");
}

// ------------------------------------------------------------------------------
// Integrals, phase and loop
// ------------------------------------------------------------------------------

TEST_CASE(integral_of_flat_and_falling_spectra)
{
    const Spectrum flat{{1e3, 1e5, 1e7, 1e9}, {2e-20, 2e-20, 2e-20, 2e-20}};
    CHECK_NEAR(integrate(flat, 1e4, 50e6), 2e-20 * (50e6 - 1e4), 1e-9 * 2e-20 * 50e6);

    const Spectrum falling{{1e3, 1e5, 1e7, 1e9}, {1e-6, 1e-10, 1e-14, 1e-18}};
    CHECK_NEAR(integrate(falling, 1e4, 50e6), (1.0 / 1e4 - 1.0 / 50e6), 1e-9 / 1e4);
    CHECK_NEAR(density_at(falling, 1e6), 1e-12, 1e-18);

    CHECK_MODEL_ERROR(integrate(flat, 1e2, 1e6), "outside");
    CHECK_MODEL_ERROR(density_at(flat, 2e9), "outside");
}

TEST_CASE(phase_from_isf_and_gain)
{
    Isf isf;
    isf.rms = 2e13;
    isf.dc  = 0.0;
    const double omega = 2.0 * M_PI * 1e6;
    CHECK_NEAR(isf_phase_density(isf, 1e-24, 1e-24, 1e6), 4e26 * 1e-24 / (omega * omega), 1e-6 * 4e2 / (omega * omega));
    // A dc term brings in the low-frequency density alone
    isf.dc = 1e13;
    CHECK_NEAR(isf_phase_density(isf, 5e-24, 1e-24, 1e6), (1e26 * 5e-24 + 3e26 * 1e-24) / (omega * omega),
               1e-6 * 8e2 / (omega * omega));
    CHECK_NEAR(fm_phase_density(2e16, 1e-24, 1e6), 4e32 * 1e-24 / 1e12, 1e-9);
    CHECK_NEAR(jitter_from_phase(std::pow(2.0 * M_PI * 2.8e9 * 1e-12, 2), 2.8e9), 1e-12, 1e-18);
}

// At low offsets 1 + G is about K / (j w T), so the ring's share rises as w T / K
TEST_CASE(loop_shaping)
{
    LoopTransfer loop;
    loop.gain    = 0.25;
    loop.update  = 0.5;
    loop.latency = 1.7;
    loop.fref    = 100e6;
    const double omega = 2.0 * M_PI * 1e4 / 100e6;
    CHECK_NEAR(ring_transfer(loop, 1e4), std::pow(omega / 0.25, 2), 0.01 * std::pow(omega / 0.25, 2));
    CHECK_NEAR(detector_transfer(loop, 1e4), 1.0, 1e-3);
    CHECK(ring_transfer(loop, 40e6) > 0.5);
    CHECK(detector_transfer(loop, 40e6) < 0.2);
    loop.gain = 0.0;
    CHECK_MODEL_ERROR(ring_transfer(loop, 1e6), "positive K");
}

TEST_CASE(largest_source_in_both_orders)
{
    const std::vector<SourceShare> forward{{"ring", 3.0}, {"mirrors", 5.0}, {"filter", 1.0}};
    const std::vector<SourceShare> backward{{"filter", 1.0}, {"mirrors", 5.0}, {"ring", 3.0}};
    CHECK(largest_source(forward).name == "mirrors");
    CHECK(largest_source(backward).name == "mirrors");
    CHECK_MODEL_ERROR(largest_source({}), "no sources");
}
