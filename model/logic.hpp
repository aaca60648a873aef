// ------------------------------------------------------------------------------
// logic.hpp  Verilated control logic and its register port
// ------------------------------------------------------------------------------
#pragma once

#include "plant.hpp"

#include <memory>
#include <string>
#include <vector>

class Vtulip_ctrl;
class VerilatedContext;

namespace tulip {

// ------------------------------------------------------------------------------
// Register map
// ------------------------------------------------------------------------------

namespace registers {

constexpr int control = 0x00;
constexpr int divide  = 0x01;
constexpr int status  = 0x02;
constexpr int codes   = 0x03;
constexpr int count   = 0x04;
constexpr int table   = 0x20;   // 2 band at Vlo, 2 band + 1 at Vhi

// control
constexpr int selftest_start       = 1 << 0;
constexpr int auto_relock          = 1 << 1;
constexpr int band_override_enable = 1 << 2;
constexpr int band_override_shift  = 3;
constexpr int trim_override_enable = 1 << 7;
constexpr int trim_override_shift  = 8;

// status
constexpr int locked       = 1 << 0;
constexpr int lost_lock    = 1 << 1;
constexpr int search_fail  = 1 << 2;
constexpr int coverage_ok  = 1 << 3;
constexpr int busy         = 1 << 4;
constexpr int state_shift  = 8;

// codes
constexpr int band_mask     = 0xf;
constexpr int trim_shift    = 4;
constexpr int loop_en       = 1 << 7;
constexpr int hold_shift    = 8;

}  // namespace registers

enum class SequencerState {
    bias     = 0,
    selftest = 1,
    coverage = 2,
    search   = 3,
    check    = 4,
    acquire  = 5,
    track    = 6,
    failed   = 7,
    trim     = 8,
};

struct Status {
    bool locked      = false;
    bool lost_lock   = false;
    bool search_fail = false;
    bool busy        = false;
};

// ------------------------------------------------------------------------------
// Logic
// ------------------------------------------------------------------------------

class Logic {
public:
    Logic();
    ~Logic();

    // Verilator's run-time options (+verilator+rand+reset+2, +verilator+seed+N) for every
    // Logic made after the call
    static void set_arguments(const std::vector<std::string>& arguments);
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    // Asserts rst_n and releases it at once. The logic leaves reset on the second rising ref
    // edge after that.
    void reset();

    void ref_edge(bool rising);
    void monitor_edge(bool rising);
    void set_monitor_state(int state);

    // The port is synchronous: a write is taken at the next rising ref edge, and the read data
    // of an address selected now appears after the next rising ref edge.
    void write(int address, int data);
    void select(int address);
    int  read_data() const;

    Controls controls() const;
    Status   status() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtulip_ctrl>      top_;
    bool                              write_pending_ = false;
};

// One reference period of the logic around a plant. The mon_clk edges are applied in time
// order with the falling ref edge at mid-period, then the prescaler state, then the rising
// ref edge that starts the next period.
void run_period(Logic& logic, Plant& plant, std::vector<MonitorEdge>& edges);

}  // namespace tulip
