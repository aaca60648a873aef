// ------------------------------------------------------------------------------
// test_jitter.cpp  ISF, noise tables, integrals and loop shaping
// ------------------------------------------------------------------------------
#include "fit.hpp"
#include "jitter.hpp"
#include "model_cases.hpp"
#include "runner.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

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

// A pin fed from a high impedance through R into a diode of transconductance gm.
// A test current I at the pin gives I / gm at the gate and I (R + 1 / gm) at the
// pin. The diode's own drain noise i moves both by i / gm, so read at the pin it
// comes out (1 + gm R) too small, and read at the gate it is i again.
TEST_CASE(diode_read_at_its_gate)
{
    const double gm = 1e-3, resistance = 5.9e3, drain = 2e-12, gain = 24e12;
    const double at_gate = 1.0 / gm, at_pin = resistance + 1.0 / gm;
    auto table = [&](const std::string& name, double impedance) {
        std::ostringstream text;
        text << " frequency inoise_spectrum onoise_n.xvco.xmb.nsg13_lv_nmos onoise_spectrum\n";
        for (double f : {1e3, 1e6})
            text << f << ' ' << drain * (1.0 / gm) / impedance << ' ' << drain / gm << ' ' << drain / gm << '\n';
        return read_noise_table(write_scratch(name, text.str()));
    };
    const NoiseTable gate = table("diode_gate.dat", at_gate);
    const NoiseTable pin  = table("diode_pin.dat", at_pin);
    const NoiseTable none = read_noise_table(write_scratch("diode_latch.dat",
        " frequency inoise_spectrum onoise_n.xvco.xma.nsg13_lv_nmos onoise_spectrum\n1e3 1e-12 1e-12 1e-12\n1e6 1e-12 1e-12 1e-12\n"));
    const SourceRule diode = parse_source_rule("mirror_inputs=xvco.xmb:all");

    CHECK_NEAR(pin_frequency_density(gate, none, gate, diode, gain, 0.0)[0], gain * gain * drain * drain,
               1e-6 * gain * gain * drain * drain);
    const double low = gain * gain * drain * drain / std::pow(1.0 + gm * resistance, 2);
    CHECK_NEAR(pin_frequency_density(pin, none, pin, diode, gain, 0.0)[1], low, 1e-6 * low);
}

// Three alike stages with 1 pA/rtHz of their own at their own node and 0.2 pA of
// it at each other node. Each read at its own node gives three times one node.
TEST_CASE(three_stages_each_at_its_own_node)
{
    std::map<std::string, NoiseTable> runs;
    std::vector<PlacedDevice> devices;
    for (int stage = 1; stage <= 3; ++stage) {
        std::ostringstream text;
        text << " frequency inoise_spectrum onoise_n.xvco.xr1.nr1 onoise_n.xvco.xr2.nr1 onoise_n.xvco.xr3.nr1 onoise_spectrum\n";
        for (double f : {1e3, 1e6}) {
            text << f << " 1e-12";
            for (int device = 1; device <= 3; ++device)
                text << ' ' << (device == stage ? 1e-9 : 0.2e-9);
            text << " 1e-9\n";
        }
        const std::string node = "a" + std::to_string(stage) + "n";
        runs.emplace(node, read_noise_table(write_scratch("stage" + std::to_string(stage) + ".dat", text.str())));
        devices.push_back({"xvco.xr" + std::to_string(stage), "ring", node});
    }
    const double one = own_node_density(runs, {devices[0]})[0];
    CHECK_NEAR(one, 1e-24, 1e-30);
    CHECK_NEAR(own_node_density(runs, devices)[1], 3.0 * one, 1e-30);
    // all three read at the first stage's node, as one kicked node did
    CHECK_NEAR(source_density(runs.at("a1n"), parse_source_rule("ring=xvco:all"), true)[0], 1.08e-24, 1e-30);

    devices[2].node = "e3n";
    CHECK_MODEL_ERROR(own_node_density(runs, devices), "no run at node e3n");
}

