// ------------------------------------------------------------------------------
// jitter.hpp  Ring ISF, noise sources and integrated jitter
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace tulip {

// ------------------------------------------------------------------------------
// Kicks and pin steps of the ISF run
// ------------------------------------------------------------------------------

struct Kick {
    double time   = 0.0;               // s
    double charge = 0.0;               // C into the node
};

struct PinStep {
    std::string pin;
    double time    = 0.0;              // s
    double current = 0.0;              // A into the pin
};

struct Schedule {
    std::vector<Kick>    kicks;
    std::vector<PinStep> steps;
};

Schedule read_schedule(const std::string& path);

// Rising zero crossings of a signal, linearly interpolated
std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& signal);

struct KickResponse {
    double phase       = 0.0;          // share of a cycle after the last rising crossing
    double sensitivity = 0.0;          // phase advance per charge, rad/C
    double charge      = 0.0;
};

// Lines fitted to fitted crossings before a kick and after skip cycles, compared
// at the kick
std::vector<KickResponse> kick_responses(const std::vector<double>& crossings, const std::vector<Kick>& kicks,
                                         int fitted = 4, double skip = 2.0);

struct Isf {
    std::vector<double> phase;         // sorted, shares of a cycle
    std::vector<double> sensitivity;   // rad/C
    double rms  = 0.0;
    double dc   = 0.0;
    double peak = 0.0;
};

// From the kicks of the smallest charge, integrated over the cycle with wrap-around
Isf isf_from_responses(const std::vector<KickResponse>& responses);
double isf_at(const Isf& isf, double phase);

// Largest departure of a larger kick from the ISF at its phase, as a share of the peak
double isf_nonlinearity(const Isf& isf, const std::vector<KickResponse>& responses);

// Frequency change per current of a pin step, Hz/A, from lines fitted to the
// crossings in [step - before, step] and [step + settle, step + settle + after]
double pin_gain(const std::vector<double>& crossings, const PinStep& step, double before, double settle,
                double after);

// ------------------------------------------------------------------------------
// .noise tables and sources
// ------------------------------------------------------------------------------

struct NoiseTable {
    std::vector<double> frequency;
    std::vector<double> output;                            // V^2/Hz
    std::vector<double> input;                             // input-referred, unit^2/Hz
    std::map<std::string, std::vector<double>> devices;    // output V^2/Hz, device totals only
};

// ngspice wrdata of a noise1 plot with wr_vecnames. Component names may hold
// spaces, and only each device's total is kept.
NoiseTable read_noise_table(const std::string& path);

// A source is the devices whose names start with one of the prefixes after the
// kind letter and its dot, all devices or only the MOS or only the others.
struct SourceRule {
    std::string              name;
    std::vector<std::string> prefixes;
    enum class Kind { all, mos, other } kind = Kind::all;
};

SourceRule parse_source_rule(const std::string& text);   // "name=prefix,prefix:kind"
bool rule_matches(const SourceRule& rule, const std::string& device);

// Power density of the matched devices at each frequency, at the output or
// referred to the input
std::vector<double> source_density(const NoiseTable& table, const SourceRule& rule, bool referred);

// Frequency density, Hz^2/Hz, of the matched devices through both tuning pins.
// The run at the difference of the two pins gives each device's cross term, so
// a source that moves both pins the same way counts as the gains' difference.
std::vector<double> pin_frequency_density(const NoiseTable& tune, const NoiseTable& latch,
                                          const NoiseTable& difference, const SourceRule& rule,
                                          double tune_gain, double latch_gain);

// ------------------------------------------------------------------------------
// Where each device acts
// ------------------------------------------------------------------------------

// A device of the vco cell and the place where its noise enters: a ring node
// (a1p to a3n, e1p to e3n) read through that kind of node's ISF, a mirror gate
// (mb or ma) read through the pin's gain, or a tail (t1 to l3) read through the
// tail's gain. group names its row in the jitter table.
struct PlacedDevice {
    std::string instance;              // path as the noise tables give it, e.g. xvco.x27
    std::string group;
    std::string node;
};

// Devices of one subcircuit sorted by their connections: mirror inputs and pin
// resistors at the gates, mirror outputs at the tails, the rest at the ring node
// of their own stage and side. Capacitors carry no noise and are left out.
std::vector<PlacedDevice> place_vco_devices(const std::string& netlist_path, const std::string& cell,
                                            const std::string& instance);

// Density of the devices' equivalent current, each read at its own node from
// that node's run with the test source there, A^2/Hz
std::vector<double> own_node_density(const std::map<std::string, NoiseTable>& runs,
                                     const std::vector<PlacedDevice>& devices);

bool device_in(const std::string& device, const std::string& instance);

// Devices of the IP (paths under one of the instances) that no placed device or
// rule holds, and those that two hold
std::vector<std::string> unassigned_devices(const NoiseTable& table, const std::vector<std::string>& instances,
                                            const std::vector<PlacedDevice>& placed,
                                            const std::vector<SourceRule>& rules);

// ------------------------------------------------------------------------------
// Sampled filter noise
// ------------------------------------------------------------------------------

// Voltage held at a switch opening, V^2: kT/C of the capacitance held at the
// temperature in degrees C, whatever resistance charged it
double held_variance(double capacitance, double temperature);

// Master-referred variance of one update: the master's own sample at the end of
// phi1 and the slave's sample at the end of phi2 over the update
double master_error_variance(double master, double slave, double update);

// ------------------------------------------------------------------------------
// Spectra, loop transfer and jitter
// ------------------------------------------------------------------------------

struct Spectrum {
    std::vector<double> frequency;     // increasing, Hz
    std::vector<double> density;       // one-sided
};

// Power-law interpolation between points, which is exact for power laws
double density_at(const Spectrum& spectrum, double frequency);
double integrate(const Spectrum& spectrum, double from, double to);

// Share of each spectrum in the sum of their integrals from from to to
std::vector<double> integrated_shares(const std::vector<Spectrum>& spectra, double from, double to);

// Phase density, rad^2/Hz one-sided (twice the single-sideband L):
// white and flicker current at the ISF's node, and current reaching frequency
// through a measured gain
double isf_phase_density(const Isf& isf, double node_density, double node_density_high, double offset);
double fm_phase_density(double gain, double current_density, double offset);

struct LoopTransfer {
    double gain    = 0.0;              // K
    double update  = 0.0;              // a
    double latency = 0.0;              // periods
    double fref    = 0.0;
};

// Phase density of the free-running ring from its sources' frequency noise,
// Hz^2/Hz, at one offset
double free_running_phase(const std::vector<Spectrum>& frequency_noise, double offset);

// |1 / (1 + G)|^2, the ring side, and |G / (1 + G)|^2, the detector side
double ring_transfer(const LoopTransfer& loop, double frequency);
double detector_transfer(const LoopTransfer& loop, double frequency);

// rms time from a phase density at the output frequency
double jitter_from_phase(double phase_power, double output_frequency);

struct SourceShare {
    std::string name;
    double      power = 0.0;           // integrated phase, rad^2
};

const SourceShare& largest_source(const std::vector<SourceShare>& sources);

}  // namespace tulip
