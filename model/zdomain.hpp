// ------------------------------------------------------------------------------
// zdomain.hpp  Sampled-loop response, poles, bandwidth and peaking
// ------------------------------------------------------------------------------
#pragma once

#include <complex>
#include <vector>

namespace tulip {

using Complex = std::complex<double>;

struct Closed {
    double bandwidth  = 0.0;           // Hz, first -3 dB point
    double peaking_db = 0.0;           // largest gain above DC
};

// Open loop from the sampled master to a slave step. taps[k] is the second
// difference of that step response, so gain is their sum (negative feedback
// gives -K) and latency is their centre in periods.
struct OpenLoop {
    std::vector<double> taps;
    double gain    = 0.0;              // K, positive
    double latency = 0.0;              // periods
};

OpenLoop open_loop_from_step(const std::vector<double>& step_response);

// Closed loop from the fb response to a reference step of size step
Closed closed_from_step(const std::vector<double>& response, double step, double fref);

// Closed loop of the slave bank around the measured open loop, and of the
// textbook loop K a z^-L / ((1 - z^-1)(1 - (1 - a) z^-1)) with a pure delay
Closed closed_from_taps(const OpenLoop& open, double update, double fref);
Closed closed_canonical(double gain, double update, double latency, double fref);

// Roots of a polynomial, highest power first
std::vector<Complex> polynomial_roots(const std::vector<double>& coefficients);
std::vector<Complex> loop_poles(const OpenLoop& open, double update);

}  // namespace tulip
