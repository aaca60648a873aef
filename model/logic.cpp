// ------------------------------------------------------------------------------
// logic.cpp  Verilated control logic and its register port
// ------------------------------------------------------------------------------
#include "logic.hpp"

#include "Vtulip_ctrl.h"
#include "verilated.h"

#include <stdexcept>
#include <string>

namespace tulip {

namespace {

std::vector<std::string> verilator_arguments;

// The initial values are drawn when the model is made, so the options go in first.
std::unique_ptr<VerilatedContext> make_context()
{
    auto context = std::make_unique<VerilatedContext>();
    std::vector<const char*> words = {"logic"};
    for (const std::string& argument : verilator_arguments)
        words.push_back(argument.c_str());
    context->commandArgs(static_cast<int>(words.size()), words.data());
    return context;
}

}  // namespace

void Logic::set_arguments(const std::vector<std::string>& arguments)
{
    verilator_arguments = arguments;
}

Logic::Logic()
    : context_(make_context()),
      top_(std::make_unique<Vtulip_ctrl>(context_.get(), "tulip_ctrl"))
{
    top_->clk       = 0;
    top_->rst_n     = 1;
    top_->mon_clk   = 0;
    top_->mon_state = 0;
    top_->reg_addr  = 0;
    top_->reg_wdata = 0;
    top_->reg_we    = 0;
    top_->eval();
}

Logic::~Logic()
{
    top_->final();
}

void Logic::reset()
{
    top_->rst_n = 0;
    top_->eval();
    top_->rst_n = 1;
    top_->eval();
}

void Logic::ref_edge(bool rising)
{
    top_->clk = rising ? 1 : 0;
    top_->eval();
    if (rising && write_pending_) {
        top_->reg_we   = 0;
        write_pending_ = false;
        top_->eval();
    }
}

void Logic::monitor_edge(bool rising)
{
    top_->mon_clk = rising ? 1 : 0;
    top_->eval();
}

void Logic::set_monitor_state(int state)
{
    if (state < 0 || state > 15)
        throw std::invalid_argument("mon_state out of range: " + std::to_string(state));
    top_->mon_state = static_cast<unsigned>(state);
    top_->eval();
}

void Logic::write(int address, int data)
{
    if (address < 0 || address > 63 || data < 0 || data > 0xffff)
        throw std::invalid_argument("register write out of range");
    top_->reg_addr  = static_cast<unsigned>(address);
    top_->reg_wdata = static_cast<unsigned>(data);
    top_->reg_we    = 1;
    write_pending_  = true;
    top_->eval();
}

void Logic::select(int address)
{
    if (address < 0 || address > 63)
        throw std::invalid_argument("register address out of range");
    top_->reg_addr = static_cast<unsigned>(address);
    top_->eval();
}

int Logic::read_data() const
{
    return static_cast<int>(top_->reg_rdata);
}

Controls Logic::controls() const
{
    Controls controls;
    controls.band     = static_cast<int>(top_->band);
    controls.trim     = static_cast<int>(top_->trim);
    controls.div_sel  = static_cast<int>(top_->div_sel);
    controls.loop_en  = top_->loop_en != 0;
    controls.hold_sel = static_cast<int>(top_->hold_sel);
    controls.mon_gate = top_->mon_gate != 0;
    return controls;
}

Status Logic::status() const
{
    Status status;
    status.locked      = top_->locked != 0;
    status.lost_lock   = top_->lost_lock != 0;
    status.search_fail = top_->search_fail != 0;
    status.busy        = top_->busy != 0;
    return status;
}

void run_period(Logic& logic, Plant& plant, std::vector<MonitorEdge>& edges)
{
    const double start = plant.time();
    int          state = 0;
    edges.clear();
    plant.run_period(logic.controls(), edges, state);
    const double middle = 0.5 * (start + plant.time());

    bool fallen = false;
    for (const MonitorEdge& edge : edges) {
        if (!fallen && edge.time >= middle) {
            logic.ref_edge(false);
            fallen = true;
        }
        logic.monitor_edge(edge.rising);
    }
    if (!fallen)
        logic.ref_edge(false);
    logic.set_monitor_state(state);
    logic.ref_edge(true);
}

}  // namespace tulip
