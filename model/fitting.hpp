// ------------------------------------------------------------------------------
// fitting.hpp  Model parameters from the ring, filter and divider runs
// ------------------------------------------------------------------------------
#pragma once

#include "fit.hpp"

#include <string>
#include <vector>

namespace tulip {

// Settling of a ring run: f(t) = settled + offset exp(-t / tau)
struct Settling {
    double settled = 0.0;              // Hz
    double offset  = 0.0;              // Hz
    double tau     = 0.0;              // s
    double rms_ppm = 0.0;              // fit residual
    int    cycles  = 0;
};

struct CycleFrequency {
    std::vector<double> start;         // rising edge that opens the cycle
    std::vector<double> stop;
    std::vector<double> time;          // cycle centres
    std::vector<double> frequency;
};

// Response to a control step at step_at: a dead time, then a first-order lag
struct TuningStep {
    double delay   = 0.0;              // s
    double tau     = 0.0;              // s
    double rms_ppm = 0.0;
};

CycleFrequency cycle_frequency(const std::vector<double>& rising_edges);
TuningStep fit_tuning_step(const CycleFrequency& cycles, double step_at);
// Cycles from from to to; tau <= 0 fits the time constant too
Settling fit_settling(const CycleFrequency& cycles, double from, double tau, double to = 1.0);
Settling ring_run(const std::string& path, double from, double tau);

// Delay that agrees with each residue modulo its period
double resolve_delay(const std::vector<double>& residues, const std::vector<double>& periods,
                     double largest);

// Measured figures printed as name = value in a log
FitEntries read_figures(const std::string& path);

// XOR delay and drive levels that reproduce the sampled curve over the lock range, with
// the time constants that the MSSF bench measured, or fitted too where it gave none (0)
MasterFit fit_master(const LoopFit& fit, double tau_charge = 0.0, double tau_discharge = 0.0);

}  // namespace tulip
