// ------------------------------------------------------------------------------
// model_cases.hpp  Synthetic loop fits and checks for the model tests
// ------------------------------------------------------------------------------
#pragma once

#include "fit.hpp"
#include "runner.hpp"

#include <cmath>
#include <string>

#define CHECK_MODEL_ERROR(expression, text)                                                \
    do {                                                                                   \
        std::string message;                                                               \
        try {                                                                              \
            (void)(expression);                                                            \
        } catch (const tulip::ModelError& error) {                                         \
            message = error.what();                                                        \
        }                                                                                  \
        if (message.find(text) == std::string::npos)                                       \
            throw tulip::testing::CheckFailure(tulip::testing::location(__FILE__, __LINE__) + \
                                               ": expected an error with '" + (text) +     \
                                               "', got '" + message + "'");                \
    } while (false)

namespace tulip::testing {

// A loop whose master integrates almost linearly (R1 C1 of 1 us against a 9 ns phi1)
// and whose ring tunes exactly exponentially, so that K and the latency have closed
// forms: K = 2 s vdd T / tau, latency = 1.75 - (lag - divider - share) / T.
inline LoopFit linear_fit(double gain_per_volt = 10.0, double master_tau = 1e-6)
{
    LoopFit fit;
    fit.corner   = "synthetic";
    fit.vdd      = 1.2;
    fit.fref     = 100e6;
    fit.tune_tau = 0.0;
    fit.hold_tau = 2e-9;
    for (int band = 0; band < 16; ++band) {
        const double centre = 1.5e9 * std::pow(1.06, band);
        for (int i = 0; i < 3; ++i) {
            const double vctrl = 0.5 + 0.1 * i;
            fit.ring[band].push_back({vctrl, centre * std::exp(gain_per_volt * (vctrl - 0.6))});
        }
    }
    FilterFit& filter = fit.filter;
    filter.r1c1       = master_tau;
    filter.phi1_width = 9e-9;
    filter.phi1_end   = 0.5e-9;
    filter.phi2_width = 0.4e-9;
    filter.memory     = 0.0;
    for (int code = 0; code < trim_codes; ++code) {
        filter.update[code] = 0.75 - 0.057 * code;
        filter.share[code]  = 0.97;
    }
    filter.vlo  = 0.45;
    filter.vmid = 0.6;
    filter.vhi  = 0.75;
    for (int setting = 0; setting < divide_settings; ++setting) {
        fit.divider_rise[setting] = 1e-9;
        fit.divider_fall[setting] = 1e-9;
    }
    fit.has_master           = true;
    fit.master.tau_charge    = master_tau;
    fit.master.tau_discharge = master_tau;
    fit.master.xor_delay     = 0.0;
    return fit;
}

}  // namespace tulip::testing
