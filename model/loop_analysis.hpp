// ------------------------------------------------------------------------------
// loop_analysis.hpp  Lock, small-step response, band search and trim map
// ------------------------------------------------------------------------------
#pragma once

#include "loop_model.hpp"
#include "measure.hpp"
#include "zdomain.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace tulip {

int divide_ratio(int div_sel);

// ------------------------------------------------------------------------------
// Locked loop and its responses
// ------------------------------------------------------------------------------

struct Lock {
    double vctrl = 0.0;
    double phase = 0.0;                // rad, fb behind ref
    double scale = 1.0;                // ring frequency scale that puts the lock here
};

Lock lock_point(const LoopFit& fit, const Controls& controls);
LoopModel locked_model(const LoopFit& fit, const Controls& controls, const Lock& lock);

double formula_gain(const LoopModel& model, int band, double vctrl);
OpenLoop measure_open_loop(const LoopModel& locked, const Controls& controls);
Closed measure_closed_loop(const LoopModel& locked, const Controls& controls);

struct StepSample {
    double error;                      // s, fb against the stepped ref, less the lock offset
    long   cycles;                     // ring cycles between the ref edges
};
std::vector<StepSample> reference_step(const LoopModel& locked, const Controls& controls,
                                       double step_ui, int periods);

// K and latency that the loop bench's fit reads from the model's own mirrored step
LoopStepFit fitted_step(const LoopModel& locked, const Controls& controls, double step_ui,
                        int periods);

// ------------------------------------------------------------------------------
// Band search and band table, as the logic does them
// ------------------------------------------------------------------------------

double window_count(double frequency, double fref, int cycles);

// Control range of the lock points that the band check lets through: the band's
// 32-cycle counts at Vlo and Vhi, each less the two-count guard
struct LockRange {
    double low  = 0.0;
    double high = 0.0;
};
LockRange lock_range(const LoopFit& fit, const RingTable& ring, int band);

// Whole counts of a window, the nearest being the likeliest at a random gate phase
long window_counts(double frequency, double fref, int cycles);

// Table entries at Vlo and Vhi, each the rounded mean of two 32-cycle windows, and the
// exact counts that they round
struct BandTable {
    std::vector<long>   low;
    std::vector<long>   high;
    std::vector<double> exact_low;
    std::vector<double> exact_high;
};
BandTable band_table(const LoopFit& fit, double scale = 1.0);

// Range check of one band against the target, with the band's table entries scaled
// by live over the mean of the measured band's entries. Every term is multiplied by
// the sum of the measured band's entries, as the logic keeps it.
struct BandCheck {
    bool      in_range = false;
    bool      inside   = false;        // inside the scaled or stored range, one count wider
    long long low      = 0;            // 2 low live
    long long high     = 0;            // 2 high live
    long long target   = 0;            // sum target
    long long margin   = 0;            // smaller distance from the target to a limit
};
BandCheck check_band(const BandTable& table, int band, int measured, long live, long target,
                     int guard = 2);

struct Search {
    int  band      = 0;                // chosen band
    int  measured  = 0;                // band of the last count
    bool in_range  = false;
    bool neighbour = false;            // the neighbour's check or margin chose the band
    long live      = 0;                // last 32-cycle count at Vmid
    long low       = 0;                // table entries of the chosen band
    long high      = 0;
    long target    = 0;
    long long point_numerator   = 0;   // lock point over span, as the trim reads it
    long long point_denominator = 0;
};
Search search_band(const LoopFit& fit, int div_sel, double scale = 1.0);
Search search_band(const LoopFit& fit, const BandTable& table, int div_sel, double scale);

// Every distinct end of the search when each count and each table entry that it reads
// may come out one below or one above its exact value, as the gate's phase against the
// ring decides. The search on the nearest counts and the table as given comes first.
std::vector<Search> search_ends(const LoopFit& fit, const BandTable& table, int div_sel,
                                double scale);

// ------------------------------------------------------------------------------
// Trim map
// ------------------------------------------------------------------------------

struct TrimMap {
    std::vector<int> gain_bounds;      // band span over mid count, 1/1024
    std::vector<int> point_bounds;     // lock point over span, 1/16
    std::vector<std::vector<int>> codes;   // [point bin][gain bin]
    double tolerance = 0.0;            // gain estimate error tolerated, fraction
};

int trim_code(const TrimMap& map, double low, double high, double target);
int trim_code(const TrimMap& map, const Search& search);
TrimMap read_trim_map(const std::string& path);
void write_trim_map(std::ostream& output, const TrimMap& map, const std::string& origin);

struct TrimTargets {
    double bandwidth_low  = 6e6;
    double bandwidth_high = 9.5e6;
    double peaking_db     = 1.2;
};

struct TrimPoint {
    std::string corner;
    int    band    = 0;
    double vctrl   = 0.0;
    double width   = 0.0;              // span over mid count
    double point   = 0.0;              // lock point over span
    double span    = 0.0;              // band span, 32-cycle counts
    double gain    = 0.0;
    double latency = 0.0;
    std::vector<Closed> codes;         // closed loop at each trim code
};

std::vector<TrimPoint> trim_population(const LoopFit& fit, int lock_points);
TrimMap design_trim_map(const std::vector<TrimPoint>& points, const TrimTargets& targets,
                        std::ostream& log);

}  // namespace tulip
