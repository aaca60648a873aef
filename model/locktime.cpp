// ------------------------------------------------------------------------------
// locktime.cpp  Lock time of the Verilated logic around the loop model
// ------------------------------------------------------------------------------
#include "fit.hpp"
#include "logic.hpp"
#include "loop_model.hpp"
#include "text.hpp"

#include <algorithm>
#include <cstdio>
#include <iostream>
#include <string>

using namespace tulip;

namespace {

constexpr long startup_limit = 8000;   // periods from reset, self-test included
constexpr long change_limit  = 2000;   // periods from a divide write

class Loop {
public:
    explicit Loop(const LoopFit& fit) : model_(fit), period_(1.0 / fit.fref) {}

    void step()
    {
        run_period(logic_, model_, edges_);
        ++periods_;
    }

    // Periods until the condition holds, or -1 after limit periods
    template <typename Condition>
    long run_until(Condition condition, long limit)
    {
        for (long k = 0; k < limit; ++k) {
            if (condition())
                return k;
            step();
        }
        return condition() ? limit : -1;
    }

    Logic&     logic() { return logic_; }
    LoopModel& model() { return model_; }
    double     period() const { return period_; }

private:
    Logic                    logic_;
    LoopModel                model_;
    std::vector<MonitorEdge> edges_;
    double                   period_;
    long                     periods_ = 0;
};

bool settled(Logic& logic)
{
    const Status status = logic.status();
    return status.locked || status.search_fail;
}

void report(const std::string& name, long periods, double period, const Status& status)
{
    char line[200];
    if (periods < 0)
        std::snprintf(line, sizeof line, "# %-22s no lock within the wait\n", name.c_str());
    else
        std::snprintf(line, sizeof line, "# %-22s %s after %.3f us\n", name.c_str(),
                      status.locked ? "locked" : "search_fail", periods * period * 1e6);
    std::cout << line;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3 || std::string(argv[1]) != "--fit") {
        std::cerr << "usage: locktime --fit FIT\n";
        return 2;
    }
    try {
        const LoopFit fit = read_fit_file(argv[2]);
        Loop loop(fit);
        Logic& logic = loop.logic();
        double worst = 0.0;
        std::string worst_case;

        // From reset: the self-test forces Vlo and Vhi, then the first search forces Vmid.
        logic.reset();
        bool tested = false;
        const long search = loop.run_until(
            [&] {
                const int hold = logic.controls().hold_sel;
                tested = tested || hold == 1 || hold == 3;
                return tested && hold == 2;
            },
            startup_limit);
        const long first  = search < 0 ? -1 : loop.run_until([&] { return settled(logic); }, change_limit);
        report("reset, from the search", first, loop.period(), logic.status());
        if (first >= 0)
            std::cout << "# reset to the first search " << format_figure(search * loop.period() * 1e6, 4)
                      << " us, self-test included\n";
        // A case that never locks counts as the whole wait, which fails the lock time row.
        const double wait = change_limit * loop.period();
        auto account = [&](const std::string& name, long periods) {
            const double time = periods >= 0 && logic.status().locked ? periods * loop.period() : wait;
            if (time > worst) {
                worst = time;
                worst_case = name;
            }
        };
        account("reset", first);

        // Every ordered pair of settings once: 3 0 1 2 3 1 0 2 1 3 2 0 3
        const int order[] = {3, 0, 1, 2, 3, 1, 0, 2, 1, 3, 2, 0, 3};
        for (int i = 1; i < 13; ++i) {
            logic.write(registers::divide, order[i]);
            loop.step();
            const long busy  = loop.run_until([&] { return logic.status().busy; }, 4);
            const long taken = busy < 0 ? -1 : loop.run_until([&] { return settled(logic); }, change_limit);
            const long total = taken < 0 ? -1 : taken + busy + 1;
            const std::string name = "N " + std::to_string(16 + 4 * order[i - 1]) + " to " +
                                     std::to_string(16 + 4 * order[i]);
            report(name, total, loop.period(), logic.status());
            account(name, total);
        }

        std::cout << "# worst lock time: " << worst_case << '\n';
        std::cout << "lock_us = " << format_figure(worst * 1e6, 4) << '\n';
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "error: " << error.what() << '\n';
        return 1;
    }
}