// C1 = 0.44 pF shares into C2 = 0.42 pF: kT/C1 on the master at the end of phi1,
// kT/(C1 + C2) on both at the end of phi2, and a = C1 / (C1 + C2). The slave's
// sample counts as a master error of its own over a, so 1 / a^2 in power.
TEST_CASE(charge_sharing_samples)
{
    const double kt = 1.380649e-23 * 300.15, c1 = 0.44e-12, c2 = 0.42e-12;
    const double master = held_variance(c1, 27.0), slave = held_variance(c1 + c2, 27.0);
    CHECK_NEAR(1e6 * std::sqrt(master), 97.0, 0.5);
    CHECK_NEAR(slave, kt / (c1 + c2), 1e-6 * slave);
    CHECK_NEAR(held_variance(c1, 125.0) / master, 398.15 / 300.15, 1e-9);

    const double update = c1 / (c1 + c2);
    const double referred = kt / c1 + kt / (c1 + c2) / (update * update);
    CHECK_NEAR(master_error_variance(master, slave, update), referred, 1e-6 * referred);
    // the same held charge shared into twice the slave weighs more
    CHECK(master_error_variance(master, held_variance(c1 + 2 * c2, 27.0), c1 / (c1 + 2 * c2)) > referred);
    CHECK_MODEL_ERROR(master_error_variance(master, slave, 0.0), "update");
    CHECK_MODEL_ERROR(master_error_variance(-1.0, slave, 0.5), "variances");
    CHECK_MODEL_ERROR(held_variance(0.0, 27.0), "positive capacitance");
}

// A pin resistor whose noise fills the pin's voltage at 1 GHz, where the ring
// takes no frequency from it, against a mirror whose flicker fills 10 kHz to 1 MHz.
TEST_CASE(share_of_frequency_not_of_pin_voltage)
{
    const Spectrum resistor{{1e3, 1e8, 1e9}, {1e-6, 1e-6, 1e3}};
    const Spectrum mirror{{1e3, 1e8, 1e9}, {1e2, 1e-3, 1e-4}};
    const std::vector<double> forward = integrated_shares({resistor, mirror}, 1e4, 50e6);
    const std::vector<double> backward = integrated_shares({mirror, resistor}, 1e4, 50e6);
    CHECK(forward[1] > 0.9 && forward[0] < 0.1);
    CHECK_NEAR(forward[1], backward[0], 1e-12);
    // at 1 GHz the resistor holds nearly all of the pin's noise
    CHECK(density_at(resistor, 1e9) / (density_at(resistor, 1e9) + density_at(mirror, 1e9)) > 0.99);
    CHECK_MODEL_ERROR(integrated_shares({Spectrum{{1e3, 1e9}, {0.0, 0.0}}}, 1e4, 50e6), "nothing");
}

// A small vco: one pin into a diode mirrored into a tail, one stage's pair,
// load, level shift, follower and emitter resistor, one bank element and its
// decoder gate
TEST_CASE(vco_devices_placed_where_they_act)
{
    const std::string netlist =
        "* vco\n"
        ".subckt vco vcc vdd vss iref itune b0\n"
        "X2 itune mb vss rppd l=22.55u w=1u\n"
        "X3 mb mb vss vss sg13_lv_nmos w=1.5u l=0.3u\n"
        "X4 t1 mb vss vss sg13_lv_nmos w=3u\n"
        "+ l=0.3u\n"
        "X5 c1n e3n t1 vss npn13G2 Nx=1\n"
        "X6 vcc a1n vss rppd l=1.265u w=1u\n"
        "X7 a1n a1n c1n vss npn13G2\n"
        "X8 vcc a1n e1n vss npn13G2\n"
        "X9 e1n vss vss rppd w=1u l=17u\n"
        "X10 a1n y1_3 cap_cmim l=3.6u w=3.6u\n"
        "X11 y1_3 s3 vss vss sg13_hv_nmos w=7.8u l=0.45u\n"
        "X12 s3 b0 vss vss sg13_hv_nmos w=0.5u l=0.45u\n"
        "X13 a1p a1n cap_cmim l=2.94u w=2.94u\n"
        "X14 vcc a3p bufp vss npn13G2\n"
        "X15 bufp vss vss rppd w=1u l=20u\n"
        "Cw0 a1n vss 7.16e-15\n"
        "Rfloat0 net_132_94_28_7 0 1e15\n"
        ".ends vco\n";
    const std::vector<PlacedDevice> placed = place_vco_devices(write_scratch("vco_small.sp", netlist), "vco", "xvco");
    std::map<std::string, std::pair<std::string, std::string>> where;
    for (const PlacedDevice& device : placed)
        where[device.instance] = {device.group, device.node};
    CHECK(where.size() == 15);
    CHECK(where["xvco.rfloat0"] == std::make_pair(std::string("floating_ties"), std::string("a1n")));
    CHECK(where["xvco.x2"] == std::make_pair(std::string("pin_resistors"), std::string("gate")));
    CHECK(where["xvco.x3"] == std::make_pair(std::string("mirror_inputs"), std::string("gate")));
    CHECK(where["xvco.x4"] == std::make_pair(std::string("mirror_outputs"), std::string("t1")));
    CHECK(where["xvco.x5"] == std::make_pair(std::string("ring"), std::string("a1n")));
    CHECK(where["xvco.x6"] == std::make_pair(std::string("ring"), std::string("a1n")));
    CHECK(where["xvco.x7"] == std::make_pair(std::string("ring"), std::string("a1n")));
    CHECK(where["xvco.x8"] == std::make_pair(std::string("ring"), std::string("e1n")));
    CHECK(where["xvco.x9"] == std::make_pair(std::string("ring"), std::string("e1n")));
    CHECK(where["xvco.x10"] == std::make_pair(std::string("bank"), std::string("a1n")));
    CHECK(where["xvco.x11"] == std::make_pair(std::string("bank"), std::string("a1n")));
    CHECK(where["xvco.x12"].first == "bank");
    CHECK(where["xvco.x13"].first == "ring");
    CHECK(where["xvco.x14"] == std::make_pair(std::string("ring"), std::string("a3p")));
    CHECK(where["xvco.x15"] == std::make_pair(std::string("ring"), std::string("a3p")));

    CHECK_MODEL_ERROR(place_vco_devices(write_scratch("vco_odd.sp",
        ".subckt vco vcc vss\nX1 vcc vss nokit_diode\n.ends\n"), "vco", "xvco"), "no place");
    CHECK_MODEL_ERROR(place_vco_devices(write_scratch("vco_none.sp", ".subckt bias vcc vss\n.ends\n"), "vco", "xvco"),
                      "no subcircuit vco");
    CHECK_MODEL_ERROR(place_vco_devices(scratch_folder() + "/no_vco.sp", "vco", "xvco"), "cannot read");
}

