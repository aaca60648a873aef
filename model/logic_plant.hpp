// ------------------------------------------------------------------------------
// logic_plant.hpp  Small ring and filter plant for the logic bench
// ------------------------------------------------------------------------------
#pragma once

#include "plant.hpp"

#include <vector>

namespace tulip {

struct TestPlantSettings {
    double reference_hz = 100e6;
    double band0_hz     = 1.45e9;   // band 0 at Vmid
    double band_ratio   = 1.055;    // between band centres
    double tuning       = 0.304;    // d ln f / d vctrl, per volt
    double vdd          = 1.2;
    double master_share = 0.37;     // share of the XOR level reached in phi1
    double update_top   = 0.75;     // slave update at trim code 0
    double update_step  = 0.057;    // update lost for each trim code
    double force_time   = 4e-9;     // forced control, settles in 20 ns
    double start_lag    = 0.3;      // fb behind ref at start, reference cycles
    double speed        = 1.0;      // ring speed against the comb above
};

// A type-I loop reduced to one update a period: the master samples the XOR level about Vmid,
// the slave takes its update of the difference, and the ring frequency is exponential in both
// the band and vctrl. The prescaler counts the divide-by-2 clock down while mon_gate is high.
class TestPlant : public Plant {
public:
    explicit TestPlant(const TestPlantSettings& settings = {});

    void   run_period(const Controls& controls, std::vector<MonitorEdge>& edges,
                      int& mon_state) override;
    double time() const override { return time_; }
    double output_frequency() const override { return frequency_; }

    void   set_speed(double speed) { settings_.speed = speed; }
    double frequency(int band, double control) const;
    double control() const { return control_; }
    double control_low() const;
    double control_mid() const;
    double control_high() const;

    // exact count of a 32-cycle window at a band and control, without quantization
    double window_count(int band, double control) const;

    const TestPlantSettings& settings() const { return settings_; }

private:
    double master(double lag) const;

    TestPlantSettings settings_;
    double            time_          = 0.0;
    double            control_       = 0.0;
    double            lag_           = 0.0;
    double            divided_phase_ = 0.0;
    double            frequency_     = 0.0;
    int               state_         = 3;
};

}  // namespace tulip
