// ------------------------------------------------------------------------------
// logic_plant.cpp  Small ring and filter plant for the logic bench
// ------------------------------------------------------------------------------
#include "logic_plant.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace tulip {

namespace {

double wrap(double cycles)
{
    return cycles - std::floor(cycles);
}

}  // namespace

TestPlant::TestPlant(const TestPlantSettings& settings) : settings_(settings)
{
    control_   = control_mid();
    lag_       = wrap(settings_.start_lag);
    frequency_ = frequency(0, control_);
}

double TestPlant::frequency(int band, double control) const
{
    if (band < 0 || band > 15)
        throw std::invalid_argument("band out of range: " + std::to_string(band));
    return settings_.speed * settings_.band0_hz * std::pow(settings_.band_ratio, band) *
           std::exp(settings_.tuning * (control - control_mid()));
}

double TestPlant::window_count(int band, double control) const
{
    return frequency(band, control) / 2.0 * 32.0 / settings_.reference_hz;
}

// sampled master voltage against the fb lag, a triangle about Vmid
double TestPlant::master(double lag) const
{
    const double cycles   = wrap(lag);
    const double triangle = cycles <= 0.5 ? 2.0 * cycles : 2.0 * (1.0 - cycles);
    return control_mid() + settings_.master_share * (settings_.vdd * triangle - control_mid());
}

double TestPlant::control_low() const { return master(0.075); }
double TestPlant::control_mid() const { return 0.5 * settings_.vdd; }
double TestPlant::control_high() const { return master(0.425); }

void TestPlant::run_period(const Controls& controls, std::vector<MonitorEdge>& edges,
                           int& mon_state)
{
    const double period = 1.0 / settings_.reference_hz;

    // control update at phi2, then held for the period
    if (controls.hold_sel < 0 || controls.hold_sel > 3)
        throw std::invalid_argument("hold_sel out of range: " + std::to_string(controls.hold_sel));
    if (controls.hold_sel != 0) {
        const double forced[] = {control_low(), control_mid(), control_high()};
        const double level    = forced[controls.hold_sel - 1];
        control_ += (level - control_) * (1.0 - std::exp(-period / settings_.force_time));
    } else if (controls.loop_en) {
        const double update = settings_.update_top - settings_.update_step * controls.trim;
        control_ += update * (master(lag_) - control_);
    }
    frequency_ = frequency(controls.band, control_);

    // fb against ref
    const int divide = 16 + 4 * controls.div_sel;
    lag_ = wrap(lag_ + 1.0 - frequency_ * period / divide);

    // divide-by-2 clock through the prescaler, mon_clk high for states 15 to 8
    const double rate  = frequency_ / 2.0;
    const double start = divided_phase_;
    const double stop  = start + rate * period;
    if (controls.mon_gate) {
        for (double edge = std::floor(start) + 1.0; edge <= stop; edge += 1.0) {
            const double at = time_ + (edge - start) / rate;
            state_          = (state_ + 15) % 16;
            if (state_ == 15)
                edges.push_back({at, true});
            else if (state_ == 7)
                edges.push_back({at, false});
        }
    }
    divided_phase_ = wrap(stop);
    time_ += period;
    mon_state = state_;
}

}  // namespace tulip
