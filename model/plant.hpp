// ------------------------------------------------------------------------------
// plant.hpp  Analog side of the loop as seen by the logic
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

namespace tulip {
struct Controls {              // logic outputs, held between rising ref edges
    int  band     = 0;         // 0 slowest .. 15 fastest
    int  trim     = 0;         // slave bank code, 0 smallest slave
    int  div_sel  = 3;         // P = 4 + div_sel, N = 4P
    bool loop_en  = false;     // phi1 and phi2 run
    int  hold_sel = 0;         // 0 none, 1 Vlo, 2 Vmid, 3 Vhi forced on master and slave
    bool mon_gate = false;     // monitor counting window
};
struct MonitorEdge {
    double time;               // seconds
    bool   rising;             // mon_clk edge
};
class Plant {
public:
    virtual ~Plant() = default;
    // Advance the analog blocks by one reference period, from one rising ref edge to the
    // next, with the controls held. Return the mon_clk edges in that period in time order
    // and the prescaler state mon_state (0..15) at its end, which the logic may read only
    // while the prescaler is parked (mon_gate low).
    virtual void run_period(const Controls& controls, std::vector<MonitorEdge>& edges,
                            int& mon_state) = 0;
    virtual double time() const = 0;               // time of the last rising ref edge
    virtual double output_frequency() const = 0;   // ring frequency now, Hz
};
}