// Every device of the IP in one source; bench devices stand apart
TEST_CASE(devices_in_one_source_each)
{
    const NoiseTable table = read_noise_table(write_scratch("assign.dat",
        " frequency inoise_spectrum onoise_n.xvco.x3.nsg13_lv_nmos onoise_n.xv2i.xrs.nr1 "
        "onoise_n.xv2i.xmd.nsg13_hv_pmos onoise_rctl onoise_spectrum\n"
        "1e3 1e-12 1e-9 1e-9 1e-9 1e-9 2e-9\n1e4 1e-12 1e-9 1e-9 1e-9 1e-9 2e-9\n"));
    const std::vector<PlacedDevice> placed{{"xvco.x3", "mirror_inputs", "gate"}};
    const std::vector<std::string> ip{"xvco", "xv2i"};
    const SourceRule reference = parse_source_rule("reference=xv2i.xrs,xv2i.xmd:all");
    CHECK(unassigned_devices(table, ip, placed, {reference}).empty());

    const std::vector<std::string> missing = unassigned_devices(table, ip, placed, {parse_source_rule("reference=xv2i.xrs:all")});
    CHECK(missing.size() == 1 && missing[0].find("xv2i.xmd") != std::string::npos &&
          missing[0].find("in no source") != std::string::npos);
    const std::vector<std::string> twice = unassigned_devices(table, ip, placed,
        {reference, parse_source_rule("v2i=xv2i:all")});
    CHECK(twice.size() == 2 && twice[0].find("in two sources") != std::string::npos);
    CHECK(device_in("rctl", "rctl") && !device_in("n.xv2i.xrsx.nr1", "xv2i.xrs"));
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

// White frequency noise of two sources, phase falling as 1 / f^2
TEST_CASE(free_running_ring_from_its_frequency_noise)
{
    const Spectrum one{{1e4, 1e8}, {1e6, 1e6}};
    const Spectrum three{{1e4, 1e8}, {3e6, 3e6}};
    CHECK_NEAR(free_running_phase({one, three}, 1e6), 4e-6, 1e-12);
    CHECK_NEAR(free_running_phase({three, one}, 2e6), 1e-6, 1e-12);
    CHECK_NEAR(free_running_phase({one}, 1e6), 1e-6, 1e-12);
    CHECK_MODEL_ERROR(free_running_phase({}, 1e6), "no source");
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
