// ------------------------------------------------------------------------------
// logic_bench.hpp  Harness of the self-checking logic bench
// ------------------------------------------------------------------------------
#pragma once

#include "logic.hpp"
#include "logic_plant.hpp"

#include <functional>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace tulip::bench {

constexpr double reference_period = 10e-9;

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

class Checks {
public:
    bool record(const std::string& name, bool pass, const std::string& detail = "");

    int                             count() const { return count_; }
    int                             failures() const { return static_cast<int>(misses_.size()); }
    const std::vector<std::string>& misses() const { return misses_; }

    int    out_of_band_reported = 0;
    double write_lock_us        = -1.0;   // worst lock from a write during start-up

private:
    int                      count_ = 0;
    std::vector<std::string> misses_;
};

// ------------------------------------------------------------------------------
// Plant with faults on its controls
// ------------------------------------------------------------------------------

// Forces the control for a number of periods (a disturbance), or from every loop closure on
// (a filter stuck at a limit), on top of another plant. A dead band gives the monitor no
// edges, and a stuck band runs as the band below it.
class Disturbance : public Plant {
public:
    explicit Disturbance(Plant& inner) : inner_(inner) {}

    void   run_period(const Controls& controls, std::vector<MonitorEdge>& edges,
                      int& mon_state) override;
    double time() const override { return inner_.time(); }
    double output_frequency() const override { return dead_now_ ? 0.0 : inner_.output_frequency(); }

    void force(int hold_sel, int periods);
    void stick_when_closed(int hold_sel);
    void kill_band(int band) { dead_band_ = band; }
    void stick_band(int band) { stuck_band_ = band; }

private:
    Plant& inner_;
    int    forced_hold_    = 0;
    int    forced_periods_ = 0;
    int    stuck_hold_     = 0;
    int    dead_band_      = -1;
    int    stuck_band_     = -1;
    bool   dead_now_       = false;
    int    last_state_     = 3;
};

// ------------------------------------------------------------------------------
// Plant under test
// ------------------------------------------------------------------------------

// A plant with what the checks need to know of its ring
class BenchPlant {
public:
    virtual ~BenchPlant() = default;

    virtual Plant& plant() = 0;

    // exact count of a 32-cycle window at a band with the control forced (hold_sel 1 to 3)
    virtual double window_count(int band, int hold_sel) const = 0;

    // ring frequency times speed, from the next period on
    virtual void set_speed(double speed) = 0;
};

class TestBenchPlant : public BenchPlant {
public:
    explicit TestBenchPlant(const TestPlantSettings& settings = {}) : ring_(settings) {}

    Plant& plant() override { return ring_; }
    double window_count(int band, int hold_sel) const override;
    void   set_speed(double speed) override { ring_.set_speed(speed); }

private:
    TestPlant ring_;
};

// The loop model is the plant, and the small test plant stands in for it on request. The
// narrow comb has the band span of the ring fitted at tt, about 7 % against the bench's 9 %,
// at a lower loop gain. The overlap comb puts bands 1 and 2 at 231 to 254 and 251 to 276
// counts, the narrowest overlap that the specification allows at N = 16, and spaces every
// band alike (model plant only).
enum class PlantKind { model, test };
enum class Comb { wide, narrow, overlap };

void                        select_plant(PlantKind kind);
std::unique_ptr<BenchPlant> make_plant(Comb comb = Comb::wide);
std::unique_ptr<BenchPlant> make_model_plant(Comb comb);

// ------------------------------------------------------------------------------
// Logic around the plant
// ------------------------------------------------------------------------------

class Loop {
public:
    explicit Loop(double speed = 1.0, Comb comb = Comb::wide);

    void step();
    void run(long periods);

    // Steps until the condition holds, at most limit periods. Returns the periods taken, or -1.
    long run_until(const std::function<bool()>& condition, long limit);

    void write(int address, int data);
    int  read(int address);

    Status       status() const { return logic_.status(); }
    Controls     controls() const { return logic_.controls(); }
    double       output_frequency() const { return disturbance_.output_frequency(); }
    BenchPlant&  ring() { return *ring_; }
    Disturbance& disturbance() { return disturbance_; }
    long         periods() const { return periods_; }

private:
    Logic                       logic_;
    std::unique_ptr<BenchPlant> ring_;
    Disturbance                 disturbance_;
    std::vector<MonitorEdge>    edges_;
    long                        periods_ = 0;
};

// ------------------------------------------------------------------------------
// Expected results
// ------------------------------------------------------------------------------

int divide_ratio(int div_sel);
int target_count(int div_sel);

// The bands that the four-step search can end on, from the exact window counts at Vmid. A
// count within one of a step's limit may go either way, so both branches are followed.
std::set<int> expected_bands(const BenchPlant& ring, int div_sel);

std::string describe(const std::set<int>& bands);
std::string format(const char* pattern, ...);

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

void start_from_reset(Checks& checks);
void divide_changes(Checks& checks);
void band_boundary(Checks& checks);
void out_of_band(Checks& checks);
void warm_ring(Checks& checks);
void loss_of_lock(Checks& checks);
void lock_timeout(Checks& checks);
void register_port(Checks& checks);
void overrides(Checks& checks);
void trim_mechanism(Checks& checks);
void neighbour_check(Checks& checks);
void trim_order(Checks& checks);
void startup_writes(Checks& checks);
void scale_sweep(Checks& checks);
void dead_band(Checks& checks);
void narrow_overlap_drift(Checks& checks);
void stuck_band(Checks& checks);
void same_divide_rewrite(Checks& checks);
void startup_selftest(Checks& checks);
void trim_override_timing(Checks& checks);

}  // namespace tulip::bench
