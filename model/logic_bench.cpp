// ------------------------------------------------------------------------------
// logic_bench.cpp  Self-checking bench of the control logic
// ------------------------------------------------------------------------------
#include "logic_bench.hpp"

#include <cstdarg>
#include <cstdio>
#include <exception>
#include <iostream>
#include <stdexcept>

namespace tulip::bench {

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

bool Checks::record(const std::string& name, bool pass, const std::string& detail)
{
    ++count_;
    if (!pass)
        misses_.push_back(name);
    std::cout << (pass ? "pass  " : "FAIL  ") << name;
    if (!detail.empty())
        std::cout << "  " << detail;
    std::cout << std::endl;
    return pass;
}

// ------------------------------------------------------------------------------
// Disturbance
// ------------------------------------------------------------------------------

void Disturbance::run_period(const Controls& controls, std::vector<MonitorEdge>& edges,
                             int& mon_state)
{
    Controls applied = controls;
    if (forced_periods_ > 0) {
        applied.hold_sel = forced_hold_;
        --forced_periods_;
    }
    if (stuck_hold_ != 0 && controls.loop_en)
        applied.hold_sel = stuck_hold_;
    if (controls.band == stuck_band_ && controls.band > 0)
        applied.band = controls.band - 1;
    inner_.run_period(applied, edges, mon_state);

    // the prescaler stays where the last running band left it
    dead_now_ = controls.band == dead_band_;
    if (dead_now_) {
        edges.clear();
        mon_state = last_state_;
    }
    last_state_ = mon_state;
}

void Disturbance::force(int hold_sel, int periods)
{
    forced_hold_    = hold_sel;
    forced_periods_ = periods;
}

void Disturbance::stick_when_closed(int hold_sel)
{
    stuck_hold_ = hold_sel;
}

// ------------------------------------------------------------------------------
// Plant under test
// ------------------------------------------------------------------------------

double TestBenchPlant::window_count(int band, int hold_sel) const
{
    const double controls[] = {ring_.control_low(), ring_.control_mid(), ring_.control_high()};
    if (hold_sel < 1 || hold_sel > 3)
        throw std::invalid_argument("hold_sel out of range: " + std::to_string(hold_sel));
    return ring_.window_count(band, controls[hold_sel - 1]);
}

namespace {

PlantKind plant_kind = PlantKind::model;

constexpr double narrow_tuning = 0.236;   // per volt, bands of 7.3 % span in the test plant

}  // namespace

void select_plant(PlantKind kind)
{
    plant_kind = kind;
}

std::unique_ptr<BenchPlant> make_plant(Comb comb)
{
    if (plant_kind == PlantKind::test) {
        TestPlantSettings settings;
        if (comb == Comb::narrow)
            settings.tuning = narrow_tuning;
        if (comb == Comb::overlap)
            throw std::invalid_argument("the overlap comb runs on the model plant only");
        return std::make_unique<TestBenchPlant>(settings);
    }
    return make_model_plant(comb);
}

// ------------------------------------------------------------------------------
// Loop
// ------------------------------------------------------------------------------

Loop::Loop(double speed, Comb comb) : ring_(make_plant(comb)), disturbance_(ring_->plant())
{
    ring_->set_speed(speed);
    logic_.reset();
}

void Loop::step()
{
    run_period(logic_, disturbance_, edges_);
    ++periods_;
}

void Loop::run(long periods)
{
    for (long period = 0; period < periods; ++period)
        step();
}

long Loop::run_until(const std::function<bool()>& condition, long limit)
{
    for (long taken = 0; taken <= limit; ++taken) {
        if (condition())
            return taken;
        if (taken < limit)
            step();
    }
    return -1;
}

void Loop::write(int address, int data)
{
    logic_.write(address, data);
    step();
}

int Loop::read(int address)
{
    logic_.select(address);
    step();
    return logic_.read_data();
}

// ------------------------------------------------------------------------------
// Expected results
// ------------------------------------------------------------------------------

int divide_ratio(int div_sel)
{
    return 16 + 4 * div_sel;
}

int target_count(int div_sel)
{
    return 16 * divide_ratio(div_sel);
}

std::set<int> expected_bands(const BenchPlant& ring, int div_sel)
{
    const double  ratio       = divide_ratio(div_sel);
    const double  short_limit = 8.0 * ratio + ratio / 4.0;
    const double  long_limit  = 16.0 * ratio + ratio / 2.0;
    std::set<int> bands;

    std::function<void(int, int)> search = [&](int band, int bit) {
        const bool   last  = bit == 0;
        const double count = ring.window_count(band, 2) * (last ? 1.0 : 0.5);
        const double limit = last ? long_limit : short_limit;
        for (const bool too_fast : {true, false}) {
            if (too_fast && count <= limit - 1.0)
                continue;
            if (!too_fast && count >= limit + 1.0)
                continue;
            const int next = too_fast ? band & ~(1 << bit) : band;
            if (last)
                bands.insert(next);
            else
                search(next | (1 << (bit - 1)), bit - 1);
        }
    };
    search(8, 3);
    return bands;
}

std::string describe(const std::set<int>& bands)
{
    std::string text;
    for (const int band : bands)
        text += (text.empty() ? "" : " or ") + std::to_string(band);
    return text;
}

std::string format(const char* pattern, ...)
{
    char    buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

}  // namespace tulip::bench

// ------------------------------------------------------------------------------
// Main
// ------------------------------------------------------------------------------

int main(int argc, char** argv)
{
    using namespace tulip::bench;

    Checks checks;

    // Verilator's own options first, then the results of the lint and synthesis steps, as
    // --check NAME=pass|fail
    const char* usage = "usage: logic_bench [+verilator+OPTION]... [--plant model|test] "
                        "[--check NAME=pass|fail]...\n";
    std::vector<std::string> verilator_options;
    int first = 1;
    for (; first < argc && std::string(argv[first]).rfind("+verilator+", 0) == 0; ++first)
        verilator_options.push_back(argv[first]);
    tulip::Logic::set_arguments(verilator_options);

    for (int index = first; index < argc; index += 2) {
        if (index + 1 >= argc) {
            std::cerr << usage;
            return 2;
        }
        const std::string option = argv[index];
        const std::string value  = argv[index + 1];
        if (option == "--plant") {
            if (value != "model" && value != "test") {
                std::cerr << "error: unknown plant '" << value << "'\n";
                return 2;
            }
            select_plant(value == "test" ? PlantKind::test : PlantKind::model);
            continue;
        }
        if (option != "--check") {
            std::cerr << usage;
            return 2;
        }
        const std::size_t split  = value.find('=');
        const std::string result = split == std::string::npos ? "" : value.substr(split + 1);
        if (split == std::string::npos || split == 0 || (result != "pass" && result != "fail")) {
            std::cerr << "error: garbled check result '" << value << "'\n";
            return 2;
        }
        checks.record(value.substr(0, split), result == "pass");
    }

    std::cout << (plant_kind == PlantKind::test ? "plant: small test plant\n"
                                                : "plant: loop model with the bench's own fit\n");

    const std::vector<void (*)(Checks&)> cases = {
        start_from_reset, divide_changes, band_boundary, out_of_band, warm_ring,
        loss_of_lock,     lock_timeout,   register_port, overrides,   trim_mechanism,
        neighbour_check,  trim_order,     startup_writes, scale_sweep,
        dead_band,        narrow_overlap_drift, stuck_band, same_divide_rewrite,
        startup_selftest, trim_override_timing,
    };
    for (const auto run_case : cases) {
        try {
            run_case(checks);
        } catch (const std::exception& error) {
            checks.record("case_completed", false, error.what());
        }
    }

    for (const std::string& miss : checks.misses())
        std::cout << "miss: " << miss << '\n';
    std::cout << "checks = " << checks.count() << '\n';
    std::cout << "failures = " << checks.failures() << '\n';
    std::cout << "out_of_band_reported = " << checks.out_of_band_reported << '\n';
    if (checks.write_lock_us >= 0.0)
        std::cout << "startup_write_lock_us = " << format("%.3f", checks.write_lock_us) << '\n';
    std::cout << std::flush;
    return 0;
}
