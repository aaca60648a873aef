// ------------------------------------------------------------------------------
// logic_bench_faults.cpp  Dead, stuck and drifted combs, and register timing
// ------------------------------------------------------------------------------
#include "logic_bench.hpp"

#include <cmath>

namespace tulip::bench {

namespace {

constexpr long startup_limit = 6000;   // periods from reset, bias wait and self-test included
constexpr long search_limit  = 2000;   // periods from a divide write
constexpr long lock_limit    = 300;    // periods, 3 us from a divide write
constexpr long window_span   = 70;     // periods, two lock windows

bool settled(Loop& loop)
{
    const Status status = loop.status();
    return status.locked || status.search_fail;
}

int sequencer_state(Loop& loop)
{
    return (loop.read(registers::status) >> registers::state_shift) & 0xf;
}

// a divide write and its search to locked or search_fail
void search(Loop& loop, int div_sel)
{
    loop.write(registers::divide, div_sel);
    loop.run_until([&] { return loop.status().busy; }, 4);
    loop.run_until([&] { return settled(loop); }, search_limit);
}

// A band holds the target when the ring itself, forced to Vlo and Vhi, reaches it.
bool ring_holds(Loop& loop, int band, int div_sel)
{
    const double target = target_count(div_sel);
    return loop.ring().window_count(band, 1) <= target && target <= loop.ring().window_count(band, 3);
}

// Outcome of a search against a dead band: search_fail with the loop open, or a lock on a
// live band that holds the target.
struct Outcome {
    bool        closed_on_dead = false;
    bool        ended          = false;
    std::string text;
};

Outcome watch_search(Loop& loop, int dead, long limit)
{
    Outcome outcome;
    const long taken = loop.run_until(
        [&] {
            const Controls controls = loop.controls();
            outcome.closed_on_dead = outcome.closed_on_dead ||
                                     (controls.loop_en && controls.band == dead);
            return settled(loop);
        },
        limit);
    outcome.ended = taken >= 0;
    return outcome;
}

bool fair_end(Loop& loop, const Outcome& outcome, int dead, int div_sel)
{
    const Status   status   = loop.status();
    const Controls controls = loop.controls();
    if (!outcome.ended || outcome.closed_on_dead)
        return false;
    if (status.search_fail)
        return !controls.loop_en;
    return status.locked && controls.band != dead && ring_holds(loop, controls.band, div_sel);
}

std::string end_detail(Loop& loop, const Outcome& outcome)
{
    const Status status = loop.status();
    return format("%s on band %d, loop_en %d%s",
                  !outcome.ended       ? "no end"
                  : status.locked      ? "locked"
                  : status.search_fail ? "search_fail"
                                       : "open",
                  loop.controls().band, loop.controls().loop_en,
                  outcome.closed_on_dead ? ", the loop closed on the dead band" : "");
}

}  // namespace

// ------------------------------------------------------------------------------
// Dead bands
// ------------------------------------------------------------------------------

// Band 8 reads no count, so the first search step keeps its bit. Bands 2 and 6 hold P = 4
// and P = 5, but the search cannot reach them past the dead band.
void dead_band(Checks& checks)
{
    {
        Loop loop;
        loop.disturbance().kill_band(8);
        Outcome outcome = watch_search(loop, 8, startup_limit);
        const int status = loop.read(registers::status);
        checks.record("dead_band8_coverage_flag",
                      outcome.ended && !(status & registers::coverage_ok),
                      format("status 0x%04x after the self-test", status));

        for (const int div_sel : {0, 1}) {
            loop.write(registers::divide, div_sel);
            loop.run_until([&] { return loop.status().busy; }, 4);
            outcome = watch_search(loop, 8, search_limit);
            checks.record(format("dead_band8_p%d", 4 + div_sel), fair_end(loop, outcome, 8, div_sel),
                          end_detail(loop, outcome));
        }
    }

    // Band 13 dead at P = 7, from reset and from a write in the bias wait
    for (const bool in_bias : {false, true}) {
        Loop loop;
        loop.disturbance().kill_band(13);
        if (in_bias) {
            loop.run(2);
            loop.write(registers::divide, 3);
        }
        Outcome outcome = watch_search(loop, 13, startup_limit);
        const bool fair = fair_end(loop, outcome, 13, 3);
        std::string detail = end_detail(loop, outcome);

        // the self-test that follows and its own search
        const Outcome later = watch_search(loop, 13, startup_limit);
        checks.record(in_bias ? "dead_band13_write_in_bias_wait" : "dead_band13_from_reset",
                      fair && !later.closed_on_dead,
                      detail + (later.closed_on_dead ? ", closed on band 13 later" : ""));
    }
}

// ------------------------------------------------------------------------------
// Narrowest overlap, ring drifted after the self-test
// ------------------------------------------------------------------------------

// The table is written at the self-test's ring, bands 1 and 2 planted at exactly 231 to 254
// and 251 to 276 and band 3 at 272 to 300 (272.7 and 299.9 exactly, Vlo read a count low),
// and the ring then drifts before P = 4 is written. At +1.5 % the search ends on band 2 with
// a live count of 290 on band 3, the scale is 580 / 572, and the scaled ranges of bands 2
// and 1 are 254.5 to 279.9 and 234.2 to 257.6, so both miss their guards and both hold 256.
void narrow_overlap_drift(Checks& checks)
{
    const int planted[][2] = {{2, 231}, {3, 254}, {4, 251}, {5, 276}, {6, 272}, {7, 300}};
    for (int step = -6; step <= 6; ++step) {
        const double drift = 0.0025 * step;
        Loop loop(1.0, Comb::overlap);
        loop.run_until([&] { return settled(loop); }, startup_limit);
        for (const auto& [entry, value] : planted)
            loop.write(registers::table + entry, value);

        loop.ring().set_speed(1.0 + drift);
        const long start = loop.periods();
        loop.write(registers::divide, 0);
        loop.run_until([&] { return loop.status().busy; }, 4);
        loop.run_until([&] { return settled(loop); }, search_limit);
        const long taken = loop.periods() - start;
        const int  band  = loop.controls().band;
        checks.record(format("overlap_drift_%+.2f_pct_lock", 100.0 * drift),
                      loop.status().locked && taken <= lock_limit && (band == 1 || band == 2),
                      format("%s on band %d, %.2f us after the write",
                             loop.status().locked ? "locked" : "not locked", band,
                             taken * reference_period * 1e6));
    }
}

// ------------------------------------------------------------------------------
// Stuck band element
// ------------------------------------------------------------------------------

// Narrow comb at scale 1.0226 with band 1 running as band 0, P = 4 written in the bias wait
// on an empty table. Band 2's live Vlo misses the guard but holds 256, band 1's live Vhi
// does not, so band 2 is taken. The self-test that follows finds band 1 no faster than band 0.
void stuck_band(Checks& checks)
{
    Loop loop(1.0226, Comb::narrow);
    loop.disturbance().stick_band(1);
    loop.run(2);
    loop.write(registers::divide, 0);
    loop.run_until([&] { return loop.status().busy; }, 4);
    long closed_band = -1;
    loop.run_until(
        [&] {
            if (closed_band < 0 && loop.controls().loop_en)
                closed_band = loop.controls().band;
            return settled(loop);
        },
        search_limit);
    checks.record("stuck_band1_p4_lock", loop.status().locked && loop.controls().band == 2 &&
                                             closed_band == 2,
                  format("%s on band %d, closed on band %ld",
                         loop.status().locked ? "locked" : "not locked", loop.controls().band,
                         closed_band));

    bool table_run = false;
    loop.run_until(
        [&] {
            table_run = table_run || loop.controls().hold_sel == 1;
            return table_run && settled(loop);
        },
        startup_limit);
    const int status = loop.read(registers::status);
    checks.record("stuck_band1_coverage_flag", table_run && !(status & registers::coverage_ok),
                  format("self-test %s, status 0x%04x", table_run ? "run" : "not run", status));
}

// ------------------------------------------------------------------------------
// Divide value rewritten while locked
// ------------------------------------------------------------------------------

void same_divide_rewrite(Checks& checks)
{
    Loop loop;
    loop.run_until([&] { return settled(loop); }, startup_limit);
    loop.run(window_span);
    const bool before = loop.status().locked;

    loop.write(registers::divide, loop.controls().div_sel);
    bool dropped = false;
    bool busy    = false;
    loop.run_until(
        [&] {
            dropped = dropped || !loop.status().locked || !loop.controls().loop_en;
            busy    = busy || loop.status().busy;
            return false;
        },
        lock_limit);
    checks.record("same_divide_rewrite_keeps_lock", before && !dropped && !busy,
                  format("locked before %d, locked or loop_en dropped %d, busy %d over 3 us",
                         before, dropped, busy));
}

// ------------------------------------------------------------------------------
// Self-test start and divide write in the bias wait
// ------------------------------------------------------------------------------

void startup_selftest(Checks& checks)
{
    Loop loop;
    loop.run(1);
    loop.write(registers::control, registers::auto_relock | registers::selftest_start);
    loop.write(registers::divide, 1);
    const int state = sequencer_state(loop);

    const long first  = loop.run_until([&] { return settled(loop); }, search_limit);
    const bool locked = first >= 0 && loop.status().locked && loop.controls().div_sel == 1;

    bool table_run = false;
    const long second = loop.run_until(
        [&] {
            table_run = table_run || loop.controls().hold_sel == 1;
            return table_run && settled(loop);
        },
        startup_limit);
    const int status = loop.read(registers::status);
    checks.record("selftest_start_in_bias_wait_kept",
                  state == static_cast<int>(SequencerState::bias) && locked && second >= 0 &&
                      loop.status().locked && (status & registers::coverage_ok),
                  format("state %d at the writes, first search %s, self-test %s, status 0x%04x",
                         state, locked ? "locked" : "did not lock",
                         table_run ? "run after it" : "not run", status));
}

// ------------------------------------------------------------------------------
// Trim override written during a search
// ------------------------------------------------------------------------------

void trim_override_timing(Checks& checks)
{
    Loop loop;
    loop.run_until([&] { return settled(loop); }, startup_limit);
    search(loop, 0);
    const int natural = loop.controls().trim;
    const int forced  = (natural + 3) % 8;
    search(loop, 3);

    // written while the search for P = 4 runs
    loop.write(registers::divide, 0);
    loop.run(5);
    const bool searching = loop.status().busy && !loop.controls().loop_en;
    loop.write(registers::control, registers::auto_relock | registers::trim_override_enable |
                                       (forced << registers::trim_override_shift));
    loop.run_until([&] { return settled(loop); }, search_limit);
    const int during = loop.controls().trim;

    search(loop, 3);
    search(loop, 0);
    const int next = loop.controls().trim;

    checks.record("trim_override_at_next_search",
                  searching && during == natural && next == forced && loop.status().locked,
                  format("map code %d, written %d during the search, trim %d after it and %d "
                         "after the next search",
                         natural, forced, during, next));
}

}  // namespace tulip::bench
