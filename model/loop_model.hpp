// ------------------------------------------------------------------------------
// loop_model.hpp  Event-driven loop model fitted to the block benches
// ------------------------------------------------------------------------------
#pragma once

#include "fit.hpp"
#include "plant.hpp"

#include <map>
#include <memory>
#include <queue>
#include <vector>

namespace tulip {

// ------------------------------------------------------------------------------
// Ring frequency against band and vctrl
// ------------------------------------------------------------------------------

class RingTable {
public:
    RingTable() = default;
    explicit RingTable(const std::map<int, std::vector<RingPoint>>& ring);

    bool has(int band) const { return curves_.count(band) != 0; }
    std::vector<int> bands() const;
    double frequency(int band, double vctrl) const;
    double gain(int band, double vctrl) const;             // d ln f / d vctrl, 1/V
    double vctrl_for(int band, double frequency) const;

private:
    struct Curve {
        std::vector<double> x;
        std::vector<double> y;         // ln f
        std::vector<double> slope;
    };
    const Curve& curve(int band) const;
    static double evaluate(const Curve& curve, double x, double* derivative);

    std::map<int, Curve> curves_;
};

// ------------------------------------------------------------------------------
// Integrate-and-dump master, sampled at a fixed phase
// ------------------------------------------------------------------------------

struct MasterParameters {
    double period        = 0.0;
    double vdd           = 0.0;
    double vmid          = 0.0;
    double memory        = 0.0;
    double phi1_width    = 0.0;
    double phi1_end      = 0.0;
    double tau_charge    = 0.0;
    double tau_discharge = 0.0;
    double xor_delay     = 0.0;
    double level_high    = 0.0;        // XOR drive levels
    double level_low     = 0.0;
};

MasterParameters master_parameters(const LoopFit& fit, const MasterFit& master);
double master_after_phi1(const MasterParameters& parameters, double phase, double v0);
double sampled_master(const MasterParameters& parameters, double phase);   // settled, with memory
double sampled_slope(const MasterParameters& parameters, double phase);     // V/rad
double lock_phase(const MasterParameters& parameters, double vctrl);        // rad

// Slave voltage after the bank moves from one code to another with the slave floating
double trim_charge_step(const FilterFit& filter, int from, int to, double vctrl);

// ------------------------------------------------------------------------------
// Event-driven loop
// ------------------------------------------------------------------------------

struct PeriodRecord {
    double              start       = 0.0;
    double              stop        = 0.0;
    bool                sampled     = false;
    double              sample      = 0.0;   // master at the falling phi1 edge
    double              vctrl       = 0.0;   // slave at the end of the period
    std::vector<double> fb_rise;             // fb pin rising edges
    long                ring_cycles = 0;     // ring rising edges
};

class LoopModel : public Plant {
public:
    explicit LoopModel(const LoopFit& fit);

    void run_period(const Controls& controls, std::vector<MonitorEdge>& edges,
                    int& mon_state) override;
    double time() const override { return ref_time_; }
    double output_frequency() const override { return frequency_; }

    // Analysis hooks
    void preset_lock(const Controls& controls, double vctrl, double phase);
    void run(const Controls& controls, int periods);
    void set_ring_scale(double scale);
    void shift_reference(double seconds);
    void step_slave(double delta);             // at the next phi2, then the slave is frozen
    void set_slave(double vctrl);
    void set_bank(int trim);                   // as if the bank had always held this code
    const PeriodRecord& record() const { return record_; }
    double vctrl() const { return slave_; }
    double vmaster() const { return master_; }
    double period() const { return period_; }
    int divide() const { return divide_; }
    double share_offset() const { return share_offset_; }
    double divider_delay(int div_sel) const;
    const RingTable& ring() const { return *ring_; }
    const MasterParameters& master() const { return master_parameters_; }
    const LoopFit& fit() const { return *fit_; }

private:
    enum class Kind { xor_ref, xor_fb, fb_pin, retune };
    struct Pending {
        double time;
        Kind   kind;
        bool   level;
        long   order;
        double value;
        bool operator>(const Pending& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    enum class Fixed { sample, share, reset, force, stop };
    struct FixedEvent {
        double time;
        Fixed  kind;
    };

    void apply_controls(const Controls& controls);
    void update_target(bool through_tuning);
    void retarget();
    double next_ring_edge() const;
    void advance(double to);
    void ring_edge(std::vector<MonitorEdge>& edges);
    void queue(double time, Kind kind, bool level, double value = 0.0);
    double forced_level() const;

    std::shared_ptr<const LoopFit>   fit_;
    std::shared_ptr<const RingTable> ring_;
    MasterParameters                 master_parameters_;
    double period_;
    double share_offset_;

    // controls
    Controls controls_;
    int      divide_     = 28;
    double   ring_scale_ = 1.0;

    // time
    double time_          = 0.0;
    double ref_time_      = 0.0;
    double pending_shift_ = 0.0;

    // ring and divider
    double frequency_ = 0.0;
    double target_    = 0.0;
    double tuned_     = 0.0;          // vctrl as the ring sees it, after the dead time
    double fraction_  = 0.0;          // ring cycle since the last rising edge
    long   edges_     = 0;
    int    counter_   = 0;

    // detector and filter
    bool   ref_input_ = false;
    bool   fb_input_  = false;
    bool   fb_pin_    = false;
    bool   phi1_      = false;
    double master_    = 0.0;
    double slave_     = 0.0;
    double sample_    = 0.0;
    bool   frozen_    = false;
    bool   stepping_  = false;
    double step_      = 0.0;

    // monitor
    bool gate_         = false;
    bool gate_request_ = false;
    int  prescaler_    = 0;

    long order_ = 0;
    std::priority_queue<Pending, std::vector<Pending>, std::greater<Pending>> pending_;
    PeriodRecord record_;
};

}  // namespace tulip
